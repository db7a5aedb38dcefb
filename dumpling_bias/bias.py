import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from scipy.optimize import brentq

from . import spec, tables
from .design_file import write_design
from .errors import DesignError

DESIGN_PATH = Path("design/bias_gen.toml")
PORTS = ["vdd", "vss", "isrc_fold", "isrc_vbl", "isrc_rep", "isnk_load", "isnk_a1", "isnk_ota2"]

# TARGETS
I_REF = 10e-6  # A
K = 4  # width ratio of the multiplier pair
GM_ID_PAIR = 13.0  # 1/V, moderate inversion
I_BRANCH = 10e-6  # A, every channel branch but the replica
I_REPLICA = 5e-9  # A, MF/Mzero replica
STARTUP_LEAK_MAX = 1e-3  # of I_ref, at ff_hot
HEADROOM_MIN = 0.1  # V, least V_DS of a mirror device under its cascode
CORE_CORNER = "tt"
LEAK_CORNER = "ff_hot"

# GEOMETRY
PFET_W, PFET_L = 5.0, 1.0  # finger of the PMOS mirror
NFET_W, NFET_L = 5.0, 2.0  # finger of the NMOS mirror
RES_TYPE, RES_W, RES_SEGMENTS = "res_high_po_1p41", 1.41, 2
REPLICA_W, REPLICA_L = 1.0, 8.0  # first replica stage, nfet
REPLICA_OUT_W = 1.0  # last replica stage, pfet
REPLICA_LENGTHS = (2.0, 4.0, 8.0)
GRID = 0.01  # um, resistor length step


@dataclass
class Device:
    name: str
    type: str
    w: float
    l: float
    nf: int
    nets: dict
    group: str
    about: str = ""

    @property
    def width(self):
        return self.w * self.nf


@dataclass
class Bias:
    devices: list = field(default_factory=list)

    def add(self, *args, **kwargs):
        device = Device(*args, **kwargs)
        self.devices.append(device)
        return device

    def __getitem__(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def has(self, name):
        return any(device.name == name for device in self.devices)


def even(value):
    return max(2, 2 * round(value / 2))


def diode_vgs(table, device, current):
    """V_GS of a diode-connected device (V_DS = V_GS) carrying current."""
    id_w = current / device.width

    def error(vgs):
        return table.lookup(device.type, device.w, device.l, vgs, vgs)["id_w"] - id_w

    try:
        return brentq(error, 0.05, 1.8, xtol=1e-6)
    except ValueError:
        raise DesignError(f"{device.name}: no V_GS in the table gives {current:.3g} A as a diode") from None


def current(table, device, vgs, vds):
    return device.width * table.lookup(device.type, device.w, device.l, vgs, max(vds, 1e-3))["id_w"]


def cascode_vgs(table, device, current, vds=0.5):
    return table.vgs_for(device.type, device.w, device.l, vds, id_w=current / device.width)


def resistance(table, bias):
    resistor = bias["RS"]
    return resistor.nf * table.resistor("res_high_po", resistor.w, resistor.l)


# TOPOLOGY
def topology(core_pfet_nf, core_nfet_nf, resistor_l, replica_l=2.0):
    """Every device of the generator, with the widths that the caller chose for the core."""
    bias = Bias()
    p, n = "pfet_01v8", "nfet_01v8"

    # beta multiplier
    bias.add("MPA", p, PFET_W, PFET_L, core_pfet_nf, dict(d="pg", g="pg", s="vdd", b="vdd"), "pmirror", "multiplier diode, unit width")
    bias.add("MPB", p, PFET_W, PFET_L, K * core_pfet_nf, dict(d="pb", g="pg", s="sr", b="sr"), "pcore", "multiplier, K times wider, own well")
    bias.add("MPBC", p, PFET_W, PFET_L, K * core_pfet_nf, dict(d="ng", g="pcas", s="pb", b="vdd"), "pcascode")
    bias.add("RS", RES_TYPE, RES_W, resistor_l, RES_SEGMENTS, dict(p="vdd", n="sr", b="vss"), "resistor", "source resistor")
    bias.add("MNA", n, NFET_W, NFET_L, core_nfet_nf, dict(d="na", g="ng", s="vss", b="vss"), "nmirror")
    bias.add("MNAC", n, NFET_W, NFET_L, core_nfet_nf, dict(d="pg", g="ncas", s="na", b="vss"), "ncascode")
    bias.add("MNB", n, NFET_W, NFET_L, core_nfet_nf, dict(d="ng", g="ng", s="vss", b="vss"), "nmirror", "master diode")

    # start-up
    bias.add("MSP", p, 1.0, 8.0, 2, dict(d="sp", g="vss", s="vdd", b="vdd"), "pstart", "start-up pull-up")
    bias.add("MSQ", p, 1.0, 8.0, 2, dict(d="st", g="vss", s="sp", b="vdd"), "pstart")
    bias.add("MSN", n, 5.0, 0.5, 8, dict(d="st", g="ng", s="vss", b="vss"), "nswitch", "turns the start-up off")
    bias.add("MS1", n, 1.0, 1.0, 2, dict(d="pg", g="st", s="vss", b="vss"), "nstart", "start-up injector")
    bias.add("MS2", n, 1.0, 1.0, 2, dict(d="pcas", g="st", s="vss", b="vss"), "nstart", "start-up injector")

    # cascode gates
    bias.add("MPNC", p, PFET_W, PFET_L, even(core_pfet_nf / 2), dict(d="ncas", g="pg", s="vdd", b="vdd"), "pmirror")
    bias.add("MNNC", n, 1.0, 8.0, 2, dict(d="ncas", g="ncas", s="vss", b="vss"), "nlong", "NMOS cascode gate")
    bias.add("MNPC", n, NFET_W, NFET_L, even(core_nfet_nf / 2), dict(d="pcas", g="ng", s="vss", b="vss"), "nmirror")
    bias.add("MPPC", p, 1.0, 2.0, 2, dict(d="pcas", g="pcas", s="vdd", b="vdd"), "psmall", "PMOS cascode gate")

    # channel branches
    branch_pfet_nf = even(core_pfet_nf * I_BRANCH / I_REF)
    branch_nfet_nf = even(core_nfet_nf * I_BRANCH / I_REF)
    for name in ("fold", "vbl"):
        bias.add(f"MPO_{name.upper()}", p, PFET_W, PFET_L, branch_pfet_nf, dict(d=f"px_{name}", g="pg", s="vdd", b="vdd"), "pmirror")
        bias.add(f"MPC_{name.upper()}", p, PFET_W, PFET_L, branch_pfet_nf, dict(d=f"isrc_{name}", g="pcas", s=f"px_{name}", b="vdd"), "pcascode")
    for name in ("load", "a1", "ota2"):
        bias.add(f"MNO_{name.upper()}", n, NFET_W, NFET_L, branch_nfet_nf, dict(d=f"nx_{name}", g="ng", s="vss", b="vss"), "nmirror")
        bias.add(f"MNC_{name.upper()}", n, NFET_W, NFET_L, branch_nfet_nf, dict(d=f"isnk_{name}", g="ncas", s=f"nx_{name}", b="vss"), "ncascode")

    # replica, two subthreshold stages
    bias.add("MNR1", n, REPLICA_W, REPLICA_L, 2, dict(d="nr", g="ng", s="vss", b="vss"), "nlong", "replica, first stage")
    bias.add("MNR1C", n, REPLICA_W, REPLICA_L, 2, dict(d="pr", g="ncas", s="nr", b="vss"), "nlong")
    bias.add("MPR", p, PFET_W, PFET_L, 10, dict(d="pr", g="pr", s="vdd", b="vdd"), "preplica")
    bias.add("MPRO", p, REPLICA_OUT_W, replica_l, 2, dict(d="prx", g="pr", s="vdd", b="vdd"), "psmall", "replica, last stage")
    bias.add("MPRC", p, REPLICA_OUT_W, replica_l, 2, dict(d="isrc_rep", g="pcas", s="prx", b="vdd"), "psmall")
    return bias


# PREDICTION
def solve(table, bias, vdd, load_vds=0.5):
    """Currents and node voltages of the generator at one corner, from the tables."""
    r_s = resistance(table, bias)
    mpa, mpb, mpbc = bias["MPA"], bias["MPB"], bias["MPBC"]
    mna, mnac, mnb = bias["MNA"], bias["MNAC"], bias["MNB"]
    ncas, pcas = 0.9, 0.4

    for _ in range(30):
        def state(i_b):
            ng = diode_vgs(table, mnb, i_b)
            vds_a = ncas - cascode_vgs(table, mnac, i_b)
            i_a = current(table, mna, ng, vds_a)
            vsg_a = diode_vgs(table, mpa, i_a)
            vsg_b = max(vsg_a - i_b * r_s, 0.0)
            vsg_bc = cascode_vgs(table, mpbc, i_b)
            vsd_b = (vdd - i_b * r_s) - (pcas + vsg_bc)
            return dict(ng=ng, i_a=i_a, vsg_a=vsg_a, vsg_b=vsg_b, vsd_b=vsd_b, vds_a=vds_a)

        def loop(i_b):
            s = state(i_b)
            return current(table, mpb, s["vsg_b"], s["vsd_b"]) - i_b

        try:
            i_b = brentq(loop, 0.3e-6, 60e-6, xtol=1e-12)
        except ValueError:
            raise DesignError("the multiplier loop has no operating point between 0.3 and 60 uA in the tables") from None
        s = state(i_b)

        i_ncas = current(table, bias["MPNC"], s["vsg_a"], vdd - ncas)
        i_pcas = current(table, bias["MNPC"], s["ng"], pcas)
        new_ncas = diode_vgs(table, bias["MNNC"], i_ncas)
        new_pcas = vdd - diode_vgs(table, bias["MPPC"], i_pcas)
        if abs(new_ncas - ncas) < 1e-5 and abs(new_pcas - pcas) < 1e-5:
            break
        ncas, pcas = new_ncas, new_pcas
    else:
        raise DesignError("the cascode gate voltages did not settle in 30 passes")

    result = dict(i_ref=i_b, i_a=s["i_a"], r_s=r_s, v_ng=s["ng"], v_pg=vdd - s["vsg_a"], v_ncas=ncas, v_pcas=pcas,
                  vds_mna=s["vds_a"], vsd_mpb=s["vsd_b"])
    headroom = {"MNA": s["vds_a"], "MPB": s["vsd_b"]}

    # branches
    branches = {}
    for name in ("fold", "vbl"):
        mirror, cascode = bias[f"MPO_{name.upper()}"], bias[f"MPC_{name.upper()}"]
        i_out = current(table, mirror, s["vsg_a"], 0.3)
        for _ in range(20):
            vsd = vdd - pcas - cascode_vgs(table, cascode, i_out, load_vds)
            i_out = current(table, mirror, s["vsg_a"], vsd)
        branches[f"isrc_{name}"] = i_out
        headroom[mirror.name] = vsd
    for name in ("load", "a1", "ota2"):
        mirror, cascode = bias[f"MNO_{name.upper()}"], bias[f"MNC_{name.upper()}"]
        i_out = current(table, mirror, s["ng"], 0.3)
        for _ in range(20):
            vds = ncas - cascode_vgs(table, cascode, i_out, load_vds)
            i_out = current(table, mirror, s["ng"], vds)
        branches[f"isnk_{name}"] = i_out
        headroom[mirror.name] = vds

    # replica
    first, first_cascode = bias["MNR1"], bias["MNR1C"]
    diode, last, cascode = bias["MPR"], bias["MPRO"], bias["MPRC"]
    i_first = current(table, first, s["ng"], 0.3)
    for _ in range(20):
        vds = ncas - cascode_vgs(table, first_cascode, i_first, load_vds)
        i_first = current(table, first, s["ng"], vds)
    headroom[first.name] = vds
    vsg_r = diode_vgs(table, diode, i_first)
    i_rep = current(table, last, vsg_r, 0.3)
    for _ in range(20):
        vsd = vdd - pcas - cascode_vgs(table, cascode, i_rep, load_vds)
        i_rep = current(table, last, vsg_r, vsd)
    branches["isrc_rep"] = i_rep
    headroom[last.name] = vsd

    result["branches"] = branches
    result["headroom"] = headroom
    result["startup_leak"] = startup_leak(table, bias, vdd, s["ng"], vdd - s["vsg_a"], pcas) if bias.has("MS1") else 0.0
    return result


def startup_leak(table, bias, vdd, v_ng, v_pg, v_pcas):
    """Current of the start-up injectors at the operating point, where MSN holds st near ground."""
    msp, msq, msn = bias["MSP"], bias["MSQ"], bias["MSN"]

    def pull_up(v_st):
        def split(v_sp):
            return current(table, msp, vdd, vdd - v_sp) - current(table, msq, v_sp, v_sp - v_st)
        v_sp = brentq(split, v_st + 1e-6, vdd, xtol=1e-9)
        return current(table, msq, v_sp, v_sp - v_st)

    def balance(v_st):
        return pull_up(v_st) - current(table, msn, v_ng, v_st)

    v_st = brentq(balance, 1e-5, vdd - 0.05, xtol=1e-9)
    leak = current(table, bias["MS1"], v_st, v_pg)
    if bias.has("MS2"):
        leak += current(table, bias["MS2"], v_st, v_pcas)
    return leak


# SIZING
def size(corner_tables, core_corner=CORE_CORNER, vdd=1.8):
    """Sizes at core_corner from the tables, then the prediction at every corner."""
    if core_corner not in corner_tables:
        raise DesignError(f"no table for corner {core_corner}")
    table = corner_tables[core_corner]

    # pair at GM_ID_PAIR
    vsg = table.vgs_for("pfet_01v8", PFET_W, PFET_L, 0.9, gm_id=GM_ID_PAIR)
    id_w = table.lookup("pfet_01v8", PFET_W, PFET_L, vsg, vsg)["id_w"]
    core_pfet_nf = even(I_REF / (id_w * PFET_W))
    vgs = table.vgs_for("nfet_01v8", NFET_W, NFET_L, 0.6, gm_id=GM_ID_PAIR)
    id_w = table.lookup("nfet_01v8", NFET_W, NFET_L, vgs, vgs)["id_w"]
    core_nfet_nf = max(4, even(I_REF / (id_w * NFET_W)))

    # source resistor for I_REF
    def error(length):
        bias = topology(core_pfet_nf, core_nfet_nf, length)
        return solve(table, bias, vdd)["i_ref"] - I_REF

    try:
        length = brentq(error, 8.0, 150.0, xtol=GRID / 4)
    except ValueError:
        raise DesignError(f"no source resistor length between 8 and 150 um gives {I_REF * 1e6:g} uA") from None
    length = round(length / GRID) * GRID

    # replica length nearest I_REPLICA, on a log scale
    def replica_error(replica_l):
        bias = topology(core_pfet_nf, core_nfet_nf, length, replica_l)
        return abs(math.log(solve(table, bias, vdd)["branches"]["isrc_rep"] / I_REPLICA))

    replica_l = min(REPLICA_LENGTHS, key=replica_error)
    bias = topology(core_pfet_nf, core_nfet_nf, length, replica_l)

    predictions = {name: solve(table_at, bias, vdd) for name, table_at in corner_tables.items()}
    check_design(bias, predictions)
    return bias, predictions


def check_design(bias, predictions):
    problems = []
    for corner, result in predictions.items():
        for name, value in result["headroom"].items():
            if value < HEADROOM_MIN:
                problems.append(f"{name} has {value * 1e3:.0f} mV of V_DS at {corner} (least {HEADROOM_MIN * 1e3:.0f} mV)")
    if LEAK_CORNER in predictions:
        result = predictions[LEAK_CORNER]
        if result["startup_leak"] > STARTUP_LEAK_MAX * result["i_ref"]:
            problems.append(f"start-up leakage {result['startup_leak']:.3g} A at {LEAK_CORNER} is over "
                            f"{STARTUP_LEAK_MAX:.1%} of I_ref")
    if problems:
        raise DesignError("the sized generator misses its own limits: " + "; ".join(problems))


def document(bias, predictions, spec_path):
    design = {
        "cell": {"name": "bias_gen", "ports": PORTS},
        "targets": {"i_ref_a": I_REF, "k": K, "gm_id_pair": GM_ID_PAIR, "i_branch_a": I_BRANCH, "i_replica_a": I_REPLICA,
                    "startup_leak_max": STARTUP_LEAK_MAX},
        "device": [],
        "prediction": {},
    }
    for device in bias.devices:
        entry = {"name": device.name, "type": device.type, "w": device.w, "l": round(device.l, 4), "nf": device.nf,
                 "nets": device.nets, "group": device.group}
        if device.about:
            entry["about"] = device.about
        design["device"].append(entry)
    for corner, result in predictions.items():
        design["prediction"][corner] = {
            "i_ref_a": result["i_ref"], "r_s_ohm": result["r_s"], "startup_leak_a": result["startup_leak"],
            "v_ng": result["v_ng"], "v_pg": result["v_pg"], "v_ncas": result["v_ncas"], "v_pcas": result["v_pcas"],
            "branch_a": result["branches"], "headroom_v": result["headroom"],
        }
    header = (f"Generated by dumpling_bias.bias from {spec_path} and the gm/ID tables. Do not edit: run make size.\n"
              "Currents in A, voltages in V, sizes in um. Predictions are per corner of the specification.")
    return design, header


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.bias", description="size the bias generator")
    parser.add_argument("--spec", default=str(spec.SPEC_PATH))
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default=str(DESIGN_PATH))
    args = parser.parse_args(argv)
    try:
        specification = spec.load(args.spec)
        corner_tables = {corner.name: tables.load(args.tables, corner.name) for corner in specification.corners}
        bias, predictions = size(corner_tables, vdd=specification.corner(CORE_CORNER).vdd)
        design, header = document(bias, predictions, args.spec)
        write_design(args.out, design, header)
    except DesignError as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    tt = predictions[CORE_CORNER]
    print(f"bias: I_ref {tt['i_ref'] * 1e6:.2f} uA at {CORE_CORNER}, R_S {tt['r_s'] / 1e3:.2f} kOhm, wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
