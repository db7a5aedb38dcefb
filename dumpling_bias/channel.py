import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scipy.optimize import brentq

from . import design_file, models, shaper, spec, tables
from .channel_topology import BIAS_NETS, BIAS_PORTS, LAYOUT, PORTS, topology
from .errors import DesignError
from .shaper import S, Stage, admittance, amplifier_gain

DESIGN_PATH = Path("design/pad_channel.toml")
BIAS_DESIGN = Path("design/bias_gen.toml")
DESIGN_CORNER = "tt"
SWING_CORNER = "ss_cold"

# TARGETS
C_DET = 12.0  # pF, the specification's detector capacitance
PEAKING_NS = 120.0
GAIN_MV_FC = 7.8
FULL_SCALE_V = 0.8  # shaper swing at full-scale charge
CSA_STEP_MAX = 0.2  # V, full-scale CSA step at SWING_CORNER
POWER_MARGIN = 0.94  # of the power limit, at the hottest fast corner
I_INPUT_MAX = 450e-6  # A
I_CASCODE = 40e-6  # A
M2_GM_ID = 15.0
M2_DROP = 0.2  # V across the M2 source resistor, which divides M2's noise current
M2_PARALLEL = 8  # pieces of the M2 source resistor
V_FOLD = 0.4  # fold node, M2 and its source resistor
V_LOAD = 0.35  # V_SD of M5
CASCODE_L, CASCODE_UNITS = 2.0, 4  # M3 and M4, fingers of their diodes; long for the CSA gain, wide for room
TAU_F_US = 3.0
MF_W, MF_L, MF_NF = 5.0, 2.0, 2  # W/L = 5
N_ZERO = 3
DV2, DV3 = 0.10, 0.15  # V, level shifts of A2 and A3
A1_WINDOW = 0.020  # V, A1 virtual ground against V0
GBW_MHZ = 100.0
R_FEEDBACK = 200.0  # kOhm, R_f2 and R_f3
K2 = 2.0
G1 = 4.0  # N C_F / C_f1
TRIM_BASE, TRIM_STEP = 0.52, 0.125  # tau scale of code 0 and of each step
GAIN_STEP = 0.09  # R_in3 grows by this for each gain step
GATE_FILTER_R, GATE_FILTER_HZ = 2e6, 8e3
CASCODE_GATE_PF, CASCODE_FILTER_R = 10.0, 1e6
LEVEL_FILTER_R, LEVEL_FILTER_HZ = 1e6, 25e3
M1_LENGTHS = (0.35, 0.5, 1.0)
M1_NF = range(80, 402, 8)  # fingers of 5 um

# GEOMETRY
RES_W = 0.69
SEGMENT_MAX = 120.0  # um
CF_SIDE = 12.0  # um, unit of C_F, C1 and C_f1
CF2_SIDE = 10.0
STEP_SIDE = 5.0
SWITCH = {"w": 5.0, "l": 0.15, "nf": 2}
CAP_SIDES = (CF_SIDE, CF2_SIDE, STEP_SIDE)
CAP_PER_FINGER = 0.15  # pF, a 5 x 5 um gate in inversion

MIRROR_GM_ID = 8.0
OUTPUT_L = 0.5
DRAIN_FRACTION = 0.3  # drain junction and overlap of a device, of its C_gg
MILLER_FRACTION = 0.25  # gate-drain overlap of the output device, of its C_gg  # strong inversion keeps the mirror's share of the offset small
AMPLIFIERS = {  # input length and area, mirror and output length
    1: {"l": 0.5, "area": 100.0, "mirror_l": 2.0, "mirror_drop": 0.15},
    2: {"l": 0.35, "area": 150.0, "mirror_l": 2.0, "mirror_drop": 0.15},
    3: {"l": 0.25, "area": 60.0, "mirror_l": 2.0, "mirror_drop": 0.1},
}
AMP_OUTPUT = {1: 20e-6, 2: 20e-6, 3: 40e-6}  # A, output stage
FINGER_W = 5.0


def even(value, least=2):
    return max(least, 2 * round(value / 2))


def paired(value):
    """Fingers in whole pairs of two-finger units, so that a common-centroid row can split them evenly."""
    return max(4, 4 * round(value / 4))


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


# BIAS GENERATOR
def bias_currents(path=BIAS_DESIGN):
    """Branch currents of the bias generator at every corner, from its design file."""
    design = design_file.read(path)
    ports = design.get("cell", {}).get("ports")
    if ports != BIAS_PORTS:
        raise DesignError(f"{path}: bias_gen ports are {ports}, the channel needs {BIAS_PORTS}")
    currents = {}
    try:
        for corner, prediction in design["prediction"].items():
            currents[corner] = {port: float(value) for port, value in prediction["branch_a"].items()}
            currents[corner]["i_ref"] = float(prediction["i_ref_a"])
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise DesignError(f"{path}: no complete branch prediction ({error})") from None
    return currents


# PASSIVES AND REPLICA
def characterise(corner, folder, v0, i_rep, v_switch):
    """MIM unit capacitance, the MF replica gate and the switch resistance at one corner, from one ngspice run."""
    lines = [f"* passives and replica at {corner.name}", models.header(corner).rstrip()]
    for side in CAP_SIDES:
        tag = tables.tag(side)
        lines += [f"vc{tag} c{tag} 0 dc 0 ac 1", f"xc{tag} c{tag} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]
    lines += [f"vsrc src 0 {v0:.6g}", f"irep 0 gate {i_rep:.6g}"]
    lines += [f"xmr{k} gate gate src 0 sky130_fd_pr__nfet_01v8 w={MF_W:g} l={MF_L:g}" for k in range(MF_NF)]
    lines += [f"vsw sw 0 {v_switch:.6g}", "vswb swb 0 " + f"{v_switch + 1e-3:.6g}", "vhi hi 0 {vdd}",
              f"xsn sw hi swb 0 sky130_fd_pr__nfet_01v8 w={SWITCH['w']:g} l={SWITCH['l']:g}",
              f"xsp sw 0 swb hi sky130_fd_pr__pfet_01v8 w={SWITCH['w']:g} l={SWITCH['l']:g}",
              ".control", "op", "print v(gate) i(vswb)", "ac lin 1 1meg 1meg"]
    for side in CAP_SIDES:
        tag = tables.tag(side)
        lines.append(f"let cap{tag} = -imag(i(vc{tag})) / (2 * 3.14159265358979 * 1e6)")
    lines += ["print " + " ".join(f"cap{tables.tag(side)}" for side in CAP_SIDES), ".endc", ".end"]
    text = tables.run("\n".join(lines) + "\n", folder, "characterise")

    found = {}
    for match in re.finditer(r"(?m)^\s*(\S+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", text):
        found[match[1].lower()] = float(match[2])
    try:
        result = {"caps_pf": {side: found[f"cap{tables.tag(side)}"] * 1e12 for side in CAP_SIDES},
                  "v_gate": found["v(gate)"],
                  "switch_kohm": 1e-3 / (SWITCH["nf"] * abs(found["i(vswb)"]) / 1e-3)}
    except KeyError as error:
        raise DesignError(f"{folder}: ngspice printed no {error}") from None
    return result


# DEVICE HELPERS
def point(table, device, w, l, vgs, vds):
    return table.lookup(device, w, l, vgs, max(vds, 0.011))


def diode(table, device, w, l, current_per_um):
    try:
        return brentq(lambda v: table.lookup(device, w, l, v, v)["id_w"] - current_per_um, 0.05, 1.8, xtol=1e-7)
    except ValueError:
        raise DesignError(f"{device} W={w:g} L={l:g}: no diode voltage carries {current_per_um:.3g} A/um") from None


def vgs_for(table, device, w, l, vds, current_per_um):
    return table.vgs_for(device, w, l, max(vds, 0.011), id_w=current_per_um)


def resistance(table, length, segments):
    return segments * table.resistor("res_high_po", RES_W, length) / 1e3  # kOhm


def resistor_for(table, kohm, least_segments=1):
    """Segments and length of res_high_po_0p69 that give kohm."""
    per_um = table.resistor("res_high_po", RES_W, 100.0) / 100.0 / 1e3
    segments = max(least_segments, math.ceil(kohm / per_um / SEGMENT_MAX))
    try:
        length = brentq(lambda l: resistance(table, l, segments) - kohm, 0.5, 200.0, xtol=1e-4)
    except ValueError:
        raise DesignError(f"no res_high_po length gives {kohm:.3g} kOhm in {segments} segments") from None
    return {"l": round(length, 2), "segments": segments}


def cap_fit(caps_pf):
    """Area and perimeter coefficients of the MIM unit, from the characterised sides."""
    sides = sorted(caps_pf)
    (s1, c1), (s2, c2) = (sides[0], caps_pf[sides[0]]), (sides[-1], caps_pf[sides[-1]])
    perimeter = (c1 / s1 ** 2 - c2 / s2 ** 2) / (1 / s1 - 1 / s2)
    area = c1 / s1 ** 2 - perimeter / s1
    return area, perimeter


def mim(fit, side, units=1):
    area, perimeter = fit
    return units * (area * side ** 2 + perimeter * side)


def side_for(fit, capacitance_pf):
    area, perimeter = fit
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * capacitance_pf)) / (2 * area)
    return round(side, 2)


def table_temp(table):
    return float(table.meta["corner"]["temp"])


def noise(table, device, w, l, vgs, vds):
    """White density and flicker density at 1 kHz with its exponent, per um, from the table."""
    values = point(table, device, w, l, vgs, vds)
    try:
        return values["sid_white_w"], values["sid_flicker_w"], values["flicker_ef"]
    except KeyError:
        raise DesignError(f"the {table.corner} table has no noise densities (rebuild it with make tables)") from None


def flicker(density_1k, exponent):
    return lambda f: density_1k * (1e3 / f) ** exponent


# SIZING
def trim_scale(code):
    return TRIM_BASE + code * TRIM_STEP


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


def size_amplifier(table, stage, level_vsg, current, vdd):
    """Input, mirror and output of one amplifier, the replica diode set for the level."""
    plan = AMPLIFIERS[stage]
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


def choose_sizes(tables_by_corner, currents, chars, specification, c_det=C_DET, input_max=I_INPUT_MAX):
    """Every size of the channel at the design corner."""
    table = tables_by_corner[DESIGN_CORNER]
    corner = specification.corner(DESIGN_CORNER)
    vdd, here = corner.vdd, currents[DESIGN_CORNER]
    fit = cap_fit(chars[DESIGN_CORNER]["caps_pf"])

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

    # pole-zero
    swing = chars[SWING_CORNER]
    q_full = FULL_SCALE_V / GAIN_MV_FC  # pC
    unit_swing = mim(cap_fit(swing["caps_pf"]), CF_SIDE)
    cf_units = max(1, math.ceil(q_full / CSA_STEP_MAX / unit_swing))
    m1_density = i_input / (FINGER_W * m1_nf)
    v0_nf = even(here["isnk_v0"] / m1_density / FINGER_W)

    # levels and amplifiers
    vsg1 = vgs_for(table, "pfet_01v8", FINGER_W, l1, vdd - V_FOLD, m1_density)
    k2_gain, k3_gain = K2, 17.0 / (G1 * K2)  # G1 K2 K3 near 17 for the full-scale swing
    targets = {1: vsg1, 2: vsg1 - DV2, 3: vsg1 - (1 + k2_gain) * DV2 + DV3}
    amplifiers = {k: size_amplifier(table, k, targets[k], here[f"isnk_a{k}"], vdd) for k in (1, 2, 3)}
    level_filter = {"r": resistor_for(table, LEVEL_FILTER_R / 1e3),
                    "c": {"w": 5.0, "l": 5.0, "nf": even(1 / (2 * math.pi * LEVEL_FILTER_R * LEVEL_FILTER_HZ) * 1e12
                                                          / CAP_PER_FINGER)}}
    for amplifier in amplifiers.values():
        amplifier["level_filter"] = level_filter

    size = {
        "csa": {"l1": l1, "m1_nf": m1_nf,
                "m2": {"w": m2_w, "l": m2_l, "nf": 2 * k2, "diode_nf": 2},
                "m3": {"w": FINGER_W, "l": CASCODE_L, "nf": CASCODE_UNITS * k5},
                "m4": {"w": FINGER_W, "l": CASCODE_L, "nf": CASCODE_UNITS * k5},
                "m5": {"w": FINGER_W, "l": 2.0, "nf": 2 * k5, "diode_nf": 2},
                "gate_line": {"r": line_r, "c_n": {"w": 5.0, "l": 5.0, "nf": line_nf},
                              "c_p": {"w": 5.0, "l": 5.0, "nf": line_nf}},
                "degeneration": degeneration,
                "cascode_bias": {"m3d_nf": CASCODE_UNITS, "m4d_nf": CASCODE_UNITS, "rn": rn, "rp": rp,
                                 "c_nf": even(CASCODE_GATE_PF / CAP_PER_FINGER),
                                 "filter": resistor_for(table, CASCODE_FILTER_R / 1e3)}},
        "pole_zero": {"w": MF_W, "l": MF_L, "mf_nf": MF_NF, "n": N_ZERO, "v0_nf": v0_nf, "cgf_nf": 4,
                      "cf_side": CF_SIDE, "cf_units": cf_units},
        "switch": (SWITCH["w"], SWITCH["l"], SWITCH["nf"]),
        "a1": amplifiers[1], "a2": amplifiers[2], "a3": amplifiers[3],
        "gains": {"k2": k2_gain, "k3": k3_gain},
    }
    return size, fit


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
            "c_miller_pf": MILLER_FRACTION * p_o["cgg_w"] * w_o * 1e12,
            "c_stage_pf": (p_o["cgg_w"] * w_o + 0.5 * p_n["cgg_w"] * w_n + DRAIN_FRACTION * p_in["cgg_w"] * w_in) * 1e12,
            "mirror_mhz": p_n["gm_w"] * w_n / loop_n
            / (2 * math.pi * (2 * p_n["cgg_w"] * w_n + DRAIN_FRACTION * p_in["cgg_w"] * w_in)) / 1e6}


def operating_point(table, corner, cur, char, size):
    """Levels, currents and small-signal values of the sized channel at one corner, from the tables."""
    vdd, csa = corner.vdd, size["csa"]
    temp = corner.temp
    thermal = thermal_voltage(temp)
    fit = cap_fit(char["caps_pf"])
    op = {"corner": corner.name, "temp": temp, "vdd": vdd, "fit": fit}

    # CSA currents
    m2, m5 = csa["m2"], csa["m5"]
    degeneration = csa["degeneration"]
    r_s = resistance(table, degeneration["r"]["l"], degeneration["r"]["segments"]) / degeneration["parallel"] * 1e3
    r_sd = resistance(table, degeneration["diode"]["l"], degeneration["diode"]["segments"]) * 1e3
    vgs_m2d = diode(table, "nfet_01v8", m2["w"], m2["l"], cur["isrc_fold"] / (m2["diode_nf"] * m2["w"]))
    v_gate2 = vgs_m2d + cur["isrc_fold"] * r_sd
    vsg_m5 = diode(table, "pfet_01v8", m5["w"], m5["l"], cur["isnk_load"] / (m5["diode_nf"] * m5["w"]))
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

    # MF, Mzero
    pz = size["pole_zero"]
    op["c_f_pf"] = mim(fit, pz["cf_side"], pz["cf_units"])
    op["c1_pf"] = mim(fit, pz["cf_side"], pz["cf_units"] * pz["n"])
    op["r_f_kohm"] = thermal / cur["isrc_rep"] * 1e-3
    op["tau_f_us"] = op["c_f_pf"] * op["r_f_kohm"] * 1e-3
    op["v_mf_gate"] = char["v_gate"]
    op["i_rep"] = cur["isrc_rep"]

    # amplifiers, loads in mS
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

    k2 = r_f2 / r_in2
    levels = {}
    loads = {1: 1 / op["r1_kohm"][4] + 1 / r_in2, 2: 1 / r_f2 + 1 / op["r_in3_kohm"][1], 3: 1 / r_f3}
    amp1 = amplifier_point(table, size["a1"], cur["isnk_a1"], vdd, loads[1], v0)
    amp2 = amplifier_point(table, size["a2"], cur["isnk_a2"], vdd, loads[2], v0 + 0.3)
    rest2 = amp2["v_in"] + k2 * (amp2["v_in"] - amp1["v_in"])
    amp2 = amplifier_point(table, size["a2"], cur["isnk_a2"], vdd, loads[2], rest2)
    amp3 = amplifier_point(table, size["a3"], cur["isnk_a3"], vdd, loads[3], 0.5)
    k3 = r_f3 / op["r_in3_kohm"][1]
    rest3 = amp3["v_in"] - k3 * (rest2 - amp3["v_in"])
    amp3 = amplifier_point(table, size["a3"], cur["isnk_a3"], vdd, loads[3], max(rest3, 0.1))
    op["amplifiers"] = {1: amp1, 2: amp2, 3: amp3}
    levels.update(csa_in=v0, csa_out=v0, vg1=amp1["v_in"], s1=amp1["v_in"], vg2=amp2["v_in"], s2=rest2,
                  vg3=amp3["v_in"], out=rest3, mf_gate=char["v_gate"])
    op["levels"] = levels

    # power
    supply = (i_m2 + i_bn + i_bp + cur["isrc_fold"] + cur["isnk_load"] + cur["isnk_v0"] + cur["isrc_rep"]
              + 3 * cur["i_ref"] + sum(amp["power_a"] for amp in op["amplifiers"].values()))
    op["power_mw"] = supply * vdd * 1e3
    return op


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


def chain(op, size, code, gain_code, c_det=C_DET):
    """The model of the channel at one corner and pair of codes."""
    n = size["pole_zero"]["n"]
    y_feedback = admittance(op["r_f_kohm"], op["c_f_pf"])
    y_zero = admittance(op["r_f_kohm"] / n, op["c1_pf"])
    csa = {"y_feedback": y_feedback, "c_input": c_det + op["c_m1_pf"] + 0.3, "gm": op["gm_m1"] * 1e3,
           "y_out": admittance(op["r_out_kohm"], 0.3), "y_zero": y_zero}
    gains = {k: amplifier_model(op, size, k)[0] for k in (1, 2, 3)}
    amps = op["amplifiers"]
    stages = [
        Stage(y_zero, admittance(op["r1_kohm"][code], op["c_f1_pf"]), amps[1]["c_in_pf"] + 0.1, gains[1]),
        Stage(admittance(op["r_in2_kohm"]), admittance(op["r_f2_kohm"], op["c_f2_pf"][code]), amps[2]["c_in_pf"] + 0.2,
              gains[2]),
        Stage(admittance(op["r_in3_kohm"][gain_code]), admittance(op["r_f3_kohm"], op["c_f3_pf"][code]),
              amps[3]["c_in_pf"] + 0.2, gains[3]),
    ]
    return shaper.chain(csa, stages)


def pulse(op, size, code, gain_code, c_det=C_DET):
    """Peaking time in ns and charge gain in mV/fC."""
    return shaper.peak(chain(op, size, code, gain_code, c_det)["input"])


def noise_sources(op, size, model):
    """Each source of the noise budget: its transfer to the output and its density."""
    temp = op["temp"]
    kt4 = 4 * shaper.BOLTZMANN * (temp + 273.15)
    gm1 = op["gm_m1"]
    series = model["series"]
    grounds, noise_gain = model["grounds"], model["noise_gain"]
    milli = 1e6  # A^2 to mA^2

    def drain(values, scale=1.0):
        white, flicker_1k, exponent = values
        return lambda f: scale * (white + flicker_1k * (1e3 / f) ** exponent) / gm1 ** 2

    def white(values):
        return lambda f: values[0] / gm1 ** 2 + 0 * f

    def one_over_f(values):
        return lambda f: values[1] * (1e3 / f) ** values[2] / gm1 ** 2

    corner_hz = 1 / (2 * math.pi * op["r_line_kohm"] * 1e3 * op["c_line_pf"] * 1e-12)
    r_line = op["r_line_kohm"] * 1e3

    def line(diode, gm_diode, gm_mirror):
        total = lambda f: (2 * (diode[0] + diode[1] * (1e3 / f) ** diode[2]) / gm_diode ** 2 + kt4 * r_line)
        return lambda f: total(f) * gm_mirror ** 2 / gm1 ** 2 / (1 + (f / corner_hz) ** 2)

    cascode = op["cascode_gate"]
    r_cascode, r_filter = cascode["r_kohm"] * 1e3, cascode["filter_kohm"] * 1e3
    cascode_hz = 1 / (2 * math.pi * (r_cascode + r_filter) * cascode["c_pf"] * 1e-12)

    def cascode_gate(f):
        current = sum(values[0] + values[1] * (1e3 / f) ** values[2] for values in cascode["noise"])
        voltage = (current * r_cascode ** 2 + kt4 * (r_cascode + r_filter)) / (1 + (f / cascode_hz) ** 2)
        return voltage * cascode["g_fold"] ** 2 / gm1 ** 2

    # the source resistor divides M2's own noise and adds its own
    loop = 1 + op["gm_m2"] * op["r_source_ohm"]
    gm2_effective = op["gm_m2"] / loop

    def fold_sink(f):
        white_2, flicker_2, exponent_2 = op["noise_m2"]
        own = (white_2 + flicker_2 * (1e3 / f) ** exponent_2) / loop ** 2
        resistor = kt4 / op["r_source_ohm"] * (1 - 1 / loop) ** 2
        return (own + resistor) / gm1 ** 2

    lines = {
        "m1_white": (series, white(op["noise_m1"])),
        "m1_flicker": (series, one_over_f(op["noise_m1"])),
        "m2": (series, fold_sink),
        "gate_lines": (series, lambda f: line(op["noise_m2d"], op["gm_m2d"], gm2_effective)(f)
                       + line(op["noise_m5d"], op["gm_m5d"], op["gm_m5"])(f) + cascode_gate(f)),
        "m5": (series, drain(op["noise_m5"])),
        "mf": (model["input"], lambda f: kt4 / (op["r_f_kohm"] * 1e3) * milli + 0 * f),
        "mzero": (grounds[0], lambda f: kt4 * size["pole_zero"]["n"] / (op["r_f_kohm"] * 1e3) * milli + 0 * f),
        "r1": (grounds[0], lambda f: kt4 / (op["r1_kohm"][op["code"]] * 1e3) * milli + 0 * f),
        "r_in2": (grounds[1], lambda f: kt4 / (op["r_in2_kohm"] * 1e3) * milli + 0 * f),
        "r_f2": (grounds[1], lambda f: kt4 / (op["r_f2_kohm"] * 1e3) * milli + 0 * f),
        "r_stage3": (grounds[2], lambda f: kt4 * (1 / op["r_in3_kohm"][op["gain_code"]] + 1 / op["r_f3_kohm"]) / 1e3
                     * milli + 0 * f),
    }
    amps = op["amplifiers"]
    amplifier_terms = [(grounds[k] * noise_gain[k], amps[k + 1]["noise"]) for k in range(3)]
    lines["amplifiers"] = amplifier_terms
    return lines


def enc(op, size, code, gain_code, c_det=C_DET):
    """ENC in electrons, in total and for each source."""
    model = chain(op, size, code, gain_code, c_det)
    op = dict(op, code=code, gain_code=gain_code)
    sources = noise_sources(op, size, model)
    _, gain = shaper.peak(model["input"])
    lines = {}
    for name, source in sources.items():
        terms = source if isinstance(source, list) else [source]
        power = sum(shaper.output_noise(transfer, density) for transfer, density in terms)
        lines[name] = math.sqrt(power) / (gain * shaper.ELECTRON)
    return math.sqrt(sum(value ** 2 for value in lines.values())), lines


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


def complete(tables_by_corner, currents, chars, specification, size, fit, c_det=C_DET):
    """Compensation, shaper time constants for PEAKING_NS at mid trim, and R_in3 for GAIN_MV_FC at mid gain trim."""
    table = tables_by_corner[DESIGN_CORNER]
    corner = specification.corner(DESIGN_CORNER)
    here, char = currents[DESIGN_CORNER], chars[DESIGN_CORNER]
    cf_units = size["pole_zero"]["cf_units"]
    for stage in (1, 2, 3):
        size[f"a{stage}"].update(cc_side=10.0, cc_units=1, rz={"l": 5.0, "segments": 1})

    tau, r_in3 = PEAKING_NS / 2.1, R_FEEDBACK / size["gains"]["k3"]
    for _ in range(3):
        size["shaper"] = shaper_size(table, fit, cf_units, tau, r_in3)
        op = operating_point(table, corner, here, char, size)
        compensate(table, fit, size, op)

        def mid_peaking(value):
            size["shaper"] = shaper_size(table, fit, cf_units, value, r_in3)
            point_op = operating_point(table, corner, here, char, size)
            return 0.5 * (pulse(point_op, size, 3, 1, c_det)[0] + pulse(point_op, size, 4, 2, c_det)[0]) - PEAKING_NS

        try:
            tau = brentq(mid_peaking, 20.0, 100.0, xtol=0.02)
        except ValueError:
            raise DesignError(f"no shaper time constant between 20 and 100 ns peaks at {PEAKING_NS:g} ns") from None
        size["shaper"] = shaper_size(table, fit, cf_units, tau, r_in3)
        op = operating_point(table, corner, here, char, size)
        gain = 0.5 * (pulse(op, size, 3, 1, c_det)[1] + pulse(op, size, 4, 2, c_det)[1])
        r_in3 *= gain / GAIN_MV_FC
    size["shaper"] = shaper_size(table, fit, cf_units, tau, r_in3)
    size["shaper"]["tau_ns"] = round(tau, 3)
    return size


# PREDICTION
def search(figure, bits, target, higher_raises):
    """The code that the benches' binary search finds, MSB first."""
    code = 0
    for bit in range(bits - 1, -1, -1):
        trial = code | 1 << bit
        value = figure(trial)
        keep = value <= target if higher_raises else value >= target
        if keep:
            code = trial
    return code


def twin(specification, corner):
    """The corner of the same process and passives at 27 C, where the benches search the peaking code."""
    for other in specification.corners:
        if (other.process, other.res, other.cap, other.vdd) == (corner.process, corner.res, corner.cap, corner.vdd) \
                and other.temp == 27:
            return other
    raise DesignError(f"the specification has no 27 C corner like {corner.name} for the peaking-code search")


def baseline_sigma(op, size, mismatch_sigma):
    """Output baseline sigma in mV from the input pairs, their mirrors, the replica diodes and the bias branches.

    A bias branch error is split into the own part of its output mirror, which moves one level, and the part that
    every branch shares with the master diode and I_ref, which moves all levels together and reaches the output
    with a gain of one."""
    from . import mismatch
    stages = {}
    for stage in (1, 2, 3):
        amp, plan = size[f"a{stage}"], op["amplifiers"][stage]
        inp, mirror = amp["input"], amp["mirror"]
        pair = mismatch.vt_sigma("pfet_01v8", inp["w"] * inp["nf"], inp["l"])
        diode = mismatch.vt_sigma("pfet_01v8", inp["w"] * amp["diode_nf"], inp["l"])
        load = mismatch.vt_sigma("nfet_01v8", mirror["w"] * mirror["nf"], mirror["l"]) * plan["gm_mirror"] / plan["gm_in"]
        branch = mismatch_sigma["mirror"][f"isnk_a{stage}"] / plan["gm_id_diode"]
        stages[stage] = math.sqrt(2 * pair ** 2 + diode ** 2 + 2 * load ** 2 + branch ** 2)
    k2 = op["r_f2_kohm"] / op["r_in2_kohm"]
    k3 = op["r_f3_kohm"] / op["r_in3_kohm"][op["gain_code"]]
    gains = {1: k2 * k3, 2: (1 + k2) * k3, 3: 1 + k3}
    lines = {f"a{stage}": gains[stage] * stages[stage] * 1e3 for stage in stages}
    shared = math.sqrt(max(mismatch_sigma["branch"]["isnk_a1"] ** 2 - mismatch_sigma["mirror"]["isnk_a1"] ** 2, 0.0)
                       + mismatch_sigma["i_ref"] ** 2)
    lines["bias_shared"] = shared / op["amplifiers"][1]["gm_id_diode"] * 1e3
    return math.sqrt(sum(value ** 2 for value in lines.values())), lines


def predict_corner(op, op_twin, size, branch_sigma, c_det=C_DET):
    trim = search(lambda code: pulse(op_twin, size, code, 1, c_det)[0], 3, PEAKING_NS, True)
    gain_code = search(lambda code: pulse(op, size, trim, code, c_det)[1], 2, GAIN_MV_FC, False)
    peaking = [pulse(op, size, code, gain_code, c_det)[0] for code in range(8)]
    gains = [pulse(op, size, trim, code, c_det)[1] for code in range(4)]
    encs = [enc(op, size, code, gain_code, c_det)[0] for code in range(8)]
    total, lines = enc(op, size, trim, gain_code, c_det)
    op = dict(op, code=trim, gain_code=gain_code)
    sigma, sigma_lines = baseline_sigma(op, size, branch_sigma)
    sigma_gain0, _ = baseline_sigma(dict(op, gain_code=0), size, branch_sigma)
    amps = op["amplifiers"]
    devices = {"M1": {"gm_s": op["gm_m1"], "id_a": op["i_m1"]}, "M2": {"gm_s": op["gm_m2"], "id_a": op["i_m2"]}}
    for stage in (1, 2, 3):
        devices[f"A{stage}_MIN"] = {"gm_s": amps[stage]["gm_in"], "id_a": amps[stage]["i_in"]}
    loop = {}
    for stage in (1, 2, 3):
        _, gbw, p2 = amplifier_model(op, size, stage)
        loop[f"a{stage}"] = {"a0_db": 20 * math.log10(amps[stage]["a0"]), "gbw_mhz": gbw, "p2_mhz": p2}
    return {
        "trim": trim, "gtrim": gain_code,
        "peaking_ns": peaking[trim], "gain_mv_fc": gains[gain_code], "enc_e": total,
        "power_mw": op["power_mw"], "baseline_sigma_mv": sigma,
        "baseline_sigma_gain0_mv": sigma_gain0, "v0": op["v0"], "v_a1": amps[1]["v_in"],
        "tau_f_us": op["tau_f_us"], "mf_gate_margin_v": op["vdd"] - op["v_mf_gate"],
        "csa_gain_db": 20 * math.log10(op["gm_m1"] * 1e3 * op["r_out_kohm"]),
        "peaking_ns_by_code": peaking, "enc_e_by_code": encs, "gain_mv_fc_by_code": gains,
        "levels": op["levels"], "device": devices, "enc_source": lines, "baseline_source_mv": sigma_lines,
        "amplifier": loop,
    }


def predict(tables_by_corner, currents, chars, specification, size, branch_sigma, c_det=C_DET, jobs=None):
    ops = {corner.name: operating_point(tables_by_corner[corner.name], corner, currents[corner.name], chars[corner.name],
                                        size) for corner in specification.corners}

    def one(corner):
        return corner.name, predict_corner(ops[corner.name], ops[twin(specification, corner).name], size, branch_sigma,
                                           c_det)

    with ThreadPoolExecutor(max_workers=tables.jobs_from(jobs)) as pool:
        return dict(pool.map(one, specification.corners))


def check_levels(predictions, specification):
    """Room at every corner: the limits that the tool holds itself to before anything is written."""
    problems = []
    for name, prediction in predictions.items():
        levels = prediction["levels"]
        vdd = specification.corner(name).vdd
        if abs(prediction["v_a1"] - prediction["v0"]) > A1_WINDOW:
            problems.append(f"{name}: A1 rests {1e3 * (prediction['v_a1'] - prediction['v0']):+.1f} mV from V0")
        if levels["csa_in"] - CSA_STEP_MAX < V_FOLD + 0.1:
            problems.append(f"{name}: the CSA output at full scale ({levels['csa_in'] - CSA_STEP_MAX:.3f} V) meets the fold node")
        if levels["out"] < 0.15 or levels["out"] + FULL_SCALE_V > vdd - 0.15:
            problems.append(f"{name}: the baseline at {levels['out']:.3f} V leaves no room for {FULL_SCALE_V:g} V")
        if prediction["mf_gate_margin_v"] < 0.25:
            problems.append(f"{name}: the MF gate is {prediction['mf_gate_margin_v']:.3f} V under VDD")
    if problems:
        raise DesignError("levels leave no room: " + "; ".join(problems))


def c_det_from(specification, given=None):
    """C_det in pF from the command line or from the text of the enc row."""
    if given is not None:
        if not given > 0:
            raise DesignError(f"C_det must be positive, not {given} pF")
        return float(given)
    try:
        about = specification.row("enc").get("about", "")
    except DesignError:
        about = ""
    match = re.search(r"C_det\s+([\d.]+)\s*pF", about)
    if match is None:
        raise DesignError(f"{specification.path}: no C_det in the enc row, and none given with --c-det")
    return float(match[1])


def document(size, predictions, c_det, spec_path):
    devices = topology(size)
    design = {
        "cell": {"name": "pad_channel", "ports": PORTS, "merged_fingers": True},
        "targets": {"c_det_pf": c_det, "peaking_ns": PEAKING_NS, "gain_mv_fc": GAIN_MV_FC, "full_scale_v": FULL_SCALE_V,
                    "gbw_mhz": GBW_MHZ, "tau_ns": size["shaper"]["tau_ns"], "n_zero": size["pole_zero"]["n"]},
        "instance": [{"name": "bias", "cell": "bias_gen", "nets": [BIAS_NETS[port] for port in BIAS_PORTS],
                      "about": "bias generator"}],
        "layout": LAYOUT,
        "device": [],
        "prediction": {},
    }
    for device in devices.devices:
        entry = {"name": device.name, "type": device.type, "w": round(device.w, 3), "l": round(device.l, 3),
                 "nf": device.nf, "nets": device.nets, "group": device.group}
        if device.about:
            entry["about"] = device.about
        design["device"].append(entry)
    for corner, prediction in predictions.items():
        entry = {key: value for key, value in prediction.items()}
        for key in ("peaking_ns_by_code", "enc_e_by_code", "gain_mv_fc_by_code"):
            entry[key] = [round(value, 4) for value in entry[key]]
        design["prediction"][corner] = entry
    header = (f"Generated by dumpling_bias.channel from {spec_path}, design/bias_gen.toml and the gm/ID tables. "
              "Do not edit: run make size.\nCurrents in A, gm in S, voltages in V, sizes in um, times in ns, ENC in "
              "electrons. Predictions are per corner of the specification.")
    return design, header


def sized(specification, table_root="build/tables", bias_design=BIAS_DESIGN, c_det=None, work="build/size/channel",
          jobs=None):
    """Size and predict. Returns the design and header, or raises DesignError before anything is written."""
    c_det = c_det_from(specification, c_det)
    if DESIGN_CORNER not in {corner.name for corner in specification.corners}:
        raise DesignError(f"{specification.path}: no {DESIGN_CORNER} corner to size at")
    tables_by_corner = {corner.name: tables.load(table_root, corner.name) for corner in specification.corners}
    currents = bias_currents(bias_design)
    missing = [corner.name for corner in specification.corners if corner.name not in currents]
    if missing:
        raise DesignError(f"{bias_design}: no bias prediction at {', '.join(missing)} (run make size)")

    # the replica and the switches are characterised near the levels of the first pass
    levels = {corner.name: 1.8 - tables_by_corner[corner.name].vgs_for("pfet_01v8", FINGER_W, 0.35, 1.5, id_w=0.3e-6)
              for corner in specification.corners}

    def characterise_one(corner):
        return corner.name, characterise(corner, Path(work) / corner.name, levels[corner.name],
                                         currents[corner.name]["isrc_rep"], levels[corner.name] + 0.1)

    with ThreadPoolExecutor(max_workers=tables.jobs_from(jobs)) as pool:
        chars = dict(pool.map(characterise_one, specification.corners))

    # the input current gives way until the hottest corner sits inside the power margin
    limit = POWER_MARGIN * specification.row("power")["max"]
    input_max = I_INPUT_MAX
    for _ in range(4):
        size, fit = choose_sizes(tables_by_corner, currents, chars, specification, c_det, input_max)
        size = complete(tables_by_corner, currents, chars, specification, size, fit, c_det)
        power = max(operating_point(tables_by_corner[corner.name], corner, currents[corner.name], chars[corner.name],
                                    size)["power_mw"] / corner.vdd for corner in specification.corners)
        if power * max(corner.vdd for corner in specification.corners) <= limit:
            break
        input_max -= (power * 1.8 - limit) * 1e-3 / 1.8 / (max(c["i_ref"] for c in currents.values())
                                                           / currents[DESIGN_CORNER]["i_ref"]) + 5e-6
        if input_max <= 0:
            raise DesignError(f"the power limit of {specification.row('power')['max']:g} mW leaves no input current")
    branch_sigma = bias_branch_sigma(bias_design)
    predictions = predict(tables_by_corner, currents, chars, specification, size, branch_sigma, c_det, jobs)
    check_levels(predictions, specification)
    return document(size, predictions, c_det, specification.path)


def bias_branch_sigma(path=BIAS_DESIGN):
    """Relative sigma of each bias branch, whole and of its own output mirror, from the bias design file."""
    design = design_file.read(path)
    try:
        sigma = {part: {port: float(value) for port, value in design["mismatch"][f"{part}_sigma"].items()}
                 for part in ("branch", "mirror")}
        sigma["i_ref"] = float(design["mismatch"]["i_ref_sigma"])
        return sigma
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise DesignError(f"{path}: no branch mismatch prediction ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.channel", description="size the pad channel")
    parser.add_argument("--spec", default=str(spec.SPEC_PATH))
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--bias", default=str(BIAS_DESIGN))
    parser.add_argument("--c-det", type=float, help="detector capacitance in pF (default: from the enc row)")
    parser.add_argument("--out", default=str(DESIGN_PATH))
    args = parser.parse_args(argv)
    try:
        specification = spec.load(args.spec)
        design, header = sized(specification, args.tables, args.bias, args.c_det)
        design_file.write_design(args.out, design, header)
    except DesignError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for corner, prediction in design["prediction"].items():
        print(f"{corner:8} peaking {prediction['peaking_ns']:6.1f} ns (code {prediction['trim']}), gain "
              f"{prediction['gain_mv_fc']:.2f} mV/fC (code {prediction['gtrim']}), ENC {prediction['enc_e']:5.0f} e, "
              f"power {prediction['power_mw']:.3f} mW, baseline {prediction['baseline_sigma_mv']:.2f} mV")
    print(f"channel: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
