import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dumpling_bias import holder_check, spec
from dumpling_bias.channel import holder
from dumpling_bias.errors import DesignError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design/pad_channel.toml"
SPEC = ROOT / "signoff/pad_channel.limits.toml"

GOOD = {"tau_ms": 1.3, "tau_gain_code": 0, "g_noise_s": 0.6e-6, "g_limit_s": 1.0e-6, "rest_step": 1.5e-4,
        "limit_over_linear": 0.1, "offset_v": 1.0e-3, "x_v": 0.9}


# HOLDER RULES
def test_holder_rules_hold_just_inside():
    assert holder.check_holder("tt", GOOD, 1.8) == []
    edge = dict(GOOD, tau_ms=1.0001, g_noise_s=0.9999e-6, rest_step=2.4999e-4, limit_over_linear=0.9999,
                offset_v=1.4999e-3, x_v=0.3001)
    assert holder.check_holder("tt", edge, 1.8) == []
    assert holder.check_holder("tt", dict(GOOD, x_v=1.4999), 1.8) == []


@pytest.mark.parametrize("change, words", [
    ({"tau_ms": 0.9999}, "loop time constant is 1.00 ms at gain code 0, under 1 ms"),
    ({"g_noise_s": 1.0001e-6}, "noise conductance"),
    ({"rest_step": 2.5001e-4}, "moves the rest by 0.0250 %"),
    ({"limit_over_linear": 1.0}, "current limit is not under"),
    ({"offset_v": 1.5001e-3}, "offset is 1.50 mV sigma"),
    ({"x_v": 0.2999}, "within 0.3 V of a rail"),
    ({"x_v": 1.5001}, "within 0.3 V of a rail"),
])
def test_holder_rules_fail_just_past(change, words):
    problems = holder.check_holder("ss_hot", dict(GOOD, **change), 1.8)
    assert len(problems) == 1
    assert problems[0].startswith("ss_hot: ") and words in problems[0]


def test_divider_is_a_ratio_of_the_supply():
    # Review of the third revision, finding 1: V_BL follows the supply by a ratio and no bias current
    size = {"divider": {"unit": {"l": 105.05, "segments": 1}, "bottom": 2, "top": 8}}
    assert holder.v_bl(size, 1.8) == pytest.approx(0.36)
    assert holder.v_bl(size, 1.62) == pytest.approx(0.324)
    # two bottom and eight top segments of 0.69 x 105.05 um: 0.8 sqrt(s^2/2 + s^2/8) of 0.36 V
    unit = 0.0206 / math.sqrt(0.69 * 105.05)
    assert holder.divider_sigma(size, 1.8) == pytest.approx(0.36 * 0.8 * unit * math.sqrt(1 / 2 + 1 / 8))
    assert 0.4e-3 < holder.divider_sigma(size, 1.8) < 0.7e-3


def test_committed_holder_meets_its_rules_at_every_corner():
    design = tomllib.loads(DESIGN.read_text())
    specification = spec.load(SPEC)
    for corner in specification.corners:
        values = design["prediction"][corner.name]["holder"]
        assert holder.check_holder(corner.name, values, corner.vdd) == [], corner.name
        # Finding 2: the noise conductance of the transconductor and its gm both under a tenth of 1 / R_in2
        assert values["g_noise_s"] < values["g_limit_s"]
        assert values["tau_ms"] >= holder.TAU_MIN_MS
        # the review put the holder and V_BL within 30 uW of the 66 uW left at ff_hot
        assert 0 < values["power_uw"] < 30
        assert design["prediction"][corner.name]["levels"]["out"] == pytest.approx(values["v_bl"])


def test_native_rest_sits_at_v_bl_at_the_design_corner():
    # Finding 2: the replica of A3 puts the rest at V_BL at tt, so the holder carries the spread and the offsets.
    # The replica comes in steps of four fingers, and a step at 0.35 um moves the rest by about 50 mV.
    prediction = tomllib.loads(DESIGN.read_text())["prediction"]["tt"]
    assert prediction["levels"]["out_native"] == pytest.approx(prediction["holder"]["v_bl"], abs=0.04)
    assert abs(prediction["holder"]["current_a"]) < 0.1e-6


# LOOP TIME CONSTANT AGAINST A TRANSIENT
def decay(tau, rest=0.36, height=4e-3, count=holder_check.SAMPLES, sign=1):
    times = np.linspace(0.3 * tau, 3 * tau, count)
    return times, rest + sign * height * np.exp(-times / tau), rest


@pytest.mark.parametrize("sign", [1, -1])
def test_fit_reads_the_time_constant(sign):
    times, values, rest = decay(2e-3, sign=sign)
    assert holder_check.fit(times, values, rest) == pytest.approx(2e-3, rel=1e-9)


def test_comparison_just_inside_and_just_past_the_tolerance():
    for simulated, passed in ((1.0 / 1.1999, True), (1.0 / 1.2001, False), (1.0 / 0.8001, True), (1.0 / 0.7999, False)):
        assert holder_check.compare(1.0, simulated)[1] is passed, simulated


@pytest.mark.parametrize("values", [
    np.array([0.36] * 10),                                # no departure, so no decay
    0.36 + 4e-3 * np.exp(np.linspace(0, 1, 10)),          # moving away
    0.36 + 4e-3 * np.cos(np.linspace(0, 6, 10)),          # ringing through the rest
    np.array([0.37, 0.365, math.nan, 0.362, 0.361, 0.3605, 0.3603, 0.3602, 0.3601, 0.36005]),
])
def test_fit_refuses_what_is_not_a_decay(values):
    with pytest.raises(DesignError):
        holder_check.fit(np.linspace(0, 1e-3, len(values)), values, 0.36)


def test_parse_needs_every_sample_and_the_rest():
    lines = [f"sample {0.1e-3 * k:.6g} {0.36 + 1e-3 * math.exp(-k / 10):.9g}" for k in range(holder_check.SAMPLES)]
    text = "\n".join(lines + ["rest 0.36"])
    times, values, rest = holder_check.parse(text)
    assert len(times) == holder_check.SAMPLES and rest == 0.36
    with pytest.raises(DesignError, match="no rest"):
        holder_check.parse("\n".join(lines))
    with pytest.raises(DesignError, match="samples"):
        holder_check.parse("\n".join(lines[:-1] + ["rest 0.36"]))


@pytest.mark.parametrize("holder_values", [None, {"tau_ms_here": "fast"}, {"tau_ms_here": -1.0}, {"tau_ms": 1.0}])
def test_prediction_without_a_usable_time_constant_fails(holder_values):
    prediction = {"trim": 3, "gtrim": 1}
    if holder_values is not None:
        prediction["holder"] = holder_values
    with pytest.raises(DesignError):
        holder_check.predicted({"prediction": {"tt": prediction}}, "tt")
