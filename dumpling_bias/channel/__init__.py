from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scipy.optimize import brentq

from .. import tables
from ..errors import DesignError
from .amplifiers import (amplifier_model, amplifier_point, compensate, network_point, shaper_size, size_amplifier,
                         size_amplifiers, trim_scale)
from .common import (A1_WINDOW, AMP_OUTPUT, AMPLIFIERS, BIAS_DESIGN, C_DET, CAP_PER_FINGER, CAP_SIDES,
                     CASCODE_FILTER_R, CASCODE_GATE_PF, CASCODE_L, CASCODE_UNITS, CF2_SIDE, CF_SIDE, CSA_STEP_MAX,
                     DESIGN_CORNER, DESIGN_PATH, DRAIN_FRACTION, DV2, FINGER_W, FULL_SCALE_V, G1, GAIN_MV_FC,
                     GAIN_STEP, GATE_FILTER_HZ, GATE_FILTER_R, GBW_MHZ, I_CASCODE, I_INPUT_MAX, K2, LEVEL_FILTER_HZ,
                     LEVEL_FILTER_R, M1_LENGTHS, M1_NF, M2_DROP, M2_GM_ID, M2_PARALLEL, MF_L, MF_NF, MF_W,
                     MILLER_FRACTION, MIRROR_GM_ID, N_ZERO, OUTPUT_L, PEAKING_NS, POWER_MARGIN, R_FEEDBACK, RES_W,
                     SEGMENT_MAX, STEP_SIDE, SWING_CORNER, SWITCH, TAU_F_US, TRIM_BASE, TRIM_STEP, V_FOLD, V_LOAD,
                     bias_branch_sigma, bias_currents, c_det_from, cap_fit, characterise, diode, even, flicker, mim,
                     noise, paired, point, resistance, resistor_for, side_for, table_temp, thermal_voltage, vgs_for)
from .csa import choose_m1, csa_point, size_csa
from .levels import check_levels, level_targets, rest_levels
from .holder import check_holder, divider, holder_point, native, size_holder, v_bl
from .pole_zero import pole_zero_point, size_pole_zero
from .prediction import (baseline_sigma, chain, document, enc, noise_sources, operating_point, predict, predict_corner,
                         pulse, search, twin)


def __getattr__(name):
    # main is imported on first use, because python -m warns about a __main__ that the package imported itself
    if name == "main":
        from .__main__ import main
        return main
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


# SIZING
def v_bl_target(table, vdd):
    return v_bl({"divider": divider(table, vdd)}, vdd)


def choose_sizes(tables_by_corner, currents, chars, specification, c_det=C_DET, input_max=I_INPUT_MAX, a3_vsg=None):
    """Every size of the channel at the design corner, block by block, but the holder."""
    table = tables_by_corner[DESIGN_CORNER]
    corner = specification.corner(DESIGN_CORNER)
    vdd, here = corner.vdd, currents[DESIGN_CORNER]
    fit = cap_fit(chars[DESIGN_CORNER]["caps_pf"])

    size = {}
    size["csa"], i_input = size_csa(table, corner, currents, specification, c_det, input_max)
    m1_density = i_input / (FINGER_W * size["csa"]["m1_nf"])
    size["pole_zero"] = size_pole_zero(chars, here, m1_density)
    targets = level_targets(table, vdd, size["csa"]["l1"], m1_density, v_bl_target(table, vdd), a3_vsg)
    size.update(size_amplifiers(table, here, vdd, targets))
    return size, fit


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


def level_sized(tables_by_corner, currents, chars, specification, c_det, input_max, passes=3):
    """Sizes whose output rests at V_BL at the design corner and mid gain code without the holder. The replica of
    A3 moves by the rest's error over 1 + K3 each pass, and its sizes come in steps, so a small error stays."""
    corner = specification.corner(DESIGN_CORNER)
    table, vdd = tables_by_corner[DESIGN_CORNER], corner.vdd
    target = v_bl_target(table, vdd)
    a3_vsg = None
    for _ in range(passes):
        size, fit = choose_sizes(tables_by_corner, currents, chars, specification, c_det, input_max, a3_vsg)
        size = complete(tables_by_corner, currents, chars, specification, size, fit, c_det)
        op = operating_point(table, corner, currents[DESIGN_CORNER], chars[DESIGN_CORNER], size)
        rest, _ = native(op, 1)
        k3 = op["r_f3_kohm"] / op["r_in3_kohm"][1]
        a3_level = vdd - op["amplifiers"][3]["level"] if a3_vsg is None else a3_vsg
        if abs(rest - target) < 2e-3:
            break
        a3_vsg = a3_level + (rest - target) / (1 + k3)
    return size


def holder_sized(tables_by_corner, currents, chars, specification, size, bias_design=BIAS_DESIGN):
    """The holder from every corner's native rest and its sigma."""
    ops, native_sigma = {}, {}
    branch_sigma = bias_branch_sigma(bias_design)
    for corner in specification.corners:
        op = operating_point(tables_by_corner[corner.name], corner, currents[corner.name], chars[corner.name], size)
        ops[corner.name] = op
        native_sigma[corner.name] = 1e-3 * max(baseline_sigma(dict(op, gain_code=code), size, branch_sigma)[0]
                                               for code in range(len(op["r_in3_kohm"])))
    return size_holder(tables_by_corner, specification, ops, native_sigma)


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
        size = level_sized(tables_by_corner, currents, chars, specification, c_det, input_max)
        size["holder"] = holder_sized(tables_by_corner, currents, chars, specification, size, bias_design)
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
    problems = [problem for name, prediction in predictions.items()
                for problem in check_holder(name, prediction["holder"], specification.corner(name).vdd)]
    if problems:
        raise DesignError("the holder misses its own rules: " + "; ".join(problems))
    return document(size, predictions, c_det, specification.path)
