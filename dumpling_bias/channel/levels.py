from ..errors import DesignError
from .amplifiers import amplifier_point
from .common import A1_WINDOW, CSA_STEP_MAX, DV2, FINGER_W, FULL_SCALE_V, G1, K2, V_FOLD, vgs_for
from .holder import v_bl


# SIZING
def level_targets(table, vdd, l1, m1_density, rest, a3_vsg=None):
    """Replica diode levels of A1 to A3: A1 at the V0 that M1 sets, A2 shifted by DV2, and A3 where the output rests
    at the given level. A first estimate takes the planned stage gains, and a given a3_vsg replaces it."""
    vsg1 = vgs_for(table, "pfet_01v8", FINGER_W, l1, vdd - V_FOLD, m1_density)
    if a3_vsg is None:
        k3 = 17.0 / (G1 * K2)
        s2 = vdd - vsg1 + (1 + K2) * DV2
        a3_vsg = vdd - (rest + k3 * s2) / (1 + k3)
    return {1: vsg1, 2: vsg1 - DV2, 3: a3_vsg}


# OPERATING POINT
def rest_levels(table, cur, char, size, op):
    """The amplifiers at their resting levels and the levels along the chain at one corner, into op."""
    vdd, v0 = op["vdd"], op["v0"]
    r_in2, r_f2, r_f3 = op["r_in2_kohm"], op["r_f2_kohm"], op["r_f3_kohm"]

    # amplifiers, loads in mS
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
    levels.update(csa_in=v0, csa_out=v0, vg1=amp1["v_in"], s1=amp1["v_in"], vg2=amp2["v_in"], s2=rest2,
                  vg3=amp3["v_in"], out=rest3, mf_gate=char["v_gate"], s2_native=rest2, out_native=rest3)

    # the holder returns the current that puts the output at V_BL, which moves stage 2 as well
    if "holder" in size:
        held = v_bl(size["holder"], vdd)
        s2 = amp3["v_in"] + (amp3["v_in"] - held) / k3
        amp2 = amplifier_point(table, size["a2"], cur["isnk_a2"], vdd, loads[2], s2)
        amp3 = amplifier_point(table, size["a3"], cur["isnk_a3"], vdd, loads[3], held)
        levels.update(s2=s2, out=held)
    op["amplifiers"] = {1: amp1, 2: amp2, 3: amp3}
    op["levels"] = levels


# CHECK
OUTPUT_ROOM = 0.15  # V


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
        room_low = levels["out"] - prediction["out_vdsat"]
        room_high = vdd - prediction["load_vdsat"] - (levels["out"] + FULL_SCALE_V)
        if min(room_low, room_high) < OUTPUT_ROOM:
            problems.append(f"{name}: the output rest at {levels['out']:.3f} V leaves {room_low:.3f} V over the output "
                            f"nfet's saturation and {room_high:.3f} V under the load's at full scale, under "
                            f"{OUTPUT_ROOM:g} V")
        if prediction["mf_gate_margin_v"] < 0.25:
            problems.append(f"{name}: the MF gate is {prediction['mf_gate_margin_v']:.3f} V under VDD")
    if problems:
        raise DesignError("levels leave no room: " + "; ".join(problems))
