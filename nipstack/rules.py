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
    # latch-up
    "LU.2": 15000,       # any n-diffusion within 15 um of a p-tap
    "LU.3": 15000,       # any p-diffusion within 15 um of an n-tap
}

# least device sizes
# The upper bounds come from the kit's model bins (nipstack.kit), not from here.
L_MIN = RULES["poly.1b_hv"]
W_MIN = 420  # diff/tap.2 in Magic: transistor width of a standard (non-cell) device


def um_text(value_nm: int) -> str:
    """A size in nm written in um without trailing zeros: 6500 -> '6.5', 10000 -> '10'."""
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")


def rule(name: str) -> int:
    """The value of a rule by its kit name, in nm; an unknown name is an error."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule named {name!r} in nipstack.rules") from None


def on_grid(value_nm: int) -> bool:
    return int(value_nm) == value_nm and int(value_nm) % GRID == 0


def um_to_nm(value_um: float, name: str = "value") -> int:
    """Micrometres to nanometres; a value off the 5 nm grid (x.1b) is refused."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ValueError(f"{name} = {value_um!r} is not a number")
    if isinstance(value_um, float) and not math.isfinite(value_um):
        raise ValueError(f"{name} = {value_um!r} is not a finite size in um")
    try:
        nm = value_um * 1000.0
    except OverflowError:
        nm = math.inf
    if math.isinf(nm):
        raise ValueError(f"{name} = {value_um!r} um is too large to give in nm")
    rounded = round(nm)
    if abs(nm - rounded) > 1e-6 or rounded % GRID != 0:
        raise ValueError(f"{name} = {value_um} um is off the 5 nm grid (x.1b)")
    return int(rounded)
