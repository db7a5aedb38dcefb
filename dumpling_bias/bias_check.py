import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import models, spec, tables
from .errors import DesignError
from .netlist import read_design

TOLERANCE = 0.10  # of the prediction
BENCH = Path("benches/bias_supply.sp")
NETLIST = Path("cells/bias_gen.spice")
DESIGN = Path("design/bias_gen.toml")
AMMETERS = {"isrc_fold": "vfold", "isrc_rep": "vrep", "isnk_load": "vload", "isnk_v0": "vv0",
            "isnk_a1": "va1", "isnk_a2": "va2", "isnk_a3": "va3"}
REFERENCE_DEVICE = "MPB"  # carries I_ref through the source resistor

_PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.I)


# DECK
def loads(bench=BENCH):
    """The bench's supply and loads, without its analysis and its copy of the cell."""
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise DesignError(f"{bench}: can't be read ({error})") from None
    if ".control" not in text or "Xdut" not in text:
        raise DesignError(f"{bench}: no Xdut instance or .control section to build on")
    body = text.split(".control")[0].split("\n")[1:]
    return "\n".join(line for line in body if not line.lower().startswith(".include"))


def deck(corner, design, netlist=NETLIST, bench=BENCH):
    reference = next((device for device in design["device"] if device["name"] == REFERENCE_DEVICE), None)
    if reference is None:
        raise DesignError(f"design has no device {REFERENCE_DEVICE}")
    kind = "pfet_01v8" if reference["type"] == "pfet_01v8" else "nfet_01v8"
    probes = " + ".join(f"abs(@m.xdut.x{REFERENCE_DEVICE.lower()}_{k}.msky130_fd_pr__{kind}[id])"
                        for k in range(reference["nf"]))
    lines = [f"bias_gen operating point at {corner.name}", models.header(corner), f'.include "{Path(netlist).resolve()}"',
             loads(bench), ".control", "op", f"let i_ref = {probes}"]
    lines += [f"let {port} = abs(i({ammeter}))" for port, ammeter in AMMETERS.items()]
    lines += ["print i_ref " + " ".join(AMMETERS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, names):
    values = {}
    for line in text.split("\n"):
        match = _PRINTED.match(line)
        if match and match[1].lower() in names:
            values[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise DesignError(f"ngspice printed no value for {', '.join(missing)}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise DesignError(f"ngspice printed a non-finite value for {', '.join(bad)}")
    return values


def simulate(corner, design, folder, netlist=NETLIST, bench=BENCH):
    text = tables.run(deck(corner, design, netlist, bench), Path(folder) / corner.name, "bias_op")
    return parse(text, ["i_ref", *AMMETERS])


# COMPARISON
def predicted(design, corner_name):
    try:
        prediction = design["prediction"][corner_name]
        values = {"i_ref": float(prediction["i_ref_a"])}
        values.update({port: float(prediction["branch_a"][port]) for port in AMMETERS})
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"design file has no complete prediction for {corner_name} ({error})") from None
    return values


def compare(prediction, simulation, tolerance=TOLERANCE):
    """Relative error of every current, the worst one, and whether all lie within the tolerance."""
    errors = {}
    for name, expected in prediction.items():
        if name not in simulation:
            raise DesignError(f"no simulated value for {name}")
        if not expected > 0:
            raise DesignError(f"prediction of {name} is not a positive current ({expected})")
        errors[name] = (simulation[name] - expected) / expected
    worst = max(errors, key=lambda name: abs(errors[name]))
    return errors, worst, all(abs(error) <= tolerance for error in errors.values())


def worst_corner(results):
    """The corner whose worst current lies furthest from its prediction."""
    if not results:
        raise DesignError("no corner was checked")
    return max(results, key=lambda corner: abs(results[corner]["errors"][results[corner]["worst"]]))


def check(specification, design_path=DESIGN, netlist=NETLIST, bench=BENCH, folder="build/checks/bias", jobs=None):
    design = read_design(design_path)
    if not Path(netlist).is_file():
        raise DesignError(f"{netlist}: netlist not found (run make netlists)")

    def one(corner):
        prediction = predicted(design, corner.name)
        simulation = simulate(corner, design, folder, netlist, bench)
        errors, worst, passed = compare(prediction, simulation)
        return corner.name, dict(prediction=prediction, simulation=simulation, errors=errors, worst=worst, passed=passed)

    with ThreadPoolExecutor(max_workers=tables.jobs_from(jobs)) as pool:
        results = dict(pool.map(one, specification.corners))
    return results


def report(results):
    names = list(next(iter(results.values()))["prediction"])
    lines = ["corner    " + " ".join(f"{name:>10}" for name in names) + "   worst"]
    for corner, result in results.items():
        cells = " ".join(f"{100 * result['errors'][name]:+9.2f}%" for name in names)
        mark = "" if result["passed"] else "   MISS"
        lines.append(f"{corner:<9} {cells}   {result['worst']}{mark}")
    worst = worst_corner(results)
    lines.append(f"worst: {results[worst]['worst']} at {worst}, "
                 f"{100 * results[worst]['errors'][results[worst]['worst']]:+.2f}% (limit +-{100 * TOLERANCE:.0f}%)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.bias_check",
                                     description="bias generator currents against the sizing prediction")
    parser.add_argument("--spec", default=str(spec.SPEC_PATH))
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default="build/checks/bias")
    args = parser.parse_args(argv)
    try:
        results = check(spec.load(args.spec), args.design, args.netlist, folder=args.out)
    except DesignError as error:
        print(f"bias_check: {error}", file=sys.stderr)
        return 1
    text = report(results)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "report.txt").write_text(text + "\n")
    print(text)
    missed = [corner for corner, result in results.items() if not result["passed"]]
    if missed:
        print(f"bias_check: FAIL at {', '.join(missed)}")
        return 1
    print(f"bias_check: PASS at {len(results)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
