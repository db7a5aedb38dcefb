import math

from ..errors import DesignError

LEVEL_TOLERANCE = 0.009  # V, replica diode against its target level, half the step of four fingers at 0.35 um

from ..shaper import S, amplifier_gain
from .common import (AMP_OUTPUT, AMPLIFIERS, CAP_PER_FINGER, CF_SIDE, DRAIN_FRACTION, FINGER_W, G1, GAIN_STEP, GBW_MHZ,
                     K2, LEVEL_FILTER_HZ, LEVEL_FILTER_R, MILLER_FRACTION, MIRROR_GM_ID, N_ZERO, OUTPUT_L, R_FEEDBACK,
                     SWITCH, TRIM_BASE, TRIM_STEP, diode, even, mim, noise, paired, point, resistance, resistor_for,
                     side_for, table_temp, vgs_for)


# SIZING
def trim_scale(code):
    return TRIM_BASE + code * TRIM_STEP


def level_device(table, plan, level_vsg, current):
    """Length and replica fingers whose diode voltage comes within LEVEL_TOLERANCE of the level, with the input at
    input_ratio times the replica and at least the planned input area. The output load takes its fingers at the
    replica's density, so of the lengths and fingers that hit the level, the smallest load gate is taken: a larger
    one hangs its drain junction on the output. Where none hits the level, the nearest is taken."""
    best = None
    for l in plan["lengths"]:
        for diode_nf in range(4, plan["diode_nf_max"] + 1, 4):
            if plan["input_ratio"] * diode_nf * FINGER_W * l < plan["area"]:
                continue
            try:
                vsg = diode(table, "pfet_01v8", FINGER_W, l, current / (diode_nf * FINGER_W))
            except DesignError:
                continue
            error = abs(vsg - level_vsg)
            key = (error > LEVEL_TOLERANCE, diode_nf * l if error <= LEVEL_TOLERANCE else error, l, diode_nf)
            if best is None or key < best:
                best = key
    if best is None:
        raise DesignError(f"no replica of length {', '.join(f'{l:g}' for l in plan['lengths'])} um sets the level "
                          f"{level_vsg:.3f} V under VDD")
    return best[2], best[3]


def size_amplifier(table, stage, level_vsg, current, vdd):
    """Input, mirror and output of one amplifier, the replica diode set for the level."""
    plan = AMPLIFIERS[stage]
    if "lengths" in plan:
        l, diode_nf = level_device(table, plan, level_vsg, current)
        nf_in = plan["input_ratio"] * diode_nf
    else:
        l = plan["l"]
        nf_in = paired(plan["area"] / l / FINGER_W)
        diode_density = table.lookup("pfet_01v8", FINGER_W, l, level_vsg, level_vsg)["id_w"]
        diode_nf = paired(current / diode_density / FINGER_W)
    unit = current / diode_nf  # A per finger of the replica
    load_nf = even(AMP_OUTPUT[stage] / unit)
    i_in = unit * nf_in

    mirror_l = plan["mirror_l"]
    density = table.lookup("nfet_01v8", FINGER_W, mirror_l, table.vgs_for("nfet_01v8", FINGER_W, mirror_l, 0.5, gm_id=MIRROR_GM_ID),
                           0.5)["id_w"]
    mirror_nf = even(i_in / density / FINGER_W)

    # the output device takes the mirror's gate level at its own current, short for a high second pole
    drop = plan.get("mirror_drop", 0.0)
    vgs = table.vgs_for("nfet_01v8", FINGER_W, mirror_l, 0.5, id_w=i_in / (mirror_nf * FINGER_W)) + drop
    out_density = table.lookup("nfet_01v8", FINGER_W, OUTPUT_L, vgs, 0.5)["id_w"]
    out_nf = even(AMP_OUTPUT[stage] / out_density / FINGER_W)
    mirror = {"w": FINGER_W, "l": mirror_l, "nf": mirror_nf}
    if drop:
        mirror["source"] = resistor_for(table, drop / i_in / 1e3)
    return {"input": {"w": FINGER_W, "l": l, "nf": nf_in}, "diode_nf": diode_nf, "load_nf": load_nf,
            "mirror": mirror, "output": {"w": FINGER_W, "l": OUTPUT_L, "nf": out_nf}}


def size_amplifiers(table, here, vdd, targets):
    """A1 to A3 with their replica diodes at the target levels, the trim switches and the stage gains."""
    amplifiers = {k: size_amplifier(table, k, targets[k], here[f"isnk_a{k}"], vdd) for k in (1, 2, 3)}
    level_filter = {"r": resistor_for(table, LEVEL_FILTER_R / 1e3),
                    "c": {"w": 5.0, "l": 5.0, "nf": even(1 / (2 * math.pi * LEVEL_FILTER_R * LEVEL_FILTER_HZ) * 1e12
                                                          / CAP_PER_FINGER)}}
    for amplifier in amplifiers.values():
        amplifier["level_filter"] = level_filter
    k2_gain, k3_gain = K2, 17.0 / (G1 * K2)  # G1 K2 K3 near 17 for the full-scale swing
    return {"switch": (SWITCH["w"], SWITCH["l"], SWITCH["nf"]),
            "a1": amplifiers[1], "a2": amplifiers[2], "a3": amplifiers[3],
            "gains": {"k2": k2_gain, "k3": k3_gain}}


# SHAPER
def shaper_size(table, fit, cf_units, tau_ns, r_in3_kohm):
    cf1_side = side_for(fit, N_ZERO * mim(fit, CF_SIDE, cf_units) / G1 / cf_units)
    c_f1 = mim(fit, cf1_side, cf_units)
    r_f2 = r_f3 = R_FEEDBACK
    cf_base = TRIM_BASE * tau_ns / r_f2
    return {
        "r1": {"base": resistor_for(table, TRIM_BASE * tau_ns / c_f1), "step": resistor_for(table, TRIM_STEP * tau_ns / c_f1)},
        "cf1_units": cf_units, "cf1_side": cf1_side,
        "r_in2": resistor_for(table, R_FEEDBACK / K2),
        "r_f2": resistor_for(table, r_f2),
        "cf2": {"units": 2, "side": side_for(fit, cf_base / 2), "step_side": side_for(fit, TRIM_STEP * tau_ns / r_f2)},
        "r_in3": {"base": resistor_for(table, r_in3_kohm), "step": resistor_for(table, GAIN_STEP * r_in3_kohm)},
        "r_f3": resistor_for(table, r_f3),
        "cf3": {"units": 2, "side": side_for(fit, cf_base / 2), "step_side": side_for(fit, TRIM_STEP * tau_ns / r_f3)},
    }


def compensate(table, fit, size, op):
    """Miller capacitor for GBW_MHZ and the nulling resistor at 1/gm of the output stage."""
    for stage in (1, 2, 3):
        amp = op["amplifiers"][stage]
        cc = amp["gm_in"] / (2 * math.pi * GBW_MHZ * 1e6) * 1e12 - amp["c_miller_pf"]
        units = max(1, math.ceil(cc / mim(fit, 25.0)))
        size[f"a{stage}"].update(cc_side=side_for(fit, cc / units), cc_units=units,
                                 rz=resistor_for(table, 1.0 / amp["gm_out"] / 1e3))


# OPERATING POINT
def amplifier_point(table, amp, level_current, vdd, load_g_ms, out_rest):
    """Currents, small-signal values and noise of one amplifier at one corner."""
    inp, mirror, out = amp["input"], amp["mirror"], amp["output"]
    unit = level_current / amp["diode_nf"]
    vsg = diode(table, "pfet_01v8", inp["w"], inp["l"], unit / inp["w"])

    # the pair balances at the reference current, the signal gate settles there
    r_mirror = (resistance(table, mirror["source"]["l"], mirror["source"]["segments"]) * 1e3 if "source" in mirror
                else 0.0)
    vds_n = vgs_for(table, "nfet_01v8", mirror["w"], mirror["l"], 0.5, unit * inp["nf"] / (mirror["nf"] * mirror["w"]))
    i_in = unit * inp["nf"]
    for _ in range(4):
        n1 = vds_n + i_in * r_mirror
        i_in = inp["nf"] * inp["w"] * point(table, "pfet_01v8", inp["w"], inp["l"], vsg, vdd - n1)["id_w"]
        vds_n = vgs_for(table, "nfet_01v8", mirror["w"], mirror["l"], vds_n, i_in / (mirror["nf"] * mirror["w"]))
    n1 = vds_n + i_in * r_mirror
    vsg_in = vgs_for(table, "pfet_01v8", inp["w"], inp["l"], vdd - n1, i_in / (inp["nf"] * inp["w"]))

    i_out = amp["load_nf"] * inp["w"] * point(table, "pfet_01v8", inp["w"], inp["l"], vsg, vdd - out_rest)["id_w"]
    vgs_out = vgs_for(table, "nfet_01v8", out["w"], out["l"], out_rest, i_out / (out["nf"] * out["w"]))

    p_in = point(table, "pfet_01v8", inp["w"], inp["l"], vsg_in, vdd - n1)
    p_n = point(table, "nfet_01v8", mirror["w"], mirror["l"], vds_n, vds_n)
    loop_n = 1 + p_n["gm_w"] * mirror["w"] * mirror["nf"] * r_mirror
    p_o = point(table, "nfet_01v8", out["w"], out["l"], vgs_out, out_rest)
    p_l = point(table, "pfet_01v8", inp["w"], inp["l"], vsg, vdd - out_rest)
    w_in, w_n, w_o, w_l = (inp["nf"] * inp["w"], mirror["nf"] * mirror["w"], out["nf"] * out["w"], amp["load_nf"] * inp["w"])
    gm_in, gm_o = p_in["gm_w"] * w_in, p_o["gm_w"] * w_o
    first = gm_in / (p_in["gds_w"] * w_in + p_n["gds_w"] * w_n / loop_n)
    second = gm_o / (p_o["gds_w"] * w_o + p_l["gds_w"] * w_l + load_g_ms * 1e-3)

    white_in, flicker_in, ef_in = noise(table, "pfet_01v8", inp["w"], inp["l"], vsg_in, vdd - n1)
    white_n, flicker_n, ef_n = noise(table, "nfet_01v8", mirror["w"], mirror["l"], vds_n, vds_n)
    # the replica diode and its bias branch reach the reference gate through the level filter
    p_d = point(table, "pfet_01v8", inp["w"], inp["l"], vsg, vsg)
    w_d = amp["diode_nf"] * inp["w"]
    white_d, flicker_d, ef_d = noise(table, "pfet_01v8", inp["w"], inp["l"], vsg, vsg)
    line = amp["level_filter"]
    r_line = resistance(table, line["r"]["l"], line["r"]["segments"]) * 1e3
    corner_hz = 1 / (2 * math.pi * r_line * line["c"]["nf"] * CAP_PER_FINGER * 1e-12)
    kt4 = 4 * 1.380649e-23 * (table_temp(table) + 273.15)
    level = (lambda f: (2 * (white_d * w_d + flicker_d * w_d * (1e3 / f) ** ef_d) / (p_d["gm_w"] * w_d) ** 2
                        + kt4 * r_line) / (1 + (f / corner_hz) ** 2))
    # a source resistor under each mirror device divides its noise and adds its own
    mirror_resistor = kt4 / r_mirror * (1 - 1 / loop_n) ** 2 if r_mirror else 0.0
    density = (lambda f: 2 * (white_in * w_in + flicker_in * w_in * (1e3 / f) ** ef_in
                              + (white_n * w_n + flicker_n * w_n * (1e3 / f) ** ef_n) / loop_n ** 2 + mirror_resistor)
               / gm_in ** 2 + level(f))
    return {"level": vdd - vsg, "v_in": vdd - vsg_in, "i_in": i_in, "i_out": i_out, "gm_in": gm_in, "gm_out": gm_o,
            "a0": first * second, "c_in_pf": p_in["cgg_w"] * w_in * 1e12, "noise": density,
            "power_a": level_current + 2 * i_in + i_out, "gm_mirror": p_n["gm_w"] * w_n / loop_n,
            "gm_id_diode": point(table, "pfet_01v8", inp["w"], inp["l"], vsg, vsg)["gm_id"],
            "vdsat_out": 2 / p_o["gm_id"], "vdsat_load": 2 / p_l["gm_id"],
            "c_miller_pf": MILLER_FRACTION * p_o["cgg_w"] * w_o * 1e12,
            "c_stage_pf": (p_o["cgg_w"] * w_o + 0.5 * p_n["cgg_w"] * w_n + DRAIN_FRACTION * p_in["cgg_w"] * w_in) * 1e12,
            "mirror_mhz": p_n["gm_w"] * w_n / loop_n
            / (2 * math.pi * (2 * p_n["cgg_w"] * w_n + DRAIN_FRACTION * p_in["cgg_w"] * w_in)) / 1e6}


def network_point(table, char, size, op):
    """Resistors and capacitors of the shaper at one corner, with the trim switches, into op."""
    fit = op["fit"]
    shaper_size = size["shaper"]
    r_in2 = resistance(table, shaper_size["r_in2"]["l"], shaper_size["r_in2"]["segments"])
    r_f2 = resistance(table, shaper_size["r_f2"]["l"], shaper_size["r_f2"]["segments"])
    r_f3 = resistance(table, shaper_size["r_f3"]["l"], shaper_size["r_f3"]["segments"])
    r_in3 = [resistance(table, shaper_size["r_in3"]["base"]["l"], shaper_size["r_in3"]["base"]["segments"])]
    unit_in3 = resistance(table, shaper_size["r_in3"]["step"]["l"], shaper_size["r_in3"]["step"]["segments"])
    r1_base = resistance(table, shaper_size["r1"]["base"]["l"], shaper_size["r1"]["base"]["segments"])
    unit_r1 = resistance(table, shaper_size["r1"]["step"]["l"], shaper_size["r1"]["step"]["segments"])
    switch = char["switch_kohm"]
    op["r1_kohm"] = [r1_base + sum(unit_r1 * 2 ** k if code >> k & 1 else 1 / (1 / (unit_r1 * 2 ** k) + 1 / switch)
                                   for k in range(3)) for code in range(8)]
    op["r_in3_kohm"] = [r_in3[0] + sum(unit_in3 * 2 ** k if code >> k & 1 else 1 / (1 / (unit_in3 * 2 ** k) + 1 / switch)
                                       for k in range(2)) for code in range(4)]
    op["r_in2_kohm"], op["r_f2_kohm"], op["r_f3_kohm"] = r_in2, r_f2, r_f3
    op["c_f1_pf"] = mim(fit, shaper_size["cf1_side"], shaper_size["cf1_units"])
    for stage in (2, 3):
        cap = shaper_size[f"cf{stage}"]
        base = mim(fit, cap["side"], cap["units"])
        step = mim(fit, cap["step_side"])
        op[f"c_f{stage}_pf"] = [base + step * code for code in range(8)]


# MODEL
def amplifier_model(op, size, stage):
    amp = op["amplifiers"][stage]
    fit = op["fit"]
    cc = mim(fit, size[f"a{stage}"]["cc_side"], size[f"a{stage}"]["cc_units"])
    gbw = amp["gm_in"] / (2 * math.pi * (cc + amp["c_miller_pf"]) * 1e-12) / 1e6
    load = {1: op["c_f1_pf"] + 0.3, 2: op["c_f2_pf"][4] + 0.3, 3: op["c_f3_pf"][4] + 1.0 + 0.3}[stage]
    inner = amp["c_stage_pf"]
    p2 = amp["gm_out"] * cc / (inner * load + cc * (inner + load)) * 1e12 / (2 * math.pi) / 1e6
    # half of the signal passes the mirror, a doublet at its pole and twice that
    mirror = 2 * math.pi * amp["mirror_mhz"] * 1e-3
    return amplifier_gain(amp["a0"], gbw, p2) * (1 + S / (2 * mirror)) / (1 + S / mirror), gbw, p2
