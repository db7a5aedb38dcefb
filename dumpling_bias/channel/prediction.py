import math
from concurrent.futures import ThreadPoolExecutor

from .. import shaper, tables
from ..channel_topology import BIAS_NETS, BIAS_PORTS, LAYOUT, PORTS, topology
from ..errors import DesignError
from ..shaper import Stage, admittance
from .amplifiers import amplifier_model, network_point
from .common import C_DET, FULL_SCALE_V, GAIN_MV_FC, GBW_MHZ, PEAKING_NS, cap_fit
from .csa import csa_point
from .holder import divider_sigma, holder_point, ota_point, ota_sigma
from .levels import rest_levels
from .pole_zero import pole_zero_point


# OPERATING POINT
def operating_point(table, corner, cur, char, size):
    """Levels, currents and small-signal values of the sized channel at one corner, from the tables."""
    vdd = corner.vdd
    temp = corner.temp
    fit = cap_fit(char["caps_pf"])
    op = {"corner": corner.name, "temp": temp, "vdd": vdd, "fit": fit}

    i_bn, i_bp = csa_point(table, corner, cur, size, op)
    pole_zero_point(cur, char, size, op)
    network_point(table, char, size, op)
    op["tau_ns"] = size["shaper"].get("tau_ns", PEAKING_NS / 2)
    rest_levels(table, cur, char, size, op)

    # power
    supply = (op["i_m2"] + i_bn + i_bp + cur["isrc_fold"] + cur["isnk_load"] + cur["isnk_v0"] + cur["isrc_rep"]
              + 3 * cur["i_ref"] + sum(amp["power_a"] for amp in op["amplifiers"].values()))
    if "holder" in size:
        op["holder"] = holder_point(table, corner, size, op)
        supply += op["holder"]["supply_a"]
    op["power_mw"] = supply * vdd * 1e3
    return op


# MODEL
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
    # the driver's own noise reaches R_t through the low impedance that C_H gives its output, a few % of R_t's
    if "holder" in op:
        lines["holder"] = (grounds[1], lambda f: kt4 * op["holder"]["g_noise_s"] * milli + 0 * f)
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
    from .. import mismatch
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


def held_baseline(op, size, branch_sigma, table, corner):
    """Output baseline sigma in mV with the holder: its OTA and V_BL, and the native sigma over the loop gain."""
    native, _ = baseline_sigma(op, size, branch_sigma)
    values = holder_point(table, corner, size, op, op["gain_code"])
    lines = {"holder_ota": 1e3 * ota_sigma(size["holder"], ota_point(table, size["holder"], values["i_tail_a"],
                                                                        values["vch_v"])),
             "v_bl": 1e3 * divider_sigma(size["holder"], corner.vdd),
             "native_residual": native / (1 + values["loop_gain"])}
    return math.sqrt(sum(value ** 2 for value in lines.values())), lines, native, values


def predict_corner(op, op_twin, size, branch_sigma, c_det=C_DET, table=None, corner=None):
    trim = search(lambda code: pulse(op_twin, size, code, 1, c_det)[0], 3, PEAKING_NS, True)
    gain_code = search(lambda code: pulse(op, size, trim, code, c_det)[1], 2, GAIN_MV_FC, False)
    peaking = [pulse(op, size, code, gain_code, c_det)[0] for code in range(8)]
    gains = [pulse(op, size, trim, code, c_det)[1] for code in range(4)]
    encs = [enc(op, size, code, gain_code, c_det)[0] for code in range(8)]
    total, lines = enc(op, size, trim, gain_code, c_det)
    op = dict(op, code=trim, gain_code=gain_code)
    extra = {}
    if "holder" in size:
        sigma, sigma_lines, native, held = held_baseline(op, size, branch_sigma, table, corner)
        sigma_gain0 = held_baseline(dict(op, gain_code=0), size, branch_sigma, table, corner)[0]
        extra = {"baseline_native_mv": native,
                 "holder": held}
    else:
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
        "amplifier": loop, "out_vdsat": amps[3]["vdsat_out"], "load_vdsat": amps[3]["vdsat_load"], **extra,
    }


def predict(tables_by_corner, currents, chars, specification, size, branch_sigma, c_det=C_DET, jobs=None):
    ops = {corner.name: operating_point(tables_by_corner[corner.name], corner, currents[corner.name], chars[corner.name],
                                        size) for corner in specification.corners}

    def one(corner):
        return corner.name, predict_corner(ops[corner.name], ops[twin(specification, corner).name], size, branch_sigma,
                                           c_det, tables_by_corner[corner.name], corner)

    with ThreadPoolExecutor(max_workers=tables.jobs_from(jobs)) as pool:
        return dict(pool.map(one, specification.corners))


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
