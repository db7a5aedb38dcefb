import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import models, spec, tables
from .bias_check import AMMETERS, loads, parse
from .errors import DesignError
from .netlist import read_design


@dataclass(frozen=True)
class Pelgrom:
    a_vt: float  # mV um
    a_beta: float  # % um


# COEFFICIENTS
# From `python -m dumpling_bias.mismatch extract` (ngspice-45, sky130A section tt_mm at 27 C,
# seed 1, 500 samples each of w = 5 um fingers at l = 1, 2 and 8 um). They hold for one device against the
# mean of its kind, so the difference of a pair has sqrt(2) more. The kit draws a threshold shift only, and
# A_beta is the small remainder that this shift leaves in the current factor.
PELGROM = {
    "nfet_01v8": Pelgrom(a_vt=3.71, a_beta=0.075),
    "pfet_01v8": Pelgrom(a_vt=5.75, a_beta=0.129),
}


def coefficients(device):
    if device not in PELGROM:
        raise DesignError(f"no mismatch coefficients for '{device}' (known: {', '.join(PELGROM)})")
    return PELGROM[device]


def _area(w_total_um, l_um):
    for name, value in (("width", w_total_um), ("length", l_um)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DesignError(f"mismatch: gate {name} must be a positive number of um, not {value!r}")
    return w_total_um * l_um


def vt_sigma(device, w_total_um, l_um):
    """Threshold sigma of one device, in V."""
    pelgrom = coefficients(device)
    return pelgrom.a_vt * 1e-3 / math.sqrt(_area(w_total_um, l_um))


def beta_sigma(device, w_total_um, l_um):
    """Relative sigma of the current factor of one device."""
    pelgrom = coefficients(device)
    return pelgrom.a_beta * 1e-2 / math.sqrt(_area(w_total_um, l_um))


def current_sigma(device, w_total_um, l_um, gm_id):
    """Relative sigma of the drain current of one device at a fixed V_GS, at the given gm/I_D in 1/V."""
    if not isinstance(gm_id, (int, float)) or not math.isfinite(gm_id) or gm_id <= 0:
        raise DesignError(f"mismatch: gm/I_D must be a positive number, not {gm_id!r}")
    return math.hypot(gm_id * vt_sigma(device, w_total_um, l_um), beta_sigma(device, w_total_um, l_um))


# EXTRACTION
SAMPLES = 500
GEOMETRIES = ((5.0, 1.0), (5.0, 2.0), (5.0, 8.0), (1.0, 8.0))  # finger w, l in um
FITTED_WIDTH = 5.0  # um, the finger of every matched mirror
VDS = 0.9  # V, magnitude
VGS_STEP = 0.005  # V
VGS_FLOOR = 0.2  # V, under it the current is leakage
GM_ID_WEAK, GM_ID_STRONG = 20.0, 5.0  # 1/V, the two levels of the fit
EXTRACT_CORNER = "tt"


def instance(device, w, l, sample):
    return f"x{device.name}_w{tables.tag(w)}_l{tables.tag(l)}_{sample}"


def extraction_deck(samples=SAMPLES, seed=1, temp=27.0):
    """Every geometry of both devices, samples times over, with the gates on one swept source."""
    lines = ["* single-device mismatch of nfet_01v8 and pfet_01v8", *models.section(models.library(), f"{EXTRACT_CORNER}_mm"),
             f".option seed={seed}", f".temp {temp:g}"]

    # The pfet terminals follow the sweep with the sign reversed, as in the tables.
    lines += ["vgs g 0 0", f"vds d 0 {VDS:g}", "egp gp 0 g 0 -1", f"vdp dp 0 {-VDS:g}"]
    saves = ["v(g)"]
    for device in tables.DEVICES.values():
        terminals = "d g 0 0" if device.polarity == "n" else "dp gp 0 0"
        for w, l in GEOMETRIES:
            for sample in range(samples):
                name = instance(device, w, l, sample)
                lines.append(f"{name} {terminals} {device.subcircuit} w={w:g} l={l:g}")
                saves.append(f"@m.{name}.{device.model}[id]")
    lines.append(".save " + " ".join(saves))
    lines += [".control", f"dc vgs 0 {tables.V_MAX:g} {VGS_STEP:g}", "write mismatch.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Vectors of a real ngspice binary raw file by lower-case name.

    spicelib keeps a copy of the whole file for every vector it hands out, which runs out of memory
    on a few thousand vectors, so the file is read here in one piece.
    """
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise DesignError(f"{path}: raw file can't be read ({error})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DesignError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").split("\n")
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
        names = [header[start + k].split("\t")[2].lower() for k in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise DesignError(f"{path}: garbled raw header") from None
    if not any(line.startswith("Flags: real") for line in header):
        raise DesignError(f"{path}: only real raw files are read")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise DesignError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, k] for k, name in enumerate(names)}


def read_currents(path, samples=SAMPLES):
    """V_GS and the drain-current magnitudes as {(device, w, l): array of samples x points}."""
    vectors = read_raw(path)

    def trace(name):
        key = next((key for key in (name, f"i({name})") if key in vectors), None)
        if key is None:
            raise DesignError(f"{path}: vector {name} is missing")
        if not np.all(np.isfinite(vectors[key])):
            raise DesignError(f"{path}: vector {name} is not finite everywhere")
        return vectors[key]

    vgs = trace("v(g)")
    currents = {}
    for device in tables.DEVICES.values():
        for w, l in GEOMETRIES:
            rows = [np.abs(trace(f"@m.{instance(device, w, l, sample)}.{device.model}[id]")) for sample in range(samples)]
            currents[(device.name, w, l)] = np.array(rows)
    return vgs, currents


def level_offsets(vgs, currents, gm_id):
    """V_GS of every sample at the mean current where the mean curve has the given gm/I_D, less its mean."""
    keep = vgs >= VGS_FLOOR
    vgs, currents = vgs[keep], currents[:, keep]
    if np.any(currents <= 0) or np.any(np.diff(currents, axis=1) <= 0):
        raise DesignError("a mismatch sample does not rise steadily with V_GS, so no offset can be read from it")
    logs = np.log(currents)
    mean = logs.mean(axis=0)
    slope = np.gradient(mean, vgs)
    peak = int(np.argmax(slope))
    after = np.nonzero(slope[peak:] <= gm_id)[0]
    if slope[peak] < gm_id or after.size == 0:
        raise DesignError(f"the mean curve never reaches gm/I_D = {gm_id:g} on the strong-inversion side")
    k = peak + int(after[0])
    fraction = (slope[k - 1] - gm_id) / (slope[k - 1] - slope[k])
    target = mean[k - 1] + fraction * (mean[k] - mean[k - 1])
    found = np.array([np.interp(target, row, vgs) for row in logs])
    return found - found.mean(), float(slope[k - 1] + fraction * (slope[k] - slope[k - 1]))


def separate(weak, strong, gm_weak, gm_strong):
    """Threshold sigma (V) and current-factor sigma (relative) from the paired offsets at two levels.

    A threshold shift moves V_GS alike at both levels, and a current-factor error by -(dbeta/beta) / (gm/I_D),
    so the difference of the pair carries the current factor alone.
    """
    lever = 1 / gm_strong - 1 / gm_weak
    if lever <= 0:
        raise DesignError("the strong level must have the lower gm/I_D")
    beta = float(np.std(strong - weak, ddof=1)) / lever
    vt_squared = float(np.var(weak, ddof=1)) - (beta / gm_weak) ** 2
    return math.sqrt(max(vt_squared, 0.0)), beta


def fit(points):
    """Coefficient through the origin of sigma against 1/sqrt(W L), from [(area, sigma)]."""
    if not points:
        raise DesignError("no geometry to fit")
    x = np.array([1 / math.sqrt(area) for area, _ in points])
    y = np.array([sigma for _, sigma in points])
    return float(np.dot(x, y) / np.dot(x, x))


def extract(folder="build/mismatch/extract", samples=SAMPLES, seed=1):
    """Runs the single-device deck and returns per-geometry figures and the fitted coefficients."""
    tables.run(extraction_deck(samples, seed), folder, "mismatch")
    vgs, currents = read_currents(Path(folder) / "mismatch.raw", samples)
    rows, fitted = [], {}
    for device in tables.DEVICES:
        vt_points, beta_points = [], []
        for w, l in GEOMETRIES:
            weak, gm_weak = level_offsets(vgs, currents[(device, w, l)], GM_ID_WEAK)
            strong, gm_strong = level_offsets(vgs, currents[(device, w, l)], GM_ID_STRONG)
            vt, beta = separate(weak, strong, gm_weak, gm_strong)
            area = w * l
            rows.append(dict(device=device, w=w, l=l, vt_mv=vt * 1e3, beta_pct=beta * 100,
                             a_vt=vt * 1e3 * math.sqrt(area), a_beta=beta * 100 * math.sqrt(area)))
            if w == FITTED_WIDTH:
                vt_points.append((area, vt * 1e3))
                beta_points.append((area, beta * 100))
        fitted[device] = Pelgrom(a_vt=fit(vt_points), a_beta=fit(beta_points))
    return rows, fitted, tables.version()


# MONTE CARLO OF THE GENERATOR
MONTE_CARLO_SAMPLES = 60
MONTE_CARLO_CHUNK = 10
REFERENCE_DEVICE = "MNB"  # carries I_ref exactly, in fewer fingers than MPB


def split_bench(text):
    """Sources from a node to ground, and every other line of a bench body."""
    supply, rest = [], []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0].lower() == "v" and len(words) > 2 and words[2] == "0":
            supply.append(line)
        else:
            rest.append(line)
    if not supply or not any(line.split()[0].lower() == "xdut" for line in rest if line.split()):
        raise DesignError("the bench has no supply to ground or no Xdut to copy")
    return supply, rest


def nominal_nodes(corner, netlist, bench, folder):
    """Node voltages of the bench at its nominal operating point, by name inside the bench."""
    deck = "\n".join([f"* bias_gen nominal point at {corner.name}", models.header(corner).rstrip(),
                      f'.include "{Path(netlist).resolve()}"', loads(bench), ".control", "op", "print all", ".endc", ".end"])
    text = tables.run(deck + "\n", folder, "nominal")
    nodes = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0] and words[0].lower() not in ("vdd", "vss"):
            try:
                nodes[words[0].lower()] = float(words[2])
            except ValueError:
                continue
    if not any(name.startswith("xdut.") for name in nodes):
        raise DesignError(f"the nominal operating point in {folder} printed no node of Xdut")
    return nodes


def monte_carlo_deck(design, corner, ammeters, netlist, bench, samples=MONTE_CARLO_SAMPLES, seed=1, nodes=None):
    """The bench, samples times over in one deck, so that one operating point gives every sample.

    Newton alone does not find the point of so many copies, and gmin stepping takes minutes and gigabytes,
    so each copy starts from the nominal node voltages when they are given.
    """
    reference = next((device for device in design["device"] if device["name"] == REFERENCE_DEVICE), None)
    if reference is None:
        raise DesignError(f"design has no device {REFERENCE_DEVICE}")
    supply, body = split_bench(loads(bench))
    lines = [f"* bias_gen mismatch, {samples} samples at {corner.name}", *models.section(models.library(), f"{corner.process}_mm"),
             f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
             f'.include "{Path(netlist).resolve()}"', ".subckt sample vdd vss", *body, ".ends sample", *supply]
    lines += [f"xs{k} vdd vss sample" for k in range(samples)]
    for name, value in (nodes or {}).items():
        lines += [f".nodeset v(xs{k}.{name})={value:.6g}" for k in range(samples)]
    lines += [".control", "op"]
    names = []
    for k in range(samples):
        probe = f"@m.xs{k}.xdut.x{REFERENCE_DEVICE.lower()}_{{}}.msky130_fd_pr__{reference['type']}[id]"
        lines.append(f"let i_ref_{k} = " + " + ".join(f"abs({probe.format(j)})" for j in range(reference["nf"])))
        lines += [f"let {port}_{k} = abs(i(v.xs{k}.{ammeter}))" for port, ammeter in ammeters.items()]
        names += [f"i_ref_{k}"] + [f"{port}_{k}" for port in ammeters]
    lines += [f"print {' '.join(names[start:start + 40])}" for start in range(0, len(names), 40)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def sample_sigmas(values, ports, samples):
    """Relative sigma of I_ref, of each branch against I_ref, and of the matched mirrors from their pairs."""
    if samples < 3:
        raise DesignError("a sigma needs at least 3 samples")

    def series(name):
        missing = [k for k in range(samples) if f"{name}_{k}" not in values]
        if missing:
            raise DesignError(f"no {name} for sample {missing[0]}")
        return np.array([values[f"{name}_{k}"] for k in range(samples)])

    i_ref = series("i_ref")
    branch = {port: series(port) for port in ports}
    if np.any(i_ref <= 0) or any(np.any(value <= 0) for value in branch.values()):
        raise DesignError("a sample has no current, so its generator did not start")
    ratio = {port: current / i_ref for port, current in branch.items()}
    result = {"i_ref_sigma": float(np.std(i_ref, ddof=1) / i_ref.mean()),
              "branch_sigma": {port: float(np.std(np.log(value), ddof=1)) for port, value in ratio.items()}}

    # Within a pair of sinks the master diode drops out, so the variance of their log ratio is the sum of
    # their own two. Three sinks give each one its own, and a pair of equal ones splits it in half.
    def pair(first, second):
        return float(np.var(np.log(branch[first] / branch[second]), ddof=1))

    mirror = {}
    a1, a2, a3 = "isnk_a1", "isnk_a2", "isnk_a3"
    if all(port in branch for port in (a1, a2, a3)):
        v12, v13, v23 = pair(a1, a2), pair(a1, a3), pair(a2, a3)
        for port, variance in ((a1, v12 + v13 - v23), (a2, v12 + v23 - v13), (a3, v13 + v23 - v12)):
            mirror[port] = math.sqrt(max(variance, 0.0) / 2)
    if "isnk_load" in branch and "isnk_v0" in branch:
        mirror["isnk_load"] = mirror["isnk_v0"] = math.sqrt(pair("isnk_load", "isnk_v0") / 2)
    result["mirror_sigma"] = mirror
    return result


def monte_carlo(design_path="design/bias_gen.toml", netlist="cells/bias_gen.spice", bench="benches/bias_supply.sp",
                folder="build/mismatch/monte_carlo", samples=MONTE_CARLO_SAMPLES, seed=1, spec_path=spec.SPEC_PATH):
    """Sigmas of the sized generator over fixed-seed samples, in decks of MONTE_CARLO_CHUNK samples.

    ngspice holds about 170 MB for every sample of the generator, so one deck of 60 would take 10 GB.
    The decks take consecutive seeds and run two at a time.
    """
    design = read_design(design_path)
    corner = spec.load(spec_path).corner(design.get("mismatch", {}).get("corner", EXTRACT_CORNER))
    nodes = nominal_nodes(corner, netlist, bench, Path(folder) / "nominal")
    sizes = [min(MONTE_CARLO_CHUNK, samples - start) for start in range(0, samples, MONTE_CARLO_CHUNK)]

    def one(number):
        deck, names = monte_carlo_deck(design, corner, AMMETERS, netlist, bench, sizes[number], seed + number, nodes)
        text = tables.run(deck, Path(folder) / f"seed{seed + number}", "monte_carlo")
        return parse(text, names)

    with ThreadPoolExecutor(max_workers=2) as pool:
        parts = list(pool.map(one, range(len(sizes))))
    values, offset = {}, 0
    for size, part in zip(sizes, parts):
        for name, value in part.items():
            stem, k = name.rsplit("_", 1)
            values[f"{stem}_{int(k) + offset}"] = value
        offset += size
    return design, sample_sigmas(values, list(AMMETERS), samples)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.mismatch", description="mismatch studies at tt")
    commands = parser.add_subparsers(dest="command", required=True)
    run_extract = commands.add_parser("extract", help="Pelgrom coefficients from single devices")
    run_extract.add_argument("--samples", type=int, default=SAMPLES)
    run_extract.add_argument("--seed", type=int, default=1)
    run_extract.add_argument("--out", default="build/mismatch/extract")
    run_monte_carlo = commands.add_parser("montecarlo", help="the sized generator against its predicted sigmas")
    run_monte_carlo.add_argument("--samples", type=int, default=MONTE_CARLO_SAMPLES)
    run_monte_carlo.add_argument("--seed", type=int, default=1)
    run_monte_carlo.add_argument("--out", default="build/mismatch/monte_carlo")
    args = parser.parse_args(argv)

    try:
        spec.ngspice()
        if args.command == "montecarlo":
            design, found = monte_carlo(folder=args.out, samples=args.samples, seed=args.seed)
            predicted = design["mismatch"]
        else:
            rows, fitted, version = extract(args.out, args.samples, args.seed)
    except (DesignError, KeyError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    if args.command == "montecarlo":
        print(f"{'':10} {'branch sigma':>22} {'mirror sigma':>22}")
        print(f"{'':10} {'predicted':>11}{'simulated':>11} {'predicted':>11}{'simulated':>11}")
        for port, value in predicted["branch_sigma"].items():
            simulated = found["mirror_sigma"].get(port)
            mirror = f"{100 * simulated:10.3f}%" if simulated is not None else f"{'':>11}"
            print(f"{port:10} {100 * value:10.3f}%{100 * found['branch_sigma'][port]:10.3f}% "
                  f"{100 * predicted['mirror_sigma'][port]:10.3f}%{mirror}")
        print(f"{'i_ref':10} {100 * predicted['i_ref_sigma']:10.3f}%{100 * found['i_ref_sigma']:10.3f}%")
        last = args.seed + (args.samples - 1) // MONTE_CARLO_CHUNK
        print(f"{args.samples} samples, seeds {args.seed} to {last}; branches against I_ref")
        return 0
    print(f"{'device':10} {'w':>4} {'l':>4} {'sigma VT':>10} {'A_VT':>10} {'sigma beta':>11} {'A_beta':>9}")
    for row in rows:
        print(f"{row['device']:10} {row['w']:4g} {row['l']:4g} {row['vt_mv']:7.3f} mV {row['a_vt']:6.3f} mVum "
              f"{row['beta_pct']:9.4f} % {row['a_beta']:6.3f} %um")
    for device, pelgrom in fitted.items():
        print(f"{device}: A_VT {pelgrom.a_vt:.3f} mV um, A_beta {pelgrom.a_beta:.3f} % um "
              f"(w = {FITTED_WIDTH:g} um fingers, {args.samples} samples, seed {args.seed}, {version})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
