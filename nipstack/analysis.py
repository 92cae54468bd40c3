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


def cascode_stage_gain(gm1, rout_n, rout_p) -> float:
    """Gain magnitude g_m1 (R_out,n || R_out,p) in V/V of a cascode stage under a cascoded load.

    Each R_out is a cascode's own, from cascode_rout or cascode_rout_body (Cascode circuits,
    section 2.2, with the load's R_out as R_L).
    """
    gm1 = _positive("gm1", gm1, "transconductance in S")
    rout_n = _positive("rout_n", rout_n, "resistance in ohm")
    rout_p = _positive("rout_p", rout_p, "resistance in ohm")
    return _in_range("cascode_stage_gain", gm1 * _parallel(rout_n, rout_p),
                     gm1=gm1, rout_n=rout_n, rout_p=rout_p)


def gbw_hz(gm, cl) -> float:
    """Gain-bandwidth g_m / (2 pi C_L) in Hz of a stage whose output node sets its pole."""
    gm = _positive("gm", gm, "transconductance in S")
    cl = _positive("cl", cl, "capacitance in F")
    return _in_range("gbw_hz", gm / (TWO_PI * cl), gm=gm, cl=cl)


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


def cascode_input_cap(cgs1, cgd1, gm1, gm2) -> float:
    """Input capacitance C_gs1 + C_gd1 (1 + g_m1 / g_m2) in F of a cascode's input device.

    The cascode's source loads M1's drain with about 1 / g_m2, so M1's own gain across C_gd1 is
    about g_m1 / g_m2 (Cascode circuits, section 1.4), one for equal devices.
    """
    cgs1 = _positive("cgs1", cgs1, "capacitance in F")
    cgd1 = _positive("cgd1", cgd1, "capacitance in F")
    gm1 = _positive("gm1", gm1, "transconductance in S")
    gm2 = _positive("gm2", gm2, "transconductance in S")
    return _in_range("cascode_input_cap", cgs1 + cgd1 * (1 + gm1 / gm2),
                     cgs1=cgs1, cgd1=cgd1, gm1=gm1, gm2=gm2)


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


# ----------------------------------------------------------------------------------------------
# beta multiplier
# ----------------------------------------------------------------------------------------------
BOLTZMANN_OVER_Q = 8.617333262e-5      # V/K
KELVIN = 273.15


def thermal_voltage(temp_c) -> float:
    """U_T = k T / q in V at a temperature in degrees C."""
    temp_c = _number("temp_c", temp_c)
    if not -273.15 < temp_c < math.inf:
        raise ValueError(f"temp_c = {temp_c!r} is not a temperature above absolute zero")
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


def _ratio(name, value) -> float:
    number = _positive(name, value, "ratio of device sizes")
    if number <= 1:
        raise ValueError(f"{name} = {value!r} is not a ratio above 1: the beta multiplier needs "
                         f"K > 1 to leave its zero state")
    return number


def beta_current_square_law(k, kprime, w_over_l, r) -> float:
    """Beta multiplier current 2 (1 - 1/sqrt(K))^2 / (K' (W/L)_1 R^2) in A, strong inversion.

    K is the ratio of MN2's width to MN1's, K' in A/V^2 and R in ohm.
    """
    k = _ratio("k", k)
    kprime = _positive("kprime", kprime, "process transconductance in A/V^2")
    w_over_l = _positive("w_over_l", w_over_l, "aspect ratio")
    r = _positive("r", r, "resistance in ohm")
    factor = 1 - 1 / math.sqrt(k)
    current = 2 * factor * factor / kprime / w_over_l / r / r
    return _in_range("beta_current_square_law", current, k=k, kprime=kprime, w_over_l=w_over_l,
                     r=r)


def beta_current_weak_inversion(n, k, r, temp_c) -> float:
    """Beta multiplier current n U_T ln(K) / R in A, weak inversion, n the slope factor."""
    n = _positive("n", n, "slope factor")
    if n < 1:
        raise ValueError(f"n = {n!r} is not a slope factor of 1 or more")
    k = _ratio("k", k)
    r = _positive("r", r, "resistance in ohm")
    return _in_range("beta_current_weak_inversion", n * thermal_voltage(temp_c) * math.log(k) / r,
                     n=n, k=k, r=r, temp_c=temp_c)


def slope_factor(gm_over_id, temp_c) -> float:
    """Slope factor n = 1 / (U_T g_m/I_D), the weak-inversion reading of a device's g_m/I_D."""
    gm_over_id = _positive("gm_over_id", gm_over_id, "g_m/I_D in 1/V")
    return _in_range("slope_factor", 1 / (thermal_voltage(temp_c) * gm_over_id),
                     gm_over_id=gm_over_id, temp_c=temp_c)


# ----------------------------------------------------------------------------------------------
# output resistance with the body effect
# ----------------------------------------------------------------------------------------------
def cascode_rout_body(gm2, gmb2, ro1, ro2) -> float:
    """Cascode R_out (g_m2 + g_mb2) r_o2 r_o1 in ohm, the cascode's body effect included.

    Cascode circuits, section 2.2; the body transconductance may be zero, never negative.
    """
    gm2 = _positive("gm2", gm2, "transconductance in S")
    gmb2 = _number("gmb2", gmb2)
    if not 0 <= gmb2 < math.inf:
        raise ValueError(f"gmb2 = {gmb2!r} is not a body transconductance of 0 S or more")
    ro1 = _positive("ro1", ro1, "resistance in ohm")
    ro2 = _positive("ro2", ro2, "resistance in ohm")
    return _in_range("cascode_rout_body", (gm2 + gmb2) * ro2 * ro1,
                     gm2=gm2, gmb2=gmb2, ro1=ro1, ro2=ro2)


# ----------------------------------------------------------------------------------------------
# mismatch
# ----------------------------------------------------------------------------------------------
def mismatch_sigma_pct(gm_over_id, avt_mv_um, area_um2) -> float:
    """One sigma of 100 (I_k - I_0) / I_0 in % between two equal sinks,
    sqrt(2) (g_m/I_D) A_VT / sqrt(W L), A_VT in mV um and W L the gate area of one sink in um^2.
    """
    gm_over_id = _positive("gm_over_id", gm_over_id, "g_m/I_D in 1/V")
    avt_mv_um = _positive("avt_mv_um", avt_mv_um, "A_VT in mV um")
    area_um2 = _positive("area_um2", area_um2, "gate area in um^2")
    sigma = 100 * math.sqrt(2) * gm_over_id * (avt_mv_um * 1e-3) / math.sqrt(area_um2)
    return _in_range("mismatch_sigma_pct", sigma, gm_over_id=gm_over_id, avt_mv_um=avt_mv_um,
                     area_um2=area_um2)


def gate_area_for_sigma(gm_over_id, avt_mv_um, sigma_pct) -> float:
    """Least gate area W L in um^2 of one sink for a sigma in %, the inverse of mismatch_sigma_pct."""
    gm_over_id = _positive("gm_over_id", gm_over_id, "g_m/I_D in 1/V")
    avt_mv_um = _positive("avt_mv_um", avt_mv_um, "A_VT in mV um")
    sigma_pct = _positive("sigma_pct", sigma_pct, "sigma in %")
    root = 100 * math.sqrt(2) * gm_over_id * (avt_mv_um * 1e-3) / sigma_pct
    return _in_range("gate_area_for_sigma", root * root, gm_over_id=gm_over_id,
                     avt_mv_um=avt_mv_um, sigma_pct=sigma_pct)
