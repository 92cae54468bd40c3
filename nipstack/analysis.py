# ----------------------------------------------------------------------------------------------
# analysis.py  hand analysis of the cascode
# ----------------------------------------------------------------------------------------------
"""Hand formulas of the common-source stage and the cascode, in SI units (S, ohm, F, Hz, A, V).

Each argument must be an int or a float (a bool is refused). Resistances, transconductances,
capacitances, currents and voltages must be positive and finite, except that a load resistance
may be math.inf for an ideal current-source load. The Miller gain is the magnitude A of the
inverting gain across C_gd, so it may be zero but never negative. A result outside the float
range is refused too. Every refusal is a ValueError that names the argument and its value.
"""
from __future__ import annotations

import math

TWO_PI = 2 * math.pi


# ----------------------------------------------------------------------------------------------
# argument checks
# ----------------------------------------------------------------------------------------------
def _number(name, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} = {value!r} is not a number")
    try:
        number = float(value)
    except OverflowError:
        raise ValueError(f"{name} = {value!r} is too large for a float") from None
    if math.isnan(number):
        raise ValueError(f"{name} = {value!r} is not a number")
    return number


def _positive(name, value, quantity, infinite=False) -> float:
    number = _number(name, value)
    if number <= 0:
        raise ValueError(f"{name} = {value!r} is not a positive {quantity}")
    if number == math.inf and not infinite:
        raise ValueError(f"{name} = {value!r} is not a finite {quantity}")
    return number


def _gain(name, value) -> float:
    number = _number(name, value)
    if number < 0:
        raise ValueError(f"{name} = {value!r} is negative: the Miller gain is the magnitude "
                         f"A >= 0 of the inverting gain across C_gd")
    if number == math.inf:
        raise ValueError(f"{name} = {value!r} is not a finite gain in V/V")
    return number


def _in_range(function, value, **arguments) -> float:
    # Every formula here is positive for positive arguments, so a result of zero or infinity
    # can only come from a float underflow or overflow.
    if 0 < value < math.inf:
        return value
    listed = ", ".join(f"{name} = {given!r}" for name, given in arguments.items())
    raise ValueError(f"{function}({listed}) = {value!r} is outside the float range")


def _parallel(a: float, b: float) -> float:
    # Written as a / (1 + a / b) so that math.inf and extreme values neither overflow nor
    # divide by zero.
    if a > b:
        a, b = b, a
    return a / (1 + a / b)


# ----------------------------------------------------------------------------------------------
# gain and output resistance
# ----------------------------------------------------------------------------------------------
def cs_gain(gm, ro, rl) -> float:
    """Common-source gain magnitude g_m (r_o || R_L) in V/V (Cascode circuits, section 1.3)."""
    gm = _positive("gm", gm, "transconductance in S")
    ro = _positive("ro", ro, "resistance in ohm")
    rl = _positive("rl", rl, "resistance in ohm", infinite=True)
    return _in_range("cs_gain", gm * _parallel(ro, rl), gm=gm, ro=ro, rl=rl)


def cascode_rout(gm2, ro1, ro2, full=True) -> float:
    """Cascode R_out in ohm, r_o1 + r_o2 + g_m2 r_o1 r_o2, or g_m2 r_o2 r_o1 when full is False.

    Cascode circuits, section 2.2.
    """
    gm2 = _positive("gm2", gm2, "transconductance in S")
    ro1 = _positive("ro1", ro1, "resistance in ohm")
    ro2 = _positive("ro2", ro2, "resistance in ohm")
    if not isinstance(full, bool):
        raise ValueError(f"full = {full!r} is not a bool")
    rout = gm2 * ro2 * ro1
    if full:
        rout += ro1 + ro2
    return _in_range("cascode_rout", rout, gm2=gm2, ro1=ro1, ro2=ro2, full=full)


def cascode_gain(gm1, rout, rl) -> float:
    """Cascode gain magnitude g_m1 (R_out || R_L) in V/V (Cascode circuits, section 2.2)."""
    gm1 = _positive("gm1", gm1, "transconductance in S")
    rout = _positive("rout", rout, "resistance in ohm")
    rl = _positive("rl", rl, "resistance in ohm", infinite=True)
    return _in_range("cascode_gain", gm1 * _parallel(rout, rl), gm1=gm1, rout=rout, rl=rl)


def cascode_gm(gm1, gm2, ro1, ro2) -> float:
    """Cascode transconductance g_m1 r_o1 (1 + g_m2 r_o2) / R_out in S, R_out the full form.

    Part of M1's signal current flows into r_o1 rather than out through M2, which
    g_m1 (R_out || R_L) leaves out; the loss is about 1 / (g_m r_o), 1.6 % in Cascode circuits,
    section 2.3.
    """
    gm1 = _positive("gm1", gm1, "transconductance in S")
    rout = cascode_rout(gm2, ro1, ro2, full=True)
    ro1 = float(ro1)
    gm2, ro2 = float(gm2), float(ro2)
    return _in_range("cascode_gm", gm1 * ro1 * (1 + gm2 * ro2) / rout,
                     gm1=gm1, gm2=gm2, ro1=ro1, ro2=ro2)


# ----------------------------------------------------------------------------------------------
# Miller effect and input pole
# ----------------------------------------------------------------------------------------------
def miller_cap(cgd, gain) -> float:
    """Miller capacitance C_gd (1 + A) in F (Cascode circuits, section 1.2)."""
    cgd = _positive("cgd", cgd, "capacitance in F")
    gain = _gain("gain", gain)
    return _in_range("miller_cap", cgd * (1 + gain), cgd=cgd, gain=gain)


def input_cap(cgs, cgd, gain) -> float:
    """Input capacitance C_gs + C_gd (1 + A) in F (Cascode circuits, sections 1.2 and 1.4)."""
    cgs = _positive("cgs", cgs, "capacitance in F")
    cgd = _positive("cgd", cgd, "capacitance in F")
    gain = _gain("gain", gain)
    return _in_range("input_cap", cgs + cgd * (1 + gain), cgs=cgs, cgd=cgd, gain=gain)


def pole_hz(r, c) -> float:
    """Pole 1 / (2 pi R C) in Hz (Cascode circuits, section 2.3)."""
    r = _positive("r", r, "resistance in ohm")
    c = _positive("c", c, "capacitance in F")
    # R C underflows to zero only where the pole itself overflows.
    rc = r * c
    pole = 1 / (TWO_PI * rc) if rc > 0 else math.inf
    return _in_range("pole_hz", pole, r=r, c=c)


# ----------------------------------------------------------------------------------------------
# headroom
# ----------------------------------------------------------------------------------------------
def vcas_min(vth2, vov1, vov2) -> float:
    """Least cascode gate voltage V_th2 + V_ov1 + V_ov2 in V (Cascode circuits, section 3.1)."""
    vth2 = _positive("vth2", vth2, "threshold voltage in V")
    vov1 = _positive("vov1", vov1, "overdrive voltage in V")
    vov2 = _positive("vov2", vov2, "overdrive voltage in V")
    return _in_range("vcas_min", vth2 + vov1 + vov2, vth2=vth2, vov1=vov1, vov2=vov2)


def vout_min(vov1, vov2) -> float:
    """Least output voltage V_ov1 + V_ov2 in V (Cascode circuits, section 3.1)."""
    vov1 = _positive("vov1", vov1, "overdrive voltage in V")
    vov2 = _positive("vov2", vov2, "overdrive voltage in V")
    return _in_range("vout_min", vov1 + vov2, vov1=vov1, vov2=vov2)


# ----------------------------------------------------------------------------------------------
# square-law sizing
# ----------------------------------------------------------------------------------------------
def vov_from_current(i, kprime, w_over_l) -> float:
    """Overdrive V_ov in V from I = K' (W/L) V_ov^2 / 2, K' in A/V^2."""
    i = _positive("i", i, "current in A")
    kprime = _positive("kprime", kprime, "process transconductance in A/V^2")
    w_over_l = _positive("w_over_l", w_over_l, "aspect ratio")
    vov = math.sqrt(2) * math.sqrt(i) / math.sqrt(kprime) / math.sqrt(w_over_l)
    return _in_range("vov_from_current", vov, i=i, kprime=kprime, w_over_l=w_over_l)


def w_over_l_from_gm_over_id(gm_over_id, i, kprime) -> float:
    """Aspect ratio W/L = I (g_m/I_D)^2 / (2 K') from g_m/I_D = 2 / V_ov and the square law."""
    gm_over_id = _positive("gm_over_id", gm_over_id, "g_m/I_D in 1/V")
    i = _positive("i", i, "current in A")
    kprime = _positive("kprime", kprime, "process transconductance in A/V^2")
    root = gm_over_id * (math.sqrt(i) / math.sqrt(2) / math.sqrt(kprime))
    return _in_range("w_over_l_from_gm_over_id", root * root,
                     gm_over_id=gm_over_id, i=i, kprime=kprime)


def gm_from_current(i, vov) -> float:
    """Square-law transconductance g_m = 2 I / V_ov in S."""
    i = _positive("i", i, "current in A")
    vov = _positive("vov", vov, "overdrive voltage in V")
    return _in_range("gm_from_current", 2 * (i / vov), i=i, vov=vov)
