import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import models, spec, tables
from .errors import DesignError
from .netlist import MOS_TYPES, read_design

TOLERANCE = 0.15  # of the ngspice value
LEVEL_LIMIT = 0.020  # V, A1 virtual ground against the CSA input
LEVEL = "a1_level"
DESIGN = Path("design/pad_channel.toml")
NETLIST = Path("cells/pad_channel.spice")
BIAS_NETLIST = Path("cells/bias_gen.spice")
BENCHES = {"noise": Path("benches/noise.sp")}
DEVICES = ("M1", "M2", "A1_MIN", "A2_MIN", "A3_MIN")  # M1 and M2 of the CSA, input pfets of the three amplifiers
QUANTITIES = {"gm": "gm_s", "id": "id_a"}
TRIM_CODES = 8
GAIN_CODES = 4
C_DET = "12p"
C_OUT = "1p"
PULSE_FIGURES = ("peaking_ns", "gain_mv_fc", "trim", "gtrim")

_PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.I)


def item(device, quantity):
    return f"{device.lower()}_{quantity}"


def limit(name):
    return LEVEL_LIMIT if name == LEVEL else TOLERANCE


def share(errors, name):
    """An error as a fraction of its own limit, so that currents, times and levels rank together."""
    return abs(errors[name]) / limit(name)


# PREDICTION
def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where} is not a number ({value!r})")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{where} is not a positive finite number ({value!r})")
    return float(value)


def code(value, count, where):
    """A trim code as an integer from 0 to count - 1, from the design file or from an ngspice print."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where} is not a code ({value!r})")
    if value != round(value) or not 0 <= value < count:
        raise DesignError(f"{where} is not a code from 0 to {count - 1} ({value!r})")
    return int(round(value))


def predicted(design, corner_name):
    """The figures that the sizing predicts at one corner, every one present and usable."""
    where = f"prediction.{corner_name}"
    try:
        prediction = design["prediction"][corner_name]
        values = {"trim": code(prediction["trim"], TRIM_CODES, f"{where}.trim"),
                  "gtrim": code(prediction["gtrim"], GAIN_CODES, f"{where}.gtrim")}
        for device in DEVICES:
            for quantity, key in QUANTITIES.items():
                values[item(device, quantity)] = _positive(prediction["device"][device][key],
                                                           f"{where}.device.{device}.{key}")
        for key in ("peaking_ns_by_code", "enc_e_by_code"):
            series = prediction[key]
            if not isinstance(series, list) or len(series) != TRIM_CODES:
                raise DesignError(f"{where}.{key} must list {TRIM_CODES} values, one per trim code")
            values[key] = [_positive(value, f"{where}.{key}[{index}]") for index, value in enumerate(series)]
    except KeyError as error:
        raise DesignError(f"design file has no complete prediction for {corner_name} (no {error})") from None
    except TypeError as error:
        raise DesignError(f"design file has a garbled prediction for {corner_name} ({error})") from None
    return values


def fingers(design):
    """Type and instance names of every predicted device, as the netlist types them out."""
    merged = design.get("cell", {}).get("merged_fingers", False)
    found = {}
    for device in design.get("device", []):
        name = device.get("name")
        if name in DEVICES:
            if device["type"] not in MOS_TYPES:
                raise DesignError(f"device {name} is a {device['type']}, not a transistor")
            if isinstance(device["nf"], bool) or not isinstance(device["nf"], int) or device["nf"] < 1:
                raise DesignError(f"device {name} has no usable finger count ({device['nf']!r})")
            instances = [f"x{name.lower()}"] if merged else [f"x{name.lower()}_{k}" for k in range(device["nf"])]
            found[name] = (device["type"], instances)
    missing = [name for name in DEVICES if name not in found]
    if missing:
        raise DesignError(f"design file has no device {', '.join(missing)}")
    return found


# DECKS
def includes(netlists):
    lines = []
    for path in netlists:
        if not Path(path).is_file():
            raise DesignError(f"{path}: netlist not found (run make netlists)")
        lines.append(f'.include "{Path(path).resolve()}"')
    return lines


def operating_deck(corner, design, prediction, netlists=(BIAS_NETLIST, NETLIST)):
    bits = {f"trim{bit}": (prediction["trim"] >> bit) & 1 for bit in range(3)}
    bits.update({f"gtrim{bit}": (prediction["gtrim"] >> bit) & 1 for bit in range(2)})
    lines = [f"pad_channel operating point at {corner.name}", models.header(corner).rstrip(), *includes(netlists), "",
             "Vdd vdd 0 dc {vdd}", "Vss vss 0 0"]
    lines += [f"V{pin} {pin} 0 dc {'{vdd}' if value else 0}" for pin, value in sorted(bits.items())]
    lines += ["Xdut in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss pad_channel", f"Cdet in 0 {C_DET}", f"Cout out 0 {C_OUT}",
              "", ".control", "op"]

    # sums over fingers
    names = []
    for device, (kind, instances) in fingers(design).items():
        for quantity in QUANTITIES:
            name = item(device, quantity)
            lines.append(f"let {name} = 0")
            lines += [f"let {name} = {name} + abs(@m.xdut.{instance}.msky130_fd_pr__{kind}[{quantity}])"
                      for instance in instances]
            names.append(name)
    lines += ["let v_in = v(in)", "let v_vg1 = v(xdut.vg1)", "print " + " ".join(names + ["v_in", "v_vg1"]),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_items():
    return [item(device, quantity) for device in DEVICES for quantity in QUANTITIES]


def operating_names():
    return device_items() + ["v_in", "v_vg1"]


def bench_deck(corner, bench, netlists=(BIAS_NETLIST, NETLIST)):
    """A bench with the models, temperature and supply of a corner where sign-off would add its own."""
    try:
        text = Path(bench).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{bench}: can't be read ({error})") from None
    if ".control" not in text.lower():
        raise DesignError(f"{bench}: no .control section that prints its figures")
    body = [line for line in text.split("\n")[1:] if not line.strip().lower().startswith(".inc")]
    lines = [f"{Path(bench).stem} bench at {corner.name}", models.header(corner).rstrip(), *includes(netlists), *body]
    return "\n".join(lines) + "\n"


# PARSE
def parse(text, names, optional=()):
    """Printed scalars by name. A name printed more than once takes its last value."""
    values = {}
    for line in text.split("\n"):
        match = _PRINTED.match(line)
        if match and (match[1].lower() in names or match[1].lower() in optional):
            values[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise DesignError(f"ngspice printed no value for {', '.join(missing)}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise DesignError(f"ngspice printed a non-finite value for {', '.join(bad)}")
    return values


def simulate(corner, design, prediction, folder, netlists=(BIAS_NETLIST, NETLIST), benches=None):
    benches = BENCHES if benches is None else benches
    folder = Path(folder) / corner.name
    text = tables.run(operating_deck(corner, design, prediction, netlists), folder / "op", "op")
    values = parse(text, operating_names())

    # The noise bench runs the same trim search as the pulse bench and prints the pulse figures of its last
    # transient too, so one run serves both and halves the time of the check.
    text = tables.run(bench_deck(corner, benches["noise"], netlists), folder / "noise", "noise")
    values.update(parse(text, PULSE_FIGURES + ("enc_e",)))
    return values


# COMPARISON
def _simulated(simulation, name):
    if name not in simulation:
        raise DesignError(f"no simulated value for {name}")
    value = simulation[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"simulated {name} is not a finite number ({value!r})")
    return float(value)


def compare(prediction, simulation, tolerance=TOLERANCE, level_limit=LEVEL_LIMIT):
    """Model error of every figure against ngspice, the worst one, and whether all lie within their limits.

    The error of a figure is (predicted - ngspice) / ngspice. The A1 level is v(vg1) - v(in) in volts.
    """
    trim = code(_simulated(simulation, "trim"), TRIM_CODES, "simulated trim")
    try:
        expected = {name: prediction[name] for name in device_items()}
        expected["peaking_ns"] = prediction["peaking_ns_by_code"][trim]
        expected["enc_e"] = prediction["enc_e_by_code"][trim]
    except (KeyError, IndexError, TypeError) as error:
        raise DesignError(f"prediction has no value for {error}") from None

    errors = {}
    for name, value in expected.items():
        value = _positive(value, f"prediction of {name}")
        measured = _simulated(simulation, name)
        if measured <= 0:
            raise DesignError(f"simulated {name} is not positive ({measured})")
        errors[name] = (value - measured) / measured
    errors[LEVEL] = _simulated(simulation, "v_vg1") - _simulated(simulation, "v_in")

    bounds = {name: (level_limit if name == LEVEL else tolerance) for name in errors}
    worst = max(errors, key=lambda name: abs(errors[name]) / bounds[name])
    return errors, worst, all(abs(errors[name]) <= bounds[name] for name in errors)


def worst_corner(results):
    """The corner whose worst figure uses the largest part of its limit."""
    if not results:
        raise DesignError("no corner was checked")
    return max(results, key=lambda corner: share(results[corner]["errors"], results[corner]["worst"]))


def check(specification, design_path=DESIGN, netlist=NETLIST, bias_netlist=BIAS_NETLIST, benches=None,
          folder="build/checks/channel", jobs=None, corners=None, simulator=None):
    """Results by corner. simulator(corner, design, prediction, folder, netlists, benches) stands in for ngspice in tests."""
    run = simulator or simulate
    benches = BENCHES if benches is None else benches
    design = read_design(design_path)
    fingers(design)
    for path in (netlist, bias_netlist):
        if not Path(path).is_file():
            raise DesignError(f"{path}: netlist not found (run make netlists)")
    for path in benches.values():
        if not Path(path).is_file():
            raise DesignError(f"{path}: bench not found")
    chosen = specification.corners if not corners else [specification.corner(name) for name in dict.fromkeys(corners)]
    predictions = {corner.name: predicted(design, corner.name) for corner in chosen}

    def one(corner):
        prediction = predictions[corner.name]
        simulation = run(corner, design, prediction, folder, (bias_netlist, netlist), benches)
        errors, worst, passed = compare(prediction, simulation)
        return corner.name, dict(prediction=prediction, simulation=simulation, errors=errors, worst=worst, passed=passed)

    with ThreadPoolExecutor(max_workers=tables.jobs_from(jobs)) as pool:
        return dict(pool.map(one, chosen))


# REPORT
def shown(name, error):
    return f"{1000 * error:+.1f} mV" if name == LEVEL else f"{100 * error:+.1f} %"


def _figure(values, name, form):
    value = values.get(name)
    return "-" if value is None else format(value, form)


def report(results):
    names = list(next(iter(results.values()))["errors"])
    width = max(9, *(len(name) for name in names)) + 1
    lines = [f"model error (predicted - ngspice) / ngspice, limit +-{100 * TOLERANCE:.0f} %",
             f"{LEVEL} v(vg1) - v(in), limit +-{1000 * LEVEL_LIMIT:.0f} mV",
             "trim and gtrim as the bench chose / as predicted", "",
             "corner     trim  gtrim" + "".join(f"{name:>{width}}" for name in names) + "   worst"]
    for corner, result in results.items():
        simulation, prediction = result["simulation"], result["prediction"]
        codes = (f"{_figure(simulation, 'trim', '.0f')}/{prediction['trim']}".rjust(6)
                 + f"{_figure(simulation, 'gtrim', '.0f')}/{prediction['gtrim']}".rjust(7))
        cells = "".join(shown(name, result["errors"][name]).rjust(width) for name in names)
        mark = "" if result["passed"] else "   MISS"
        lines.append(f"{corner:<9}{codes}{cells}   {result['worst']}{mark}")

    # NGSPICE FIGURES
    lines += ["", "corner    peaking_ns gain_mv_fc      enc_e   v_in (V)  v_vg1 (V)"]
    for corner, result in results.items():
        values = result["simulation"]
        cells = [_figure(values, "peaking_ns", ".1f"), _figure(values, "gain_mv_fc", ".2f"), _figure(values, "enc_e", ".0f"),
                 _figure(values, "v_in", ".4f"), _figure(values, "v_vg1", ".4f")]
        lines.append(f"{corner:<9}" + "".join(cell.rjust(11) for cell in cells))

    worst = worst_corner(results)
    name = results[worst]["worst"]
    lines += ["", f"worst: {name} at {worst}, {shown(name, results[worst]['errors'][name])} "
                  f"({100 * share(results[worst]['errors'], name):.0f} % of its limit)"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.channel_check",
                                     description="pad channel gm, I_D, peaking time, ENC and A1 level against the sizing prediction")
    parser.add_argument("--spec", default=str(spec.SPEC_PATH))
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default="build/checks/channel")
    parser.add_argument("--corner", action="append", metavar="NAME", help="check this corner only (repeatable)")
    args = parser.parse_args(argv)

    # A report left from an earlier run must not stand for this one.
    out = Path(args.out)
    (out / "report.txt").unlink(missing_ok=True)
    try:
        specification = spec.load(args.spec)
        results = check(specification, args.design, args.netlist, folder=out, corners=args.corner)
        text = report(results)
    except DesignError as error:
        print(f"channel_check: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text(text + "\n")
    print(text)
    missed = [corner for corner, result in results.items() if not result["passed"]]
    if missed:
        print(f"channel_check: FAIL at {', '.join(missed)}")
        return 1
    if len(results) < len(specification.corners):
        print(f"channel_check: PASS at {len(results)} of {len(specification.corners)} corners ({', '.join(results)})")
    else:
        print(f"channel_check: PASS at {len(results)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
