import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from . import models, spec, tables
from .channel_check import C_DET, C_OUT, GAIN_CODES, TRIM_CODES, code, includes
from .errors import DesignError
from .netlist import read_design

DESIGN = Path("design/pad_channel.toml")
NETLISTS = (Path("cells/bias_gen.spice"), Path("cells/pad_channel.spice"))
SAMPLES = 40
FIRST_SEED = 1
JOBS = 2  # ngspice runs at a time, about 210 MB each
LEAST_SAMPLES = 3
CONFIDENCE = 0.90  # two-sided, of the band around a sampled sigma

# The CSA input is set by a loop of very high gain, and at the default reltol of 1e-3 the point found from the
# nominal node voltages sits 0.3 mV from the one that gmin stepping finds. At 1e-6 both agree to 1 uV.
RELTOL = 1e-6

PINS = ("trim2", "trim1", "trim0", "gtrim1", "gtrim0")
FIGURES = {  # printed name, ngspice expression
    "baseline": "v(out)",
    "a1_level": "v(xdut.vg1) - v(in)",
    "level_vr1": "v(xdut.vr1_f)",
    "level_vr2": "v(xdut.vr2_f)",
    "level_vr3": "v(xdut.vr3_f)",
}
TOP_NODES = ("in", "out")  # the nodes outside Xdut that no source drives

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PRINTED = re.compile(rf"^\s*(\S+)\s*=\s*({_NUMBER})\s*$")
_SWITCH = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*0\s*$", re.I)


# PREDICTION
def predicted(design, corner_name):
    """Trim codes, baseline sigma and its source lines that the sizing gives for one corner."""
    where = f"prediction.{corner_name}"
    try:
        prediction = design["prediction"][corner_name]
        trim = code(prediction["trim"], TRIM_CODES, f"{where}.trim")
        gtrim = code(prediction["gtrim"], GAIN_CODES, f"{where}.gtrim")
        sigma = prediction["baseline_sigma_mv"]
        sources = dict(prediction["baseline_source_mv"])
    except KeyError as error:
        raise DesignError(f"design file has no complete prediction for {corner_name} (no {error})") from None
    except (TypeError, ValueError) as error:
        raise DesignError(f"design file has a garbled prediction for {corner_name} ({error})") from None
    for name, value in [("baseline_sigma_mv", sigma), *((f"baseline_source_mv.{key}", item) for key, item in sources.items())]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise DesignError(f"{where}.{name} is not a sigma in mV ({value!r})")
    return {"trim": trim, "gtrim": gtrim, "sigma_mv": float(sigma), "sources_mv": sources}


def pin_levels(trim, gtrim):
    """1 or 0 for each trim pin, a 1 being tied to vdd."""
    levels = {f"trim{bit}": (trim >> bit) & 1 for bit in range(3)}
    levels.update({f"gtrim{bit}": (gtrim >> bit) & 1 for bit in range(2)})
    return {pin: levels[pin] for pin in PINS}


# DECKS
def switch_mismatch(cards):
    """Model cards with the kit's mismatch switched on, as in its *_mm sections."""
    found = [k for k, line in enumerate(cards) if _SWITCH.match(line.strip())]
    if len(found) != 1:
        raise DesignError(f"the model cards set MC_MM_SWITCH=0 {len(found)} times, not once, so mismatch can't be switched on")
    cards = list(cards)
    cards[found[0]] = ".param MC_MM_SWITCH=1"
    return cards


def deck(corner, pins, seed=None, nodes=None, cards=None):
    """The channel at rest, nominal without a seed, else with the kit's mismatch drawn from that seed.

    The nominal deck also prints every node, to start the samples from.
    """
    cards = models.cards(corner) if cards is None else cards
    title = f"mismatch seed {seed}" if seed is not None else "nominal"
    lines = [f"* pad_channel baseline at {corner.name}, {title}",
             *(switch_mismatch(cards) if seed is not None else cards),
             f".option seed={seed if seed is not None else FIRST_SEED}", f".option reltol={RELTOL:g}",
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", *includes(NETLISTS), ""]

    # SUPPLY AND TRIM PINS
    lines += ["Vdd vdd 0 dc {vdd}", "Vss vss 0 0"]
    lines += [f"V{pin} {pin} 0 dc {'{vdd}' if level else 0}" for pin, level in pins.items()]

    # DUT AND LOADS
    lines += ["Xdut in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss pad_channel", f"Cdet in 0 {C_DET}", f"Cout out 0 {C_OUT}"]

    # Newton alone does not find the point of a sample, and gmin stepping takes four times as long.
    lines += [f".nodeset v({name})={value:.10g}" for name, value in (nodes or {}).items()]

    lines += ["", ".control", "op"]
    if seed is None:
        lines.append("print all")
    lines += [f"let {name} = {expression}" for name, expression in FIGURES.items()]
    lines += ["print " + " ".join(FIGURES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# PARSE
def figures(text):
    """The FIGURES of one run, in V. A missing, unreadable or doubly printed figure fails, as does a point that
    ngspice did not converge to."""
    # ngspice falls back to a 10 us transient when Newton, gmin and source stepping all fail, and prints what it
    # reached as the point. The MF loop and the bias filters settle far slower, so that is no operating point.
    if re.search(r"^\s*Note: Transient op started", text, re.M | re.I):
        raise DesignError("ngspice found no operating point and printed the end of its transient fallback instead")

    values = {}
    for line in text.split("\n"):
        words = line.split("=")
        name = words[0].strip().lower()
        if len(words) < 2 or name not in FIGURES:
            continue
        match = _PRINTED.match(line)
        if match is None:
            raise DesignError(f"ngspice printed '{line.strip()[:80]}', which is no number")
        value = float(match[2])
        if not math.isfinite(value):
            raise DesignError(f"ngspice printed a non-finite {name}")
        if name in values and values[name] != value:
            raise DesignError(f"ngspice printed {name} twice, as {values[name]:g} and {value:g}")
        values[name] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise DesignError(f"ngspice printed no value for {', '.join(missing)}")
    return values


def nodes(text):
    """Node voltages of the nominal point by name, those of Xdut and the undriven top nodes."""
    found = {}
    for line in text.split("\n"):
        match = _PRINTED.match(line)
        if match is None:
            continue
        name = match[1].lower()
        if "#" not in name and (name.startswith("xdut.") or name in TOP_NODES):
            found[name] = float(match[2])
    if not any(name.startswith("xdut.") for name in found):
        raise DesignError("the nominal operating point printed no node of Xdut")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise DesignError(f"the nominal operating point has a non-finite voltage at {bad[0]}")
    return found


# STATISTICS
def spread(values):
    """Mean and sample sigma (n - 1 degrees of freedom)."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < LEAST_SAMPLES:
        raise DesignError(f"a sigma needs at least {LEAST_SAMPLES} samples, not {array.size}")
    if not np.all(np.isfinite(array)):
        raise DesignError("a sample value is not finite")
    return float(array.mean()), float(array.std(ddof=1))


def sigma_band(sigma, count, confidence=CONFIDENCE):
    """Band that holds the true sigma with the given confidence, from the sigma of count normal samples."""
    if count < LEAST_SAMPLES:
        raise DesignError(f"a sigma needs at least {LEAST_SAMPLES} samples, not {count}")
    if not 0 < confidence < 1:
        raise DesignError(f"confidence must lie between 0 and 1, not {confidence!r}")
    freedom = count - 1
    low = sigma * math.sqrt(freedom / chi2.ppf(0.5 + confidence / 2, freedom))
    high = sigma * math.sqrt(freedom / chi2.ppf(0.5 - confidence / 2, freedom))
    return low, high


def collect(results, seeds):
    """Every figure over the seeds, in seed order. A seed or a figure with no value fails."""
    series = {}
    for name in FIGURES:
        column = []
        for seed in seeds:
            if seed not in results:
                raise DesignError(f"no result for mismatch seed {seed}")
            if name not in results[seed]:
                raise DesignError(f"no {name} for mismatch seed {seed}")
            column.append(results[seed][name])
        series[name] = column
    return series


def summary(nominal, results, seeds):
    """Nominal value, mean and sigma of every figure, in mV."""
    series = collect(results, seeds)
    rows = {}
    for name, column in series.items():
        mean, sigma = spread(column)
        low, high = sigma_band(1e3 * sigma, len(column))
        rows[name] = {"nominal_mv": 1e3 * nominal[name], "mean_mv": 1e3 * mean, "sigma_mv": 1e3 * sigma,
                      "band_mv": (low, high)}
    return rows


# RUNS
def study(corners, design_path=DESIGN, folder="build/baseline_study", samples=SAMPLES, first_seed=FIRST_SEED,
          spec_path=spec.SPEC_PATH):
    """Nominal point and every mismatch sample at each corner, two ngspice runs at a time."""
    if samples < LEAST_SAMPLES:
        raise DesignError(f"a sigma needs at least {LEAST_SAMPLES} samples, not {samples}")
    if first_seed < 1:
        raise DesignError(f"seeds start at 1, not {first_seed}")
    specification = spec.load(spec_path)
    design = read_design(design_path)
    corners = [specification.corner(name) for name in corners]
    predictions = {corner.name: predicted(design, corner.name) for corner in corners}
    pins = {name: pin_levels(prediction["trim"], prediction["gtrim"]) for name, prediction in predictions.items()}
    cards = {corner.name: models.cards(corner) for corner in corners}
    seeds = list(range(first_seed, first_seed + samples))
    folder = Path(folder)

    def nominal(corner):
        text = tables.run(deck(corner, pins[corner.name], cards=cards[corner.name]), folder / corner.name / "nominal", "nominal")
        return nodes(text), figures(text)

    def sample(corner, seed, start):
        text = tables.run(deck(corner, pins[corner.name], seed, start, cards[corner.name]),
                          folder / corner.name / f"seed{seed}", "sample")
        return figures(text)

    points = run_all({corner.name: (nominal, corner) for corner in corners})
    jobs = {(corner.name, seed): (sample, corner, seed, points[corner.name][0]) for corner in corners for seed in seeds}
    found = run_all(jobs)

    results = {}
    for corner in corners:
        per_seed = {seed: found[(corner.name, seed)] for seed in seeds}
        results[corner.name] = {"corner": corner, "prediction": predictions[corner.name], "seeds": seeds,
                                "samples": per_seed, "nominal": points[corner.name][1],
                                "figures": summary(points[corner.name][1], per_seed, seeds)}
    return results


def run_all(jobs):
    """Runs {key: (function, *arguments)} JOBS at a time. The first failure cancels what has not started."""
    done = {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(function, *arguments): key for key, (function, *arguments) in jobs.items()}
        key = None
        try:
            for future in as_completed(futures):
                key = futures[future]
                done[key] = future.result()
        except BaseException as error:
            pool.shutdown(wait=True, cancel_futures=True)
            if not isinstance(error, DesignError):
                raise
            where = " seed ".join(str(part) for part in key) if isinstance(key, tuple) else f"{key} nominal"
            raise DesignError(f"{where}: {error}") from None
    return done


# REPORT
def report(results):
    seeds = next(iter(results.values()))["seeds"]
    lines = [f"pad_channel output baseline over {len(seeds)} mismatch samples, seeds {seeds[0]} to {seeds[-1]}",
             f"sigma with n - 1, band of {100 * CONFIDENCE:.0f} % confidence around it", "",
             "                              baseline (mV)                                     sigma (mV)",
             "corner     trim gtrim   nominal     mean    sigma            band  predicted   vg1 - in    vr1_f    vr2_f    vr3_f"]
    for name, result in results.items():
        rows, prediction = result["figures"], result["prediction"]
        baseline = rows["baseline"]
        band = "{:.2f} to {:.2f}".format(*baseline["band_mv"])
        lines.append(f"{name:<10}{prediction['trim']:5d}{prediction['gtrim']:6d}"
                     f"{baseline['nominal_mv']:10.2f}{baseline['mean_mv']:9.2f}{baseline['sigma_mv']:9.3f}{band:>16}"
                     f"{prediction['sigma_mv']:11.3f}{rows['a1_level']['sigma_mv']:11.3f}"
                     + "".join(f"{rows[level]['sigma_mv']:9.3f}" for level in ("level_vr1", "level_vr2", "level_vr3")))

    # PREDICTED LINES
    sources = list(next(iter(results.values()))["prediction"]["sources_mv"])
    width = max(13, *(len(source) + 2 for source in sources)) if sources else 13
    lines += ["", "predicted sigma lines at the output (mV)",
              "corner    " + "".join(f"{source:>{width}}" for source in sources)]
    for name, result in results.items():
        lines.append(f"{name:<10}" + "".join(f"{result['prediction']['sources_mv'].get(source, math.nan):{width}.3f}"
                                             for source in sources))
    return "\n".join(lines)


def write_samples(results, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "seed", *(f"{name}_v" for name in FIGURES)])
        for name, result in results.items():
            writer.writerow([name, "nominal", *(f"{result['nominal'][figure]:.10g}" for figure in FIGURES)])
            for seed in result["seeds"]:
                writer.writerow([name, seed, *(f"{result['samples'][seed][figure]:.10g}" for figure in FIGURES)])


# COMMAND LINE
def positive_whole(text):
    """A seed or a sample count: a positive whole number, written as digits."""
    if not text.strip().isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive whole number")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.baseline_study",
                                     description="Monte Carlo of the pad channel output baseline against its predicted sigma")
    parser.add_argument("--corner", action="append", metavar="NAME", help="corner to run (repeatable, default tt)")
    parser.add_argument("--samples", type=positive_whole, default=SAMPLES)
    parser.add_argument("--seed", type=positive_whole, default=FIRST_SEED, help="seed of the first sample")
    parser.add_argument("--spec", default=str(spec.SPEC_PATH))
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--out", default="build/baseline_study")
    args = parser.parse_args(argv)

    # A report left from an earlier run must not stand for this one.
    out = Path(args.out)
    for name in ("report.txt", "samples.csv"):
        (out / name).unlink(missing_ok=True)
    try:
        spec.ngspice()
        results = study(args.corner or ["tt"], args.design, args.out, args.samples, args.seed, args.spec)
        text = report(results)
    except DesignError as error:
        print(f"baseline_study: {error}", file=sys.stderr)
        return 1

    write_samples(results, out / "samples.csv")
    (out / "report.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
