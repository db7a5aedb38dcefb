import math

from scipy.optimize import brentq

from .. import shaper
from ..errors import DesignError
from ..shaper import S
from .common import (AMP_OUTPUT, CAP_PER_FINGER, CASCODE_FILTER_R, CASCODE_GATE_PF, CASCODE_L, CASCODE_UNITS,
                     DESIGN_CORNER, FINGER_W, GATE_FILTER_HZ, GATE_FILTER_R, I_CASCODE, M1_LENGTHS, M1_NF, M2_DROP,
                     M2_GM_ID, M2_PARALLEL, PEAKING_NS, POWER_MARGIN, V_FOLD, V_LOAD, diode, even, noise, point,
                     resistance, resistor_for, vgs_for)


# SIZING
def choose_m1(table, current, c_det, vdd, temp):
    """M1 length and fingers of the least series ENC from M1, at the budgeted current."""
    reference = shaper.ideal_crrc(PEAKING_NS / 2, 2)
    _, reference_gain = shaper.peak(reference)
    best = None
    for l in M1_LENGTHS:
        for nf in M1_NF:
            width = FINGER_W * nf
            try:
                vsg = vgs_for(table, "pfet_01v8", FINGER_W, l, vdd - V_FOLD, current / width)
            except DesignError:
                continue
            values = point(table, "pfet_01v8", FINGER_W, l, vsg, vdd - V_FOLD)
            gm = values["gm_w"] * width
            white, flicker_1k, exponent = noise(table, "pfet_01v8", FINGER_W, l, vsg, vdd - V_FOLD)
            c_total = c_det + values["cgg_w"] * width * 1e12 + 0.8
            series = reference * (S * c_total)
            density = lambda f, a=white * width, b=flicker_1k * width, e=exponent: (a + b * (1e3 / f) ** e) / gm ** 2
            total, _ = shaper.enc(reference, {"m1": (series, density)}, gain=reference_gain)
            if best is None or total < best[0]:
                best = (total, l, nf)
    if best is None:
        raise DesignError(f"no M1 length of {M1_LENGTHS} carries {current * 1e6:.0f} uA in the tables")
    return best[1], best[2]


def size_csa(table, corner, currents, specification, c_det, input_max):
    """M1, M2, the cascodes, the load and the gate filters at the design corner, and the input current."""
    vdd, here = corner.vdd, currents[DESIGN_CORNER]

    # power budget
    power_max = specification.row("power").get("max")
    if not isinstance(power_max, (int, float)) or power_max <= 0:
        raise DesignError(f"{specification.path}: the power row has no positive max")
    hot = max(currents[name]["i_ref"] for name in currents) / here["i_ref"]
    budget = POWER_MARGIN * power_max * 1e-3 / (vdd * hot)

    k5 = max(1, round(I_CASCODE / here["isnk_load"]))
    i_cascode = k5 * here["isnk_load"]
    rest = (i_cascode + here["isnk_load"] + here["isrc_fold"] + here["isnk_v0"] + here["isrc_fold"] + here["isnk_load"]
            + 3 * here["i_ref"] + sum(here[f"isnk_a{k}"] + AMP_OUTPUT[k] + 2 * 40e-6 * (k == 1) + 2 * 12e-6 * (k != 1)
                                      for k in (1, 2, 3)))
    available = budget - rest
    if available <= 0:
        raise DesignError(f"the power limit of {power_max:g} mW leaves no input current "
                          f"({rest * 1e6:.0f} uA go elsewhere of {budget * 1e6:.0f} uA at the hottest corner)")
    # M2 shares a common-centroid row with its two-finger diode, so it takes whole pairs of units
    k2 = 2 * round((min(input_max, available) + i_cascode) / here["isrc_fold"] / 2)
    i_input = k2 * here["isrc_fold"] - i_cascode
    if i_input <= 0:
        raise DesignError("the fold sink carries no input current")

    l1, m1_nf = choose_m1(table, i_input, c_det, vdd, corner.temp)

    # M2 near M2_GM_ID, the largest gate of those within one of it for less flicker noise
    choices = []
    for w in table.widths("nfet_01v8"):
        for l in table.lengths("nfet_01v8"):
            try:
                vgs = vgs_for(table, "nfet_01v8", w, l, V_FOLD - M2_DROP, here["isrc_fold"] / (2 * w))
            except DesignError:
                continue
            error = abs(point(table, "nfet_01v8", w, l, vgs, V_FOLD - M2_DROP)["gm_id"] - M2_GM_ID)
            choices.append((error > 1.0, -w * l, error, w, l))
    if not choices:
        raise DesignError("no fold sink finger of the tables carries the fold current")
    _, _, _, m2_w, m2_l = min(choices)

    # gate filters and cascode bias
    line_r = resistor_for(table, GATE_FILTER_R / 1e3)
    c_line = 1 / (2 * math.pi * GATE_FILTER_R * GATE_FILTER_HZ) * 1e12
    line_nf = even(c_line / CAP_PER_FINGER)
    rn = resistor_for(table, V_FOLD / here["isnk_load"] / 1e3)
    r_source = M2_DROP / (k2 * here["isrc_fold"]) / 1e3  # kOhm
    degeneration = {"parallel": M2_PARALLEL, "r": resistor_for(table, r_source * M2_PARALLEL),
                    "diode": resistor_for(table, r_source * k2)}
    rp = resistor_for(table, V_LOAD / here["isrc_fold"] / 1e3)

    csa = {"l1": l1, "m1_nf": m1_nf,
           "m2": {"w": m2_w, "l": m2_l, "nf": 2 * k2, "diode_nf": 2},
           "m3": {"w": FINGER_W, "l": CASCODE_L, "nf": CASCODE_UNITS * k5},
           "m4": {"w": FINGER_W, "l": CASCODE_L, "nf": CASCODE_UNITS * k5},
           "m5": {"w": FINGER_W, "l": 2.0, "nf": 2 * k5, "diode_nf": 2},
           "gate_line": {"r": line_r, "c_n": {"w": 5.0, "l": 5.0, "nf": line_nf},
                         "c_p": {"w": 5.0, "l": 5.0, "nf": line_nf}},
           "degeneration": degeneration,
           "cascode_bias": {"m3d_nf": CASCODE_UNITS, "m4d_nf": CASCODE_UNITS, "rn": rn, "rp": rp,
                            "c_nf": even(CASCODE_GATE_PF / CAP_PER_FINGER),
                            "filter": resistor_for(table, CASCODE_FILTER_R / 1e3)}}
    return csa, i_input


# OPERATING POINT
def csa_point(table, corner, cur, size, op):
    """CSA levels, currents, small-signal values and noise at one corner, into op. Returns the cascode bias currents."""
    vdd, csa = corner.vdd, size["csa"]

    # CSA currents
    m2, m5 = csa["m2"], csa["m5"]
    degeneration = csa["degeneration"]
    r_s = resistance(table, degeneration["r"]["l"], degeneration["r"]["segments"]) / degeneration["parallel"] * 1e3
    r_sd = resistance(table, degeneration["diode"]["l"], degeneration["diode"]["segments"]) * 1e3
    vgs_m2d = diode(table, "nfet_01v8", m2["w"], m2["l"], cur["isrc_fold"] / (m2["diode_nf"] * m2["w"]))
    v_gate2 = vgs_m2d + cur["isrc_fold"] * r_sd
    vsg_m5 = diode(table, "pfet_01v8", m5["w"], m5["l"], cur["isnk_load"] / (m5["diode_nf"] * m5["w"]))
    op["vsg_m5"] = vsg_m5
    cascode = csa["cascode_bias"]
    r_n = resistance(table, cascode["rn"]["l"], cascode["rn"]["segments"])
    r_p = resistance(table, cascode["rp"]["l"], cascode["rp"]["segments"])
    i_bn = m5["diode_nf"] * m5["w"] * point(table, "pfet_01v8", m5["w"], m5["l"], vsg_m5, vdd * 0.5)["id_w"]
    def degenerated(nf, resistance_ohm, vds, current):
        def error(value):
            return nf * m2["w"] * point(table, "nfet_01v8", m2["w"], m2["l"], v_gate2 - value * resistance_ohm,
                                        vds - value * resistance_ohm)["id_w"] - value
        try:
            return brentq(error, 1e-3 * current, min(5 * current, 0.9 * vds / resistance_ohm), xtol=1e-12)
        except ValueError:
            raise DesignError(f"{corner.name}: the degenerated fold sink has no operating point") from None

    i_bp = degenerated(m2["diode_nf"], r_sd, vdd * 0.5, cur["isrc_fold"])
    v_fold = i_bn * r_n * 1e3
    v_x5 = vdd - i_bp * r_p * 1e3
    i_m2 = degenerated(m2["nf"], r_s, v_fold, cur["isrc_fold"] * m2["nf"] / m2["diode_nf"])
    vgs_m2, vds_m2 = v_gate2 - i_m2 * r_s, v_fold - i_m2 * r_s
    i_cas = m5["nf"] * m5["w"] * point(table, "pfet_01v8", m5["w"], m5["l"], vsg_m5, vdd - v_x5)["id_w"]
    i_m1 = i_m2 - i_cas
    if i_m1 <= 0:
        raise DesignError(f"{corner.name}: the fold sink carries less than the cascode branch")

    # M1 and V0
    w1 = FINGER_W * csa["m1_nf"]
    vsg1 = vgs_for(table, "pfet_01v8", FINGER_W, csa["l1"], vdd - v_fold, i_m1 / w1)
    v0 = vdd - vsg1
    p1 = point(table, "pfet_01v8", FINGER_W, csa["l1"], vsg1, vdd - v_fold)
    p2 = point(table, "nfet_01v8", m2["w"], m2["l"], vgs_m2, vds_m2)
    p2d = point(table, "nfet_01v8", m2["w"], m2["l"], vgs_m2d, vgs_m2d)
    m3, m4 = csa["m3"], csa["m4"]
    vgs3 = vgs_for(table, "nfet_01v8", m3["w"], m3["l"], v0 - v_fold, i_cas / (m3["nf"] * m3["w"]))
    vsg4 = vgs_for(table, "pfet_01v8", m4["w"], m4["l"], v_x5 - v0, i_cas / (m4["nf"] * m4["w"]))
    p3 = point(table, "nfet_01v8", m3["w"], m3["l"], vgs3, v0 - v_fold)
    p4 = point(table, "pfet_01v8", m4["w"], m4["l"], vsg4, v_x5 - v0)
    p5 = point(table, "pfet_01v8", m5["w"], m5["l"], vsg_m5, vdd - v_x5)
    p5d = point(table, "pfet_01v8", m5["w"], m5["l"], vsg_m5, vsg_m5)
    gm2 = p2["gm_w"] * m2["w"] * m2["nf"]
    g_fold = p1["gds_w"] * w1 + p2["gds_w"] * m2["w"] * m2["nf"] / (1 + gm2 * r_s)
    g_down = g_fold * p3["gds_w"] / p3["gm_w"]
    g_up = p5["gds_w"] * m5["w"] * m5["nf"] * p4["gds_w"] / p4["gm_w"]
    gm1 = p1["gm_w"] * w1
    op.update(v0=v0, v_fold=v_fold, v_x5=v_x5, i_m1=i_m1, i_m2=i_m2, i_cascode=i_cas,
              gm_m1=gm1, gm_m2=gm2, r_source_ohm=r_s, v_m2_source=i_m2 * r_s, r_out_kohm=1e-3 / (g_down + g_up),
              c_m1_pf=p1["cgg_w"] * w1 * 1e12)

    # noise of the CSA devices, as drain currents
    def drain(device, w, l, vgs, vds, width):
        white, flicker_1k, exponent = noise(table, device, w, l, vgs, vds)
        return white * width, flicker_1k * width, exponent
    op["noise_m1"] = drain("pfet_01v8", FINGER_W, csa["l1"], vsg1, vdd - v_fold, w1)
    op["noise_m2"] = drain("nfet_01v8", m2["w"], m2["l"], vgs_m2, v_fold, m2["w"] * m2["nf"])
    op["noise_m5"] = drain("pfet_01v8", m5["w"], m5["l"], vsg_m5, vdd - v_x5, m5["w"] * m5["nf"])
    op["noise_m2d"] = drain("nfet_01v8", m2["w"], m2["l"], vgs_m2, vgs_m2, m2["w"] * m2["diode_nf"])
    op["noise_m5d"] = drain("pfet_01v8", m5["w"], m5["l"], vsg_m5, vsg_m5, m5["w"] * m5["diode_nf"])

    # the M3 gate moves the fold node, which the output conductances of M1 and M2 turn into current
    vgs3d = diode(table, "nfet_01v8", m3["w"], m3["l"], i_bn / (cascode["m3d_nf"] * m3["w"]))
    p3d = point(table, "nfet_01v8", m3["w"], m3["l"], vgs3d, vgs3d)
    m3d = drain("nfet_01v8", m3["w"], m3["l"], vgs3d, vgs3d, m3["w"] * cascode["m3d_nf"])
    mbn = drain("pfet_01v8", m5["w"], m5["l"], vsg_m5, vdd - vgs3d - v_fold, m5["w"] * m5["diode_nf"])
    op["cascode_gate"] = {"noise": (m3d, mbn), "r_kohm": 1e-3 / (p3d["gm_w"] * m3["w"] * cascode["m3d_nf"]) + r_n,
                          "filter_kohm": resistance(table, cascode["filter"]["l"], cascode["filter"]["segments"]),
                          "c_pf": cascode["c_nf"] * CAP_PER_FINGER, "g_fold": g_fold}
    gm2d = p2d["gm_w"] * m2["w"] * m2["diode_nf"]
    op["gm_m2d"] = gm2d / (1 + gm2d * r_sd)
    op["gm_m5"] = p5["gm_w"] * m5["w"] * m5["nf"]
    op["gm_m5d"] = p5d["gm_w"] * m5["w"] * m5["diode_nf"]
    line = csa["gate_line"]
    op["r_line_kohm"] = resistance(table, line["r"]["l"], line["r"]["segments"])
    op["c_line_pf"] = line["c_n"]["nf"] * CAP_PER_FINGER
    return i_bn, i_bp
