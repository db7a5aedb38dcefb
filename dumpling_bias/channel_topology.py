from .bias import Bias

PORTS = ["in", "out", "trim2", "trim1", "trim0", "gtrim1", "gtrim0", "vdd", "vss"]
BIAS_PORTS = ["vdd", "vss", "isrc_fold", "isrc_rep", "isnk_load", "isnk_v0", "isnk_a1", "isnk_a2", "isnk_a3"]
BIAS_NETS = {"vdd": "vdd", "vss": "vss", "isrc_fold": "vbn", "isrc_rep": "vgf", "isnk_load": "vbp", "isnk_v0": "v0r",
             "isnk_a1": "vr1", "isnk_a2": "vr2", "isnk_a3": "vr3"}
TRIM_BITS = ("trim0", "trim1", "trim2")
GAIN_BITS = ("gtrim0", "gtrim1")
MIM = "cap_mim_m3_1"

# matched rows that the layout draws in common-centroid order, the nets that never run beside one another,
# because their coupling adds to the feedback capacitors, the signal nets whose couplings the extracted
# netlist keeps, and the CSA input in its guard ring
LAYOUT = {"mirrors": ["m2", "m3", "m4", "m5", "a1_in", "a2_in", "a3_in", "hold_in", "hold_mirror"],
          "quiet": ["in", "csa_out", "vg1", "s1", "r1_t0", "r1_t1", "r1_t2", "vg2", "s2", "cf2_t0", "cf2_t1", "cf2_t2",
                    "vg3", "out", "rin3_t0", "rin3_t1", "cf3_t0", "cf3_t1", "cf3_t2", "a1_n2", "a2_n2", "a3_n2"],
          "signal": ["in", "csa_out", "fold", "x5", "vgf", "v0r", "vg1", "s1", "r1_t0", "r1_t1", "r1_t2", "vg2", "s2",
                     "cf2_t0", "cf2_t1", "cf2_t2", "vg3", "out", "rin3_t0", "rin3_t1", "cf3_t0", "cf3_t1", "cf3_t2"]
          + [f"a{stage}_{node}" for stage in (1, 2, 3) for node in ("n1", "n2", "z", "s1", "s2")],
          "input": {"device": "M1", "net": "in", "group": "m1"},
          # The CSA and the shaper keep the shelves that the packing gave them before the holder came, because
          # a new packing put s1 and s2 beside the CSA's fold node, whose coupling rang the extracted chain.
          # The holder's rows take shelves of their own under them.
          "shelves": [["rg2", "rg5", "a1_fb", "r_cascode_filter", "a1_rl", "a2_rl", "a3_rl", "a2_fb", "hold_r", "a3_fb",
                       "r_cascode", "rs2", "a2_rm", "a1_rm", "a3_rm", "m4"],
                      ["m1", "m5", "mbn", "switch_p", "mbp", "a1_out", "a2_out"], ["cg5"], ["ccp"],
                      ["a1_in", "a3_in", "mf", "a3_out"], ["a1_cl", "m3", "cgf", "logic_p"],
                      ["a2_in", "a1_mirror", "switch_n", "a2_mirror", "a3_mirror", "logic_n"], ["a2_cl"], ["a3_cl"],
                      ["m2"], ["cg2"], ["ccn"]]}
RES = "res_high_po_0p69"
P, N = "pfet_01v8", "nfet_01v8"


def _pfet(devices, name, w, l, nf, d, g, s="vdd", b="vdd", group=None, about=""):
    return devices.add(name, P, w, l, nf, dict(d=d, g=g, s=s, b=b), group or name.lower(), about)


def _nfet(devices, name, w, l, nf, d, g, s="vss", group=None, about=""):
    return devices.add(name, N, w, l, nf, dict(d=d, g=g, s=s, b="vss"), group or name.lower(), about)


def _switch(devices, name, a, b, on_high, bit, size, group):
    """Transmission gate between a and b, closed while the bit is high (on_high) or low."""
    high, low = (bit, f"{bit}_b") if on_high else (f"{bit}_b", bit)
    w, l, nf = size
    _nfet(devices, f"{name}N", w, l, nf, a, high, b, group=f"{group}_n")
    _pfet(devices, f"{name}P", w, l, nf, a, low, b, group=f"{group}_p")


def _resistor(devices, name, a, b, length, segments, group, about=""):
    return devices.add(name, RES, 0.69, length, segments, dict(p=a, n=b, b="vss"), group, about)


def _capacitor(devices, name, top, bottom, side, units, group, about=""):
    return devices.add(name, MIM, side, side, units, dict(c0=top, c1=bottom), group, about)


def _trimmed_resistor(devices, name, a, b, base, step, bits, switch, group):
    """Base segment and binary steps in series. A closed switch shorts its step, so a high bit adds it."""
    nodes = [a] + [f"{name.lower()}_t{k}" for k in range(len(bits))] + [b]
    _resistor(devices, name, nodes[0], nodes[1], base["l"], base["segments"], group)
    for k, bit in enumerate(bits):
        left, right = nodes[k + 1], nodes[k + 2]
        _resistor(devices, f"{name}_T{k}", left, right, step["l"], step["segments"] * 2 ** k, group)
        _switch(devices, f"S{name}_T{k}", left, right, False, bit, switch, "switch")


def _trimmed_capacitor(devices, name, top, bottom, base_units, step_side, side, bits, switch, group):
    """Base capacitor and binary steps in parallel. A high bit closes the switch in series with its step."""
    _capacitor(devices, name, top, bottom, side, base_units, group)
    for k, bit in enumerate(bits):
        node = f"{name.lower()}_t{k}"
        _capacitor(devices, f"{name}_T{k}", top, node, step_side, 2 ** k, group)
        _switch(devices, f"S{name}_T{k}", node, bottom, True, bit, switch, "switch")


def _amplifier(devices, stage, size, vin, vout):
    """Two-stage inverting amplifier: tail-less pfet input against its replica level, nfet mirror, nfet output."""
    a = f"A{stage}"
    n1, n2, zero, diode, level = f"a{stage}_n1", f"a{stage}_n2", f"a{stage}_z", f"vr{stage}", f"vr{stage}_f"
    inp, mirror, out, line = size["input"], size["mirror"], size["output"], size["level_filter"]
    _pfet(devices, f"{a}_MD", inp["w"], inp["l"], size["diode_nf"], diode, diode, group=f"a{stage}_in",
          about="replica diode, sets the virtual ground")
    _resistor(devices, f"{a}_RL", diode, level, line["r"]["l"], line["r"]["segments"], f"a{stage}_rl",
              "filters the replica level")
    _pfet(devices, f"{a}_CL", line["c"]["w"], line["c"]["l"], line["c"]["nf"], "vdd", level, group=f"a{stage}_cl",
          about="replica level filter capacitor")
    _pfet(devices, f"{a}_MIN", inp["w"], inp["l"], inp["nf"], n1, vin, group=f"a{stage}_in", about="signal input")
    _pfet(devices, f"{a}_MREF", inp["w"], inp["l"], inp["nf"], n2, level, group=f"a{stage}_in")
    sources = (f"a{stage}_s1", f"a{stage}_s2") if "source" in mirror else ("vss", "vss")
    _nfet(devices, f"{a}_MN1", mirror["w"], mirror["l"], mirror["nf"], n1, n1, sources[0], group=f"a{stage}_mirror")
    _nfet(devices, f"{a}_MN2", mirror["w"], mirror["l"], mirror["nf"], n2, n1, sources[1], group=f"a{stage}_mirror")
    if "source" in mirror:
        for k, node in enumerate(sources):
            _resistor(devices, f"{a}_RM{k + 1}", node, "vss", mirror["source"]["l"], mirror["source"]["segments"],
                      f"a{stage}_rm", "mirror source, divides the mirror noise" if k == 0 else "")
    _nfet(devices, f"{a}_MO", out["w"], out["l"], out["nf"], vout, n2, group=f"a{stage}_out", about="output stage")
    _pfet(devices, f"{a}_ML", inp["w"], inp["l"], size["load_nf"], vout, diode, group=f"a{stage}_in",
          about="output load, on the unfiltered diode, so its drain cannot feed the output back into the filtered level")
    _capacitor(devices, f"{a}_CC", vout, zero, size["cc_side"], size["cc_units"], f"a{stage}_caps", "Miller capacitor")
    _resistor(devices, f"{a}_RZ", zero, n2, size["rz"]["l"], size["rz"]["segments"], f"a{stage}_fb", "nulling resistor")


def topology(size):
    """Every device of the channel, from the sizes that the sizing chose."""
    devices = Bias()
    csa = size["csa"]

    # CSA
    _pfet(devices, "M1", 5.0, csa["l1"], csa["m1_nf"], "fold", "in", group="m1", about="input device")
    _nfet(devices, "M2", csa["m2"]["w"], csa["m2"]["l"], csa["m2"]["nf"], "fold", "vbn_f", "m2s", group="m2",
          about="fold sink")
    _nfet(devices, "M2D", csa["m2"]["w"], csa["m2"]["l"], csa["m2"]["diode_nf"], "vbn", "vbn", "m2ds", group="m2",
          about="fold sink diode")
    degeneration = csa["degeneration"]
    for k in range(degeneration["parallel"]):
        _resistor(devices, f"RS2_{k}", "m2s", "vss", degeneration["r"]["l"], degeneration["r"]["segments"], "rs2",
                  "M2 source, one of the parallel pieces" if k == 0 else "")
    _resistor(devices, "RS2D", "m2ds", "vss", degeneration["diode"]["l"], degeneration["diode"]["segments"],
              "rs2", "M2 diode source, k times the M2 source")
    _nfet(devices, "M3", csa["m3"]["w"], csa["m3"]["l"], csa["m3"]["nf"], "csa_out", "vcn_f", "fold", group="m3")
    _pfet(devices, "M4", csa["m4"]["w"], csa["m4"]["l"], csa["m4"]["nf"], "csa_out", "vcp_f", "x5", group="m4")
    _pfet(devices, "M5", csa["m5"]["w"], csa["m5"]["l"], csa["m5"]["nf"], "x5", "vbp_f", group="m5", about="load")
    _pfet(devices, "M5D", csa["m5"]["w"], csa["m5"]["l"], csa["m5"]["diode_nf"], "vbp", "vbp", group="m5",
          about="load diode")

    # filtered gate lines
    line = csa["gate_line"]
    _resistor(devices, "RG2", "vbn", "vbn_f", line["r"]["l"], line["r"]["segments"], "rg2", "M2 gate filter")
    _nfet(devices, "CG2", line["c_n"]["w"], line["c_n"]["l"], line["c_n"]["nf"], "vss", "vbn_f", group="cg2",
          about="M2 gate filter capacitor")
    _resistor(devices, "RG5", "vbp", "vbp_f", line["r"]["l"], line["r"]["segments"], "rg5", "M5 gate filter")
    _pfet(devices, "CG5", line["c_p"]["w"], line["c_p"]["l"], line["c_p"]["nf"], "vdd", "vbp_f", group="cg5",
          about="M5 gate filter capacitor")

    # cascode gates
    cascode = csa["cascode_bias"]
    _pfet(devices, "MBN", csa["m5"]["w"], csa["m5"]["l"], csa["m5"]["diode_nf"], "vcn", "vbp_f", group="mbn",
          about="feeds the M3 gate")
    _nfet(devices, "M3D", csa["m3"]["w"], csa["m3"]["l"], cascode["m3d_nf"], "vcn", "vcn", "xcn", group="m3")
    _resistor(devices, "RCN", "xcn", "vss", cascode["rn"]["l"], cascode["rn"]["segments"], "r_cascode",
              "sets V_DS of M2")
    _nfet(devices, "MBP", csa["m2"]["w"], csa["m2"]["l"], csa["m2"]["diode_nf"], "vcp", "vbn_f", "mbps", group="mbp",
          about="feeds the M4 gate")
    _resistor(devices, "RS2B", "mbps", "vss", degeneration["diode"]["l"], degeneration["diode"]["segments"],
              "r_cascode")
    _pfet(devices, "M4D", csa["m4"]["w"], csa["m4"]["l"], cascode["m4d_nf"], "vcp", "vcp", "xcp", group="m4")
    _resistor(devices, "RCP", "vdd", "xcp", cascode["rp"]["l"], cascode["rp"]["segments"], "r_cascode",
              "sets V_SD of M5")
    _resistor(devices, "RFN", "vcn", "vcn_f", cascode["filter"]["l"], cascode["filter"]["segments"], "r_cascode_filter",
              "M3 gate filter, because the fold node follows the M3 gate")
    _nfet(devices, "CCN", line["c_n"]["w"], line["c_n"]["l"], cascode["c_nf"], "vss", "vcn_f", group="ccn",
          about="M3 gate filter capacitor")
    _resistor(devices, "RFP", "vcp", "vcp_f", cascode["filter"]["l"], cascode["filter"]["segments"], "r_cascode_filter",
              "M4 gate filter")
    _pfet(devices, "CCP", line["c_p"]["w"], line["c_p"]["l"], cascode["c_nf"], "vdd", "vcp_f", group="ccp",
          about="M4 gate filter capacitor")

    # MF, replica and pole-zero
    pz = size["pole_zero"]
    _nfet(devices, "MF", pz["w"], pz["l"], pz["mf_nf"], "in", "vgf", "csa_out", group="mf", about="discharges C_F")
    _nfet(devices, "MR", pz["w"], pz["l"], pz["mf_nf"], "vgf", "vgf", "v0r", group="mf", about="MF replica diode")
    _nfet(devices, "MZ", pz["w"], pz["l"], pz["mf_nf"] * pz["n"], "vg1", "vgf", "csa_out", group="mf",
          about="Mzero, N times MF")
    _pfet(devices, "MV", 5.0, csa["l1"], pz["v0_nf"], "v0r", "v0r", group="m1", about="copy of the CSA input level")
    _nfet(devices, "CGF", line["c_n"]["w"], line["c_n"]["l"], pz["cgf_nf"], "vss", "vgf", group="cgf",
          about="holds the MF gate")
    _capacitor(devices, "CF", "in", "csa_out", pz["cf_side"], pz["cf_units"], "csa_caps", "feedback capacitor C_F")
    _capacitor(devices, "C1", "csa_out", "vg1", pz["cf_side"], pz["cf_units"] * pz["n"], "csa_caps", "C1 = N C_F")

    # trim inverters
    for bit in TRIM_BITS + GAIN_BITS:
        _pfet(devices, f"I{bit.upper()}P", 1.0, 0.15, 2, f"{bit}_b", bit, group="logic_p")
        _nfet(devices, f"I{bit.upper()}N", 1.0, 0.15, 2, f"{bit}_b", bit, group="logic_n")

    # SHAPER
    shaper, switch = size["shaper"], size["switch"]
    _amplifier(devices, 1, size["a1"], "vg1", "s1")
    _trimmed_resistor(devices, "R1", "s1", "vg1", shaper["r1"]["base"], shaper["r1"]["step"], TRIM_BITS, switch,
                      "a1_fb")
    _capacitor(devices, "CF1", "s1", "vg1", shaper["cf1_side"], shaper["cf1_units"], "a1_caps", "stage 1 feedback")

    _amplifier(devices, 2, size["a2"], "vg2", "s2")
    _resistor(devices, "RIN2", "s1", "vg2", shaper["r_in2"]["l"], shaper["r_in2"]["segments"], "a2_fb")
    _resistor(devices, "RF2", "s2", "vg2", shaper["r_f2"]["l"], shaper["r_f2"]["segments"], "a2_fb")
    _trimmed_capacitor(devices, "CF2", "s2", "vg2", shaper["cf2"]["units"], shaper["cf2"]["step_side"],
                       shaper["cf2"]["side"], TRIM_BITS, switch, "a2_caps")

    _amplifier(devices, 3, size["a3"], "vg3", "out")
    _trimmed_resistor(devices, "RIN3", "s2", "vg3", shaper["r_in3"]["base"], shaper["r_in3"]["step"], GAIN_BITS,
                      switch, "a3_fb")
    _resistor(devices, "RF3", "out", "vg3", shaper["r_f3"]["l"], shaper["r_f3"]["segments"], "a3_fb")
    _trimmed_capacitor(devices, "CF3", "out", "vg3", shaper["cf3"]["units"], shaper["cf3"]["step_side"],
                       shaper["cf3"]["side"], TRIM_BITS, switch, "a3_caps")

    # BASELINE HOLDER
    if "holder" in size:
        _holder(devices, size["holder"])
    return devices


def _holder(devices, size):
    """V_BL divider, an OTA of nA that integrates out - V_BL on C_H around a driver, and R_t into vg2."""
    from .channel.holder import (DRIVER, DRIVER_LOAD, OTA, TAIL_DIODE, TAIL_MIRROR, TAIL_SINK, TAIL_SOURCE)
    div = size["divider"]
    unit = div["unit"]
    _resistor(devices, "RBL_T", "vdd", "vbl", unit["l"], unit["segments"] * div["top"], "hold_div", "V_BL divider, top")
    _resistor(devices, "RBL_B", "vbl", "vss", unit["l"], unit["segments"] * div["bottom"], "hold_div", "V_BL divider, bottom")

    source, middle, sink, mirror = TAIL_SOURCE, TAIL_DIODE, TAIL_SINK, TAIL_MIRROR
    _pfet(devices, "H_MS", source["w"], source["l"], source["nf"], "hold_n1", "vbp_f", group="hold_bias_p",
          about="first division of the M5 line")
    _nfet(devices, "H_MD", middle["w"], middle["l"], middle["nf"], "hold_n1", "hold_n1", group="hold_bias_n")
    _nfet(devices, "H_MK", sink["w"], sink["l"], sink["nf"], "hold_p1", "hold_n1", group="hold_bias_n",
          about="second division")
    _pfet(devices, "H_MTD", mirror["w"], mirror["l"], mirror["diode_nf"], "hold_p1", "hold_p1", group="hold_bias_p")
    _pfet(devices, "H_MT", mirror["w"], mirror["l"], mirror["nf"], "hold_s", "hold_p1", group="hold_bias_p",
          about="OTA tail, the current limit")

    # the filter keeps a pulse's edge off the pair, whose source node would pass its charge to C_H
    _resistor(devices, "H_RF", "out", "hold_f", size["filter"]["r"]["l"], size["filter"]["r"]["segments"], "hold_r",
              "OTA input filter")
    _pfet(devices, "H_CF", 5.0, 5.0, size["filter"]["c_nf"], "vdd", "hold_f", group="hold_cf",
          about="OTA input filter capacitor")

    nf = size["ota"]["nf"]
    _pfet(devices, "H_MA", OTA["w"], OTA["l"], nf, "hold_c", "vbl", "hold_s", "hold_s", group="hold_in",
          about="OTA input on V_BL")
    _pfet(devices, "H_MB", OTA["w"], OTA["l"], nf, "hold_m", "hold_f", "hold_s", "hold_s", group="hold_in",
          about="OTA input on the filtered output")
    _nfet(devices, "H_MM", OTA["w"], OTA["l"], nf, "hold_m", "hold_m", group="hold_mirror")
    _nfet(devices, "H_MN", OTA["w"], OTA["l"], nf, "hold_c", "hold_m", group="hold_mirror")

    _nfet(devices, "H_MX", DRIVER["w"], DRIVER["l"], DRIVER["nf"], "hold_x", "hold_c", group="hold_bias_n",
          about="driver, with C_H around it an integrator")
    _pfet(devices, "H_ML", DRIVER_LOAD["w"], DRIVER_LOAD["l"], DRIVER_LOAD["nf"], "hold_x", "vbp_f",
          group="hold_bias_p", about="driver load")
    _capacitor(devices, "C_H", "hold_x", "hold_c", size["cap_side"], size["cap_units"], "hold_cap",
               "holder integrating capacitor")
    _resistor(devices, "R_T", "hold_x", "vg2", size["r_t"]["l"], size["r_t"]["segments"], "hold_r",
              "returns the holder's current into the stage-2 virtual ground")
