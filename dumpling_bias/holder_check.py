import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import models, spec, tables
from .channel_check import BIAS_NETLIST, C_DET, C_OUT, GAIN_CODES, NETLIST, TRIM_CODES, code, includes
from .errors import DesignError
from .netlist import read_design

TOLERANCE = 0.20  # of the predicted loop time constant
STEP_A = 10e-9  # into the stage-2 virtual ground, a few mV at the output
STEP_AT = 100e-6  # s
FIT_START, FIT_STOP = 0.3, 3.0  # of the predicted time constant after the step
SAMPLES = 60
CORNER = "tt"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SAMPLE = re.compile(rf"^\s*sample\s+({_NUMBER})\s+({_NUMBER})\s*$")


# PREDICTION
def predicted(design, corner_name):
    """Trim codes and the loop time constant in s that the sizing predicts at the corner's gain code."""
    where = f"prediction.{corner_name}"
    try:
        prediction = design["prediction"][corner_name]
        trim = code(prediction["trim"], TRIM_CODES, f"{where}.trim")
        gtrim = code(prediction["gtrim"], GAIN_CODES, f"{where}.gtrim")
        tau_ms = prediction["holder"]["tau_ms_here"]
    except KeyError as error:
        raise DesignError(f"design file has no holder prediction for {corner_name} (no {error})") from None
    except TypeError as error:
        raise DesignError(f"design file has a garbled prediction for {corner_name} ({error})") from None
    if isinstance(tau_ms, bool) or not isinstance(tau_ms, (int, float)) or not math.isfinite(tau_ms) or tau_ms <= 0:
        raise DesignError(f"{where}.holder.tau_ms_here is not a time constant in ms ({tau_ms!r})")
    return trim, gtrim, tau_ms * 1e-3


# DECK
def deck(corner, trim, gtrim, tau, netlists=(BIAS_NETLIST, NETLIST)):
    """A step of current into the stage-2 virtual ground, which the holder returns to zero at the output."""
    bits = {f"trim{bit}": (trim >> bit) & 1 for bit in range(3)}
    bits.update({f"gtrim{bit}": (gtrim >> bit) & 1 for bit in range(2)})
    stop = STEP_AT + FIT_STOP * tau * 1.5
    times = np.linspace(STEP_AT + FIT_START * tau, STEP_AT + FIT_STOP * tau, SAMPLES)
    lines = [f"pad_channel holder step at {corner.name}", models.header(corner).rstrip(), *includes(netlists), "",
             "Vdd vdd 0 dc {vdd}", "Vss vss 0 0"]
    lines += [f"V{pin} {pin} 0 dc {'{vdd}' if value else 0}" for pin, value in sorted(bits.items())]
    lines += ["Xdut in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss pad_channel", f"Cdet in 0 {C_DET}",
              f"Cout out 0 {C_OUT}",
              f"Istep 0 xdut.vg2 dc 0 pwl(0 0 {STEP_AT:.6g} 0 {STEP_AT + 1e-6:.6g} {STEP_A:.6g})",
              "", ".control", "option noopiter", f"tran {tau / 200:.6g} {stop:.6g} 0 {tau / 100:.6g}",
              f"meas tran rest find v(out) at={STEP_AT * 0.99:.6g}"]
    for index, time in enumerate(times):
        lines.append(f"meas tran at{index} find v(out) at={time:.6g}")
        lines.append(f'echo "sample {time:.6g} $&at{index}"')
    lines.append('echo "rest $&rest"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIT
def parse(text):
    """Times and output levels of the samples, and the rest before the step."""
    samples = [(float(match[1]), float(match[2])) for match in map(_SAMPLE.match, text.split("\n")) if match]
    rest = re.search(rf"(?m)^\s*rest\s+({_NUMBER})\s*$", text)
    if rest is None:
        raise DesignError("ngspice printed no rest before the step")
    if len(samples) != SAMPLES:
        raise DesignError(f"ngspice printed {len(samples)} samples of the decay, not {SAMPLES}")
    return np.array([time for time, _ in samples]), np.array([value for _, value in samples]), float(rest[1])


def fit(times, values, rest):
    """Time constant of the output's return to its rest, from a straight line through the log of the departure."""
    departure = np.asarray(values, dtype=float) - rest
    times = np.asarray(times, dtype=float)
    if len(times) < 3 or len(times) != len(departure):
        raise DesignError("the decay needs at least three samples with their times")
    if not np.all(np.isfinite(departure)) or not np.all(np.isfinite(times)):
        raise DesignError("the decay holds a value that is not finite")
    if np.any(departure <= 0) and np.any(departure >= 0):
        raise DesignError("the output crosses its rest during the decay, so the holder is not a single pole")
    slope, _ = np.polyfit(times, np.log(np.abs(departure)), 1)
    if slope >= 0:
        raise DesignError("the output moves away from its rest after the step, so the holder does not hold")
    return -1 / slope


def compare(tau_predicted, tau_simulated, tolerance=TOLERANCE):
    error = tau_predicted / tau_simulated - 1
    return error, abs(error) <= tolerance


# RUN
def check(corner_name=CORNER, spec_path=spec.SPEC_PATH, design_path="design/pad_channel.toml",
          folder="build/checks/holder", netlists=(BIAS_NETLIST, NETLIST)):
    specification = spec.load(spec_path)
    corner = specification.corner(corner_name)
    trim, gtrim, tau = predicted(read_design(design_path), corner_name)
    text = tables.run(deck(corner, trim, gtrim, tau, netlists), folder, "holder_step")
    times, values, rest = parse(text)
    simulated = fit(times, values, rest)
    error, passed = compare(tau, simulated)
    return tau, simulated, error, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.holder_check",
                                     description="the holder's loop time constant against a transient")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--spec", default=str(spec.SPEC_PATH))
    parser.add_argument("--design", default="design/pad_channel.toml")
    parser.add_argument("--out", default="build/checks/holder")
    args = parser.parse_args(argv)
    try:
        tau, simulated, error, passed = check(args.corner, args.spec, args.design, Path(args.out) / args.corner)
    except DesignError as error:
        print(f"holder_check: FAIL ({error})")
        return 1
    print(f"{args.corner}: loop time constant predicted {tau * 1e3:.3f} ms, transient {simulated * 1e3:.3f} ms, "
          f"{100 * error:+.1f} % (within {100 * TOLERANCE:g} %)")
    print(f"holder_check: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
