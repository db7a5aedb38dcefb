import math
import re
from pathlib import Path

from scipy.optimize import brentq

from .. import design_file, models, tables
from ..channel_topology import BIAS_PORTS
from ..errors import DesignError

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
DV2 = 0.10  # V, level shift of A2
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
AMPLIFIERS = {  # input length and area, mirror and output length; A3 follows the output rest
    1: {"l": 0.5, "area": 100.0, "mirror_l": 2.0, "mirror_drop": 0.15},
    2: {"l": 0.35, "area": 150.0, "mirror_l": 2.0, "mirror_drop": 0.15},
    3: {"lengths": (0.25, 0.35, 0.5), "area": 40.0, "input_ratio": 2, "diode_nf_max": 64, "mirror_l": 2.0,
        "mirror_drop": 0.1},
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


# SPECIFICATION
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
