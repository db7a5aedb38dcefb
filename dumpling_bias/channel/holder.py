import math

from .. import mismatch
from ..errors import DesignError
from .common import (CF_SIDE, DESIGN_CORNER, FULL_SCALE_V, diode, even, mim, point, resistance, resistor_for, side_for,
                     vgs_for)

# TARGETS
V_BL = 0.35  # V, the output rest that the holder keeps
TAU_MIN_MS = 1.0  # loop time constant at every corner and gain code
TAU_MARGIN = 1.3  # of TAU_MIN_MS, for the model's error against the transient
NOISE_SHARE = 0.1  # of 1 / R_in2, for the noise conductance and the gm of the transconductor
OFFSET_MAX_MV = 1.5  # OTA and V_BL together, one sigma
REST_STEP_MAX = 2.5e-4  # of the peak, the rest's move after one full-scale pulse
PULSE_SPAN = 2  # filter time constants that a pulse holds the OTA in its current limit
PULSE_AREA = 3.69  # CR-RC^2 impulse response area over its peak, in shaper time constants
SIGMA_SPREAD = 3.0  # native offsets that the transconductor must still carry
X_ROOM = 0.3  # V, driver output to either rail

# DIVIDER
BL_BOTTOM = 2  # segments under V_BL
BL_SEGMENT_KOHM = 50.0
RES_MISMATCH = 0.0206  # um, sigma of a res_high_po segment's sheet resistance times sqrt(w l), from the kit models

# DEVICES
OTA = {"w": 5.0, "l": 8.0}  # pair and mirror, long for gain and matching
OTA_NF = (4, 8, 12, 16)  # fingers a device, the fewest that meet OFFSET_MAX_MV
TAIL_SOURCE = {"w": 1.0, "l": 8.0, "nf": 2}  # pfet on the M5 gate line, the first division
TAIL_DIODE = {"w": 5.0, "l": 0.5, "nf": 32}
TAIL_SINK = {"w": 1.0, "l": 8.0, "nf": 2}  # the second division
TAIL_MIRROR = {"w": 5.0, "l": 8.0, "diode_nf": 6, "nf": 2}  # diode and tail, the third division
DRIVER = {"w": 5.0, "l": 1.0, "nf": 2}  # nfet, the integrator's second stage
DRIVER_LOAD = {"w": 1.0, "l": 2.0, "nf": 2}  # pfet on the M5 gate line
CAP_UNITS = 4  # MIM units of C_H, square
FILTER_R = 1e6  # ohm, in front of the OTA's output input
FILTER_TAU = 10e-6  # s
FILTER_FINGER_PF = 0.15  # a 5 x 5 um pfet gate in inversion
CAP_SIDE_MAX = 40.0  # um


# DIVIDER
def divider(table, vdd):
    unit = resistor_for(table, BL_SEGMENT_KOHM)
    top = max(1, round(BL_BOTTOM * (vdd / V_BL - 1)))
    return {"unit": unit, "bottom": BL_BOTTOM, "top": top}


def v_bl(size, vdd):
    div = size["divider"]
    return vdd * div["bottom"] / (div["bottom"] + div["top"])


def divider_sigma(size, vdd):
    """V_BL sigma in V from the segments of the divider."""
    div = size["divider"]
    unit = RES_MISMATCH / math.sqrt(0.69 * div["unit"]["l"]) / math.sqrt(div["unit"]["segments"])
    ratio = div["bottom"] / (div["bottom"] + div["top"])
    relative = (1 - ratio) * math.sqrt(unit ** 2 / div["bottom"] + unit ** 2 / div["top"])
    return v_bl(size, vdd) * relative


# BIAS
def tail_current(table, vdd, vsg_m5):
    """OTA tail at one corner: the M5 gate drives a narrow long pfet, a narrow long nfet divides its current again,
    and the tail mirror a third time. Returns the first division's current and the tail's."""
    source, middle, sink = TAIL_SOURCE, TAIL_DIODE, TAIL_SINK
    i_source = source["nf"] * source["w"] * point(table, "pfet_01v8", source["w"], source["l"], vsg_m5,
                                                  0.5 * vdd)["id_w"]
    vgs = diode(table, "nfet_01v8", middle["w"], middle["l"], i_source / (middle["nf"] * middle["w"]))
    i_sink = sink["nf"] * sink["w"] * point(table, "nfet_01v8", sink["w"], sink["l"], vgs, 0.5 * vdd)["id_w"]
    return i_source, i_sink * TAIL_MIRROR["nf"] / TAIL_MIRROR["diode_nf"]


def driver_current(table, vdd, vsg_m5, x):
    load = DRIVER_LOAD
    return load["nf"] * load["w"] * point(table, "pfet_01v8", load["w"], load["l"], vsg_m5, vdd - x)["id_w"]


# OTA
def ota_point(table, size, i_tail, vch):
    """gm, DC gain and the gm/I_D ratios of the OTA at its balance, pair and mirror in weak inversion."""
    w, l, nf = OTA["w"], OTA["l"], size["ota"]["nf"]
    density = 0.5 * i_tail / (nf * w)
    vsg_pair = vgs_for(table, "pfet_01v8", w, l, 0.5, density)
    pair = point(table, "pfet_01v8", w, l, vsg_pair, 0.5)
    vgs_n = diode(table, "nfet_01v8", w, l, density)
    mirror = point(table, "nfet_01v8", w, l, vgs_n, vgs_n)
    out_n = point(table, "nfet_01v8", w, l, vgs_n, max(vch, 0.05))
    gm = pair["gm_w"] * w * nf
    return {"gm": gm, "a0": gm / ((out_n["gds_w"] + pair["gds_w"]) * w * nf), "gm_id_pair": pair["gm_id"],
            "gm_id_n": mirror["gm_id"]}


def ota_sigma(size, values):
    """Input offset sigma in V of the pair and its mirror, threshold and current factor."""
    w_total, l = OTA["w"] * size["ota"]["nf"], OTA["l"]
    pair = math.hypot(mismatch.vt_sigma("pfet_01v8", w_total, l),
                      mismatch.beta_sigma("pfet_01v8", w_total, l) / values["gm_id_pair"])
    ratio = values["gm_id_n"] / values["gm_id_pair"]
    load = math.hypot(mismatch.vt_sigma("nfet_01v8", w_total, l) * ratio,
                      mismatch.beta_sigma("nfet_01v8", w_total, l) / values["gm_id_pair"])
    return math.sqrt(2 * pair ** 2 + 2 * load ** 2)


# NATIVE REST
def native(op, gain_code):
    """The output rest without the holder, and its gain from a current into the stage-2 virtual ground in V/A."""
    levels = op["levels"]
    k3 = op["r_f3_kohm"] / op["r_in3_kohm"][gain_code]
    vg3, s2 = levels["vg3"], levels["s2_native"]
    return vg3 - k3 * (s2 - vg3), op["r_f2_kohm"] * 1e3 * k3


def demands(op, native_sigma, vbl):
    """Currents that the holder returns at each gain code, least and greatest with SIGMA_SPREAD offsets, in A."""
    rows = []
    for gain_code in range(len(op["r_in3_kohm"])):
        rest, transfer = native(op, gain_code)
        net = (vbl - rest) / transfer
        spread = SIGMA_SPREAD * native_sigma / transfer
        rows.append((net - spread, net + spread))
    return rows


# SIZING
def size_holder(tables_by_corner, specification, ops, native_sigma):
    """The holder from every corner's operating point without it and the sigma of its native rest in V."""
    table = tables_by_corner[DESIGN_CORNER]
    vdd = specification.corner(DESIGN_CORNER).vdd
    size = {"divider": divider(table, vdd)}
    vbl = v_bl(size, vdd)
    unit_tt = resistance(table, 100.0, 1)

    # R_t: as large as the driver's room allows for the largest current either way
    limits = []
    for name, op in ops.items():
        corner_vdd = specification.corner(name).vdd
        scale = resistance(tables_by_corner[name], 100.0, 1) / unit_tt
        vg2 = op["levels"]["vg2"]
        rows = demands(op, native_sigma[name], vbl)
        lowest, highest = min(row[0] for row in rows), max(row[1] for row in rows)
        if highest > 0:
            limits.append(((corner_vdd - X_ROOM - vg2) / highest / scale, name))
        if lowest < 0:
            limits.append(((vg2 - X_ROOM) / -lowest / scale, name))
    r_t_ohm, where = min(limits)
    if r_t_ohm <= 0:
        raise DesignError(f"holder at {where}: the stage-2 virtual ground leaves the driver no room")
    size["r_t"] = resistor_for(table, r_t_ohm / 1e3)

    # the fewest OTA fingers that hold the offset
    for nf in OTA_NF:
        size["ota"] = {"nf": nf}
        worst = max(holder_offset(tables_by_corner[name], specification.corner(name).vdd, size, op)
                    for name, op in ops.items())
        if worst <= OFFSET_MAX_MV * 1e-3:
            break
    else:
        raise DesignError(f"no OTA of up to {OTA_NF[-1]} fingers a device keeps the holder's offset under "
                          f"{OFFSET_MAX_MV:g} mV")

    # C_H for the loop time constant at the fastest corner and gain code, in a few square units
    size["filter"] = {"r": resistor_for(table, FILTER_R / 1e3),
                      "c_nf": even(FILTER_TAU / FILTER_R / (FILTER_FINGER_PF * 1e-12))}
    size["cap_units"], size["cap_side"] = CAP_UNITS, CF_SIDE
    fit = ops[DESIGN_CORNER]["fit"]
    for _ in range(3):
        shortfall = max(TAU_MARGIN * TAU_MIN_MS / loop_point(tables_by_corner[name], specification.corner(name).vdd,
                                                             size, op, op["fit"])["tau_ms"]
                        for name, op in ops.items())
        side = side_for(fit, mim(fit, size["cap_side"]) * shortfall)
        size["cap_side"] = math.ceil(side * 10) / 10
    if size["cap_side"] > CAP_SIDE_MAX:
        raise DesignError(f"C_H needs {CAP_UNITS} MIM units of {size['cap_side']:g} um for {TAU_MIN_MS:g} ms, over "
                          f"{CAP_SIDE_MAX:g} um")
    return size


def holder_offset(table, vdd, size, op):
    _, i_tail = tail_current(table, vdd, op["vsg_m5"])
    values = ota_point(table, size, i_tail, 0.5)
    return math.hypot(ota_sigma(size, values), divider_sigma(size, vdd))


def loop_point(table, vdd, size, op, fit, gain_code=None):
    """The loop at one corner: the fastest gain code unless one is given, with what sets its time constant."""
    vbl = v_bl(size, vdd)
    r_t = resistance(table, size["r_t"]["l"], size["r_t"]["segments"]) * 1e3
    vg2 = op["levels"]["vg2"]
    c_h = mim(fit, size.get("cap_side", CF_SIDE), size["cap_units"]) * 1e-12
    i_divide, i_tail = tail_current(table, vdd, op["vsg_m5"])
    codes = range(len(op["r_in3_kohm"])) if gain_code is None else [gain_code]
    best = None
    for code in codes:
        rest, transfer = native(op, code)
        current = (vbl - rest) / transfer
        x = vg2 + current * r_t
        i_driver = driver_current(table, vdd, op["vsg_m5"], x)
        vch = vgs_for(table, "nfet_01v8", DRIVER["w"], DRIVER["l"], x, max(i_driver - current, 1e-9)
                      / (DRIVER["nf"] * DRIVER["w"]))
        ota = ota_point(table, size, i_tail, vch)
        g_loop = transfer / r_t
        tau_ms = c_h / (ota["gm"] * g_loop) * 1e3
        if best is None or tau_ms < best["tau_ms"]:
            best = {"tau_ms": tau_ms, "gain_code": code, "current": current, "x": x, "vch": vch, "ota": ota,
                    "g_loop": g_loop, "c_h_pf": c_h * 1e12, "i_tail": i_tail, "i_divide": i_divide,
                    "i_driver": i_driver, "r_t": r_t}
    return best


# OPERATING POINT
def holder_point(table, corner, size, op, gain_code=1):
    """The holder at one corner: its currents, loop, noise conductance, offset and power."""
    holder = size["holder"]
    vdd = corner.vdd
    fit = op["fit"]
    fastest = loop_point(table, vdd, holder, op, fit)
    here = loop_point(table, vdd, holder, op, fit, gain_code=gain_code)
    rest, _ = native(op, gain_code)
    r_in2 = op["r_in2_kohm"] * 1e3
    divider_ohm = (resistance(table, holder["divider"]["unit"]["l"], holder["divider"]["unit"]["segments"]) * 1e3
                   * (holder["divider"]["bottom"] + holder["divider"]["top"]))
    division = here["i_tail"] * TAIL_MIRROR["diode_nf"] / TAIL_MIRROR["nf"]
    supply = vdd / divider_ohm + here["i_divide"] + division + here["i_tail"] + here["i_driver"]
    values = ota_point(table, holder, here["i_tail"], here["vch"])
    # the filter spreads a pulse's area over its own time constant, and the OTA draws at most its tail meanwhile
    tau, area = op["tau_ns"] * 1e-9, FULL_SCALE_V * PULSE_AREA * op["tau_ns"] * 1e-9
    step = (here["g_loop"] / (here["c_h_pf"] * 1e-12)
            * min(here["i_tail"] * PULSE_SPAN * FILTER_TAU, here["ota"]["gm"] * area))
    return {
        "v_bl": v_bl(holder, vdd), "native_rest_v": rest, "current_a": here["current"], "x_v": here["x"],
        "vch_v": here["vch"], "tau_ms": fastest["tau_ms"], "tau_gain_code": fastest["gain_code"],
        "tau_ms_here": here["tau_ms"], "i_tail_a": here["i_tail"], "gm_ota_s": here["ota"]["gm"],
        "r_t_ohm": here["r_t"], "g_noise_s": 1 / here["r_t"], "g_limit_s": NOISE_SHARE / r_in2,
        "loop_gain": here["ota"]["a0"] * here["g_loop"], "offset_v": math.hypot(ota_sigma(holder, values),
                                                                               divider_sigma(holder, vdd)),
        "rest_step": step / FULL_SCALE_V,
        "limit_over_linear": here["i_tail"] / (here["ota"]["gm"] * FULL_SCALE_V),
        "supply_a": supply, "power_uw": supply * vdd * 1e6,
    }


# CHECK
def check_holder(name, values, vdd):
    """Problems of the holder at one corner, as messages that name the corner."""
    problems = []
    if values["tau_ms"] < TAU_MIN_MS:
        problems.append(f"{name}: the holder's loop time constant is {values['tau_ms']:.2f} ms at gain code "
                        f"{values['tau_gain_code']}, under {TAU_MIN_MS:g} ms")
    if values["g_noise_s"] >= values["g_limit_s"]:
        problems.append(f"{name}: the transconductor's noise conductance and gm of {values['g_noise_s'] * 1e6:.2f} uS "
                        f"are not under {NOISE_SHARE:g} / R_in2 ({values['g_limit_s'] * 1e6:.2f} uS)")
    if values["rest_step"] > REST_STEP_MAX:
        problems.append(f"{name}: one full-scale pulse moves the rest by {100 * values['rest_step']:.4f} % of its "
                        f"peak, over {100 * REST_STEP_MAX:g} %")
    if values["limit_over_linear"] >= 1:
        problems.append(f"{name}: the OTA's current limit is not under the linear draw of a full-scale output")
    if values["offset_v"] > OFFSET_MAX_MV * 1e-3:
        problems.append(f"{name}: the holder's offset is {values['offset_v'] * 1e3:.2f} mV sigma, over "
                        f"{OFFSET_MAX_MV:g} mV")
    if not X_ROOM <= values["x_v"] <= vdd - X_ROOM:
        problems.append(f"{name}: the holder's driver rests at {values['x_v']:.3f} V, within {X_ROOM:g} V of a rail")
    return problems
