import math

from .common import (CF_SIDE, CSA_STEP_MAX, FINGER_W, FULL_SCALE_V, GAIN_MV_FC, MF_L, MF_NF, MF_W, N_ZERO, SWING_CORNER,
                     cap_fit, even, mim, thermal_voltage)


# SIZING
def size_pole_zero(chars, here, m1_density):
    """MF, Mzero, the V0 replica at the density of M1, and C_F for the full-scale CSA step at SWING_CORNER."""
    swing = chars[SWING_CORNER]
    q_full = FULL_SCALE_V / GAIN_MV_FC  # pC
    unit_swing = mim(cap_fit(swing["caps_pf"]), CF_SIDE)
    cf_units = max(1, math.ceil(q_full / CSA_STEP_MAX / unit_swing))
    v0_nf = even(here["isnk_v0"] / m1_density / FINGER_W)
    return {"w": MF_W, "l": MF_L, "mf_nf": MF_NF, "n": N_ZERO, "v0_nf": v0_nf, "cgf_nf": 4,
            "cf_side": CF_SIDE, "cf_units": cf_units}


# OPERATING POINT
def pole_zero_point(cur, char, size, op):
    """C_F, C1, the MF resistance and the MF gate at one corner, into op."""
    fit, thermal = op["fit"], thermal_voltage(op["temp"])
    pz = size["pole_zero"]
    op["c_f_pf"] = mim(fit, pz["cf_side"], pz["cf_units"])
    op["c1_pf"] = mim(fit, pz["cf_side"], pz["cf_units"] * pz["n"])
    op["r_f_kohm"] = thermal / cur["isrc_rep"] * 1e-3
    op["tau_f_us"] = op["c_f_pf"] * op["r_f_kohm"] * 1e-3
    op["v_mf_gate"] = char["v_gate"]
    op["i_rep"] = cur["isrc_rep"]
