# ----------------------------------------------------------------------------------------------
# rules.py  thick-oxide layout rules, in nm
# ----------------------------------------------------------------------------------------------
"""Thick-oxide layout rules the nipstack generators draw to.

Values are integer nanometres, keyed by the kit's rule names as the KLayout deck
($PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc) and Magic's tech file
($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech) spell them. Magic writes difftap as diff/tap.
DRC itself is signoff's (KLayout deck and Magic's full rules).
"""
import math
from decimal import Decimal

GRID = 5  # x.1b: every vertex on the 5 nm manufacturing grid

RULES = {
    # diffusion and tap
    "difftap.14": 290,   # MV diffusion width (thick-oxide device diffusion)
    "difftap.15a": 300,  # MV diffusion to MV diffusion spacing
    "difftap.15b": 370,  # MV n+ diffusion to MV p+ tap spacing
    "difftap.3": 270,    # MV diffusion to MV tap spacing (tap of the other kind in nwell)
    "difftap.1": 150,    # tap width
    "difftap.9": 340,    # n-diffusion to nwell spacing
    "difftap.11": 130,   # p-tap to nwell spacing
    "difftap.17": 330,   # nwell enclosure of MV p+ diffusion
    "difftap.19": 330,   # nwell enclosure of MV n+ tap
    "difftap.20": 760,   # MV diffusion in nwell to p+ tap (diff/tap.20 + diff/tap.17,19 in Magic)
    "nwell.1": 840,      # nwell width
    "nwell.2a": 1270,    # nwell spacing
    "nwell.8": 2000,     # HV nwell to HV nwell spacing
    "hvi.1": 600,        # hvi width
    "hvi.2a": 700,       # hvi spacing
    "hvi.5": 700,        # hvi to hvi or LV nwell spacing (Magic's full rules)
    "hvntm.2": 700,      # hvntm spacing
    "hvntm.3": 185,      # hvntm beyond MV n diffusion; Magic also keeps hvntm this far off p tap
    # poly
    "poly.1a": 150,      # poly width
    "poly.1b_hv": 500,   # gate length of nfet_g5v0d10v5 / pfet_g5v0d10v5 (kit's least l, 0.5 um)
    "poly.2": 210,       # poly spacing
    "poly.4": 75,        # poly (not gate) to diffusion spacing
    "poly.5": 55,        # poly to tap spacing
    "poly.7": 250,       # diffusion extension beyond the gate (source/drain length)
    "poly.8": 130,       # poly extension beyond diffusion (end cap)
    # local interconnect contact (licon)
    "licon.1": 170,      # licon size
    "licon.2": 170,      # licon spacing
    "licon.5a": 40,      # diffusion enclosure of licon
    "licon.5c": 60,      # diffusion enclosure of licon, one direction
    "licon.7": 120,      # tap enclosure of licon, one direction
    "licon.8": 50,       # poly enclosure of poly licon
    "licon.8a": 80,      # poly enclosure of poly licon, one direction
    "licon.9": 235,      # poly licon to p-diffusion (licon.9 + psdm.5a in Magic)
    "licon.11": 55,      # diffusion licon to gate
    "licon.14": 190,     # poly licon to diffusion
    # li
    "li.1": 170,         # li width
    "li.3": 170,         # li spacing
    "li.5": 80,          # li enclosure of licon, one direction (two adjacent edges)
    "li.6": 56100,       # li area, nm^2 (0.0561 um^2)
    # mcon (ct) and metal 1
    "ct.1": 170,         # mcon size
    "ct.2": 190,         # mcon spacing
    "m1.1": 140,         # m1 width
    "m1.2": 140,         # m1 spacing
    "m1.4": 30,          # m1 enclosure of mcon
    "m1.5": 60,          # m1 enclosure of mcon, one direction
    "m1.6": 83000,       # m1 area, nm^2 (0.083 um^2)
    # via and metal 2
    "via.1a": 150,       # via size
    "via.2": 170,        # via spacing
    "via.4a": 55,        # m1 enclosure of via
    "via.5a": 85,        # m1 enclosure of via, one direction
    "m2.1": 140,         # m2 width
    "m2.2": 140,         # m2 spacing
    "m2.4": 55,          # m2 enclosure of via
    "m2.5": 85,          # m2 enclosure of via, one direction
    # latch-up, from a tap contact's centre along x and along y (Magic grows the contact square)
    "LU.2": 15000,       # any n-diffusion within 15 um of a p-tap contact
    "LU.3": 15000,       # any p-diffusion within 15 um of an n-tap contact
}

# least device sizes
# The upper bounds come from the kit's model bins (nipstack.kit), not from here.
L_MIN = RULES["poly.1b_hv"]
W_MIN = 420  # diff/tap.2 in Magic: transistor width of a standard (non-cell) device


def um_text(value_nm: int) -> str:
    """A size in nm written in um without trailing zeros: 6500 -> '6.5', 10000 -> '10'."""
    if isinstance(value_nm, int):
        # integer division keeps sizes past 2**53 nm exact in messages
        whole, part = divmod(abs(value_nm), 1000)
        sign = "-" if value_nm < 0 else ""
        return f"{sign}{whole}.{part:03d}".rstrip("0").rstrip(".")
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")


def rule(name: str) -> int:
    """The value of a rule by its kit name, in nm; an unknown name is an error."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule named {name!r} in nipstack.rules") from None


def latchup(kind: str) -> tuple[str, int]:
    """Name and reach in nm of the latch-up rule for diffusion of kind 'n' (LU.2) or 'p' (LU.3)."""
    names = {"n": "LU.2", "p": "LU.3"}
    if kind not in names:
        raise ValueError(f"kind = {kind!r}: latch-up reach is ruled for 'n' or 'p' diffusion")
    return names[kind], rule(names[kind])


def on_grid(value_nm: int) -> bool:
    return int(value_nm) == value_nm and int(value_nm) % GRID == 0


def um_to_nm(value_um: float, name: str = "value") -> int:
    """Micrometres to nanometres; a value off the 5 nm grid (x.1b) is refused."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ValueError(f"{name} = {value_um!r} is not a number: a size is an int or a float, "
                         f"in um")
    if isinstance(value_um, float) and not math.isfinite(value_um):
        raise ValueError(f"{name} = {value_um!r} is not a finite size in um")
    try:
        nm = value_um * 1000.0
    except OverflowError:
        nm = math.inf
    if math.isinf(nm):
        raise ValueError(f"{name} = {value_um!r} um is too large to give in nm")
    if isinstance(value_um, int):
        return value_um * 1000

    # The float is read as the decimal it prints as, because its binary value times 1000 is
    # off the grid for large sizes (1e30 um) and would hide the size limit behind a grid error.
    exact = Decimal(repr(float(value_um))) * 1000
    rounded = int(exact.to_integral_value())
    if abs(exact - rounded) > Decimal("1e-6") or rounded % GRID != 0:
        raise ValueError(f"{name} = {value_um} um is off the 5 nm grid (x.1b)")
    return rounded
