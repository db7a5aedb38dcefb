import math

import numpy as np
import pytest
from scipy import linalg, signal

from benchrun import CASES, ROOT, close, deck, ngspice, parse, run_bench
from dumpling_bias.errors import DesignError

HOLDER_TAIL = ROOT / "benches/holder_tail.sp"
STARTUP = ROOT / "benches/channel_startup.sp"
TAIL_FIGURES = ("tail_pct", "tail_signed_pct", "tail_at_us", "first_peak_v", "rest_v", "trim", "gtrim")
STARTUP_FIGURES = ("startup_error_mv", "startup_signed_mv", "op_out_v", "end_out_v")
HOLDER = CASES / "ideal_holder_chain.spice"
SETTLE = CASES / "ideal_startup_settle.spice"
LATCH = CASES / "ideal_startup_latch.spice"
NO_OPERATING_POINT = CASES / "ideal_no_operating_point.spice"

C_F = 0.6e-12
TAU_F = 1.2e-6
PERIOD = 5e-6
OPENING = 20e-6  # after the last injection
CLOSING = 1e-3
GRID = 0.5e-6

RAMP = 100e-6
SETTLED_AT = 20e-3
TARGET_RAMP = 10e-6  # the settle stand-in's target rises over the last 10 us of the supply ramp
LEVEL = 0.35


# IDEAL HOLDER CHAIN
def holder_chain(trim, tau_bl, weight=1.0, second_tau=1.0, second_weight=0.0):
    """State space of ideal_holder_chain at 27 C, from the input current to the output over the shaper gain.

    States: CSA output, CR lag, stage-2 output, stage-3 output, held level, second held level.
    """
    tau = 1e-9 * (51 + 2.5 * trim)
    stage_1 = np.array([-1, 1 - tau / TAU_F, 0, 0, 0, 0])
    a = np.zeros((6, 6))
    a[0, 0] = -1 / TAU_F
    a[1, :2] = 1 / tau, -1 / tau
    a[2] = -stage_1 / tau
    a[2, 2] -= 1 / tau
    a[3, 2:4] = -1 / tau, -1 / tau
    a[4, 3], a[4, 4] = 1 / tau_bl, -1 / tau_bl
    a[5, 3], a[5, 5] = 1 / second_tau, -1 / second_tau
    b = np.array([-1 / C_F, 0, 0, 0, 0, 0])
    c = np.array([0, 0, 0, 1, -weight, -second_weight])
    return a, b, c


def train_tail(a, b, c, step=0.1e-9):
    """Signed worst departure in the tail window in percent of the first peak, and its time after the last
    injection in us, by superposition of the response to one 1 ns pulse."""
    time = np.arange(0, PERIOD, step)
    current = np.interp(time, [0, 0.1e-9, 1.0e-9, 1.1e-9], [0, 1, 1, 0], right=0)
    system = signal.StateSpace(a, b[:, None], np.eye(6), np.zeros((6, 1)))
    states = signal.lsim(system, current, time)[2]
    peak = (states @ c).max()

    # Every pulse leaves the same state 2 ns after its start.
    start = time.searchsorted(2e-9)
    last = 9 * PERIOD
    state = sum(linalg.expm(a * (last + OPENING - slot * PERIOD - time[start])) @ states[start] for slot in range(10))
    advance = linalg.expm(a * GRID)
    window = np.arange(OPENING, CLOSING + GRID / 2, GRID)
    departures = []
    for _ in window:
        departures.append(c @ state)
        state = advance @ state
    worst = np.abs(departures).argmax()
    return 100 * departures[worst] / peak, 1e6 * window[worst]


def holder_tail(tmp_path, **params):
    return run_bench(HOLDER_TAIL, HOLDER, TAIL_FIGURES, tmp_path, params=params)


# HOLDER TAIL BENCH
# A tau_BL of 0.61 ms leaves 0.33 % and 0.76 ms leaves 0.27 %. The two-level
# holders leave a dip and then a rise, with the rise larger in one and the dip
# in the other.
@pytest.mark.parametrize("params, limit_met", [
    ({"ideal_tau_bl": 1e-3}, True),
    ({"ideal_tau_bl": 0.61e-3}, False),
    ({"ideal_tau_bl": 0.76e-3}, True),
    ({"ideal_tau_bl": 1e-3, "ideal_weight": -1}, True),
    ({"ideal_tau_bl": 0.1e-3, "ideal_second_tau": 0.4e-3, "ideal_second_weight": -3}, False),
    ({"ideal_tau_bl": 0.1e-3, "ideal_second_tau": 0.4e-3, "ideal_second_weight": -1.5}, False),
], ids=["tau_1ms", "just_past", "just_inside", "other_sign", "rise_larger", "dip_larger"])
def test_tail_against_superposition(tmp_path, params, limit_met):
    figures = holder_tail(tmp_path, **params)
    assert (figures["trim"], figures["gtrim"]) == (3, 1)
    assert close(figures["first_peak_v"], 0.8, 0.005)
    assert close(figures["rest_v"], 0.35, 1e-4)

    signed, at_us = train_tail(*holder_chain(figures["trim"], params["ideal_tau_bl"], params.get("ideal_weight", 1),
                                             params.get("ideal_second_tau", 1), params.get("ideal_second_weight", 0)))
    assert close(figures["tail_signed_pct"], signed, 0.01)
    assert figures["tail_pct"] == pytest.approx(abs(figures["tail_signed_pct"]), rel=1e-5)
    assert (figures["tail_pct"] <= 0.3) == limit_met
    # A rise is flat at its top, so its time is held loosely.
    if math.isclose(at_us, 20):
        assert figures["tail_at_us"] == pytest.approx(20, abs=1e-6)
    else:
        assert figures["tail_at_us"] == pytest.approx(at_us, abs=10)


def test_tail_of_either_sign_reads_the_same(tmp_path):
    below = holder_tail(tmp_path / "below", ideal_tau_bl=1e-3)
    above = holder_tail(tmp_path / "above", ideal_tau_bl=1e-3, ideal_weight=-1)
    assert below["tail_signed_pct"] < 0 < above["tail_signed_pct"]
    assert close(above["tail_pct"], below["tail_pct"], 0.002)


def test_coarse_step_against_fine_step(tmp_path):
    text = deck(HOLDER_TAIL, HOLDER, params={"ideal_tau_bl": 1e-3})
    line = "tran 1n $stop 0 1u"
    assert text.count(line) == 1
    coarse = parse(ngspice(text, tmp_path / "coarse"), TAIL_FIGURES)
    fine = parse(ngspice(text.replace(line, "tran 1n $stop 0 10n"), tmp_path / "fine"), TAIL_FIGURES)
    assert abs(coarse["tail_signed_pct"] - fine["tail_signed_pct"]) < 0.01


# The floor of 0.1 mV/fC lies at an ideal shaper gain of 0.222 at gtrim 0.
@pytest.mark.parametrize("gain", [0.0, 0.215, -18.4], ids=["dead", "below_the_floor", "inverted"])
def test_channel_without_gain_prints_no_tail(tmp_path, gain):
    log = ngspice(deck(HOLDER_TAIL, HOLDER, params={"ideal_gain": gain}), tmp_path)
    assert "so no full scale" in log
    with pytest.raises(DesignError, match="no value for tail_pct"):
        parse(log, TAIL_FIGURES)


# CHANNEL STARTUP BENCH
def settle_error_mv(tau_s):
    """Output 20 ms after the start less the level, for a target that rises linearly over the last 10 us of
    the ramp into a first-order lag."""
    at_ramp_end = LEVEL * tau_s / TARGET_RAMP * (1 - math.exp(-TARGET_RAMP / tau_s))
    return -1e3 * at_ramp_end * math.exp(-(SETTLED_AT - RAMP) / tau_s)


# A tau_s of 5.2 ms leaves 7.6 mV and 5.34 ms leaves 8.4 mV.
@pytest.mark.parametrize("tau_s, limit_met", [(3e-3, True), (5.2e-3, True), (5.34e-3, False)],
                         ids=["settled", "just_inside", "just_past"])
def test_settling_against_first_order_lag(tmp_path, tau_s, limit_met):
    figures = run_bench(STARTUP, SETTLE, STARTUP_FIGURES, tmp_path, params={"ideal_tau_s": tau_s})
    expected = settle_error_mv(tau_s)
    assert close(figures["startup_signed_mv"], expected, 0.01)
    assert figures["startup_error_mv"] == pytest.approx(abs(figures["startup_signed_mv"]), rel=1e-5)
    assert (figures["startup_error_mv"] <= 8) == limit_met
    assert close(figures["op_out_v"], LEVEL, 1e-6)
    assert close(figures["end_out_v"], LEVEL + 1e-3 * expected, 1e-4)


# The operating point finds the latch low, and the ramp throws it high.
@pytest.mark.parametrize("high, signed_mv", [(0.55, 200), (0.1, -250)], ids=["ends_above", "ends_below"])
def test_latch_set_by_the_ramp(tmp_path, high, signed_mv):
    figures = run_bench(STARTUP, LATCH, STARTUP_FIGURES, tmp_path, params={"ideal_high": high})
    assert figures["op_out_v"] == pytest.approx(LEVEL, abs=1e-6)
    assert figures["end_out_v"] == pytest.approx(high, abs=1e-6)
    assert figures["startup_signed_mv"] == pytest.approx(signed_mv, abs=1e-3)
    assert figures["startup_error_mv"] == pytest.approx(abs(figures["startup_signed_mv"]), rel=1e-5)


# BOTH BENCHES
@pytest.mark.parametrize("bench, figures", [(HOLDER_TAIL, TAIL_FIGURES), (STARTUP, STARTUP_FIGURES)],
                         ids=["holder_tail", "channel_startup"])
def test_channel_without_operating_point_fails(tmp_path, bench, figures):
    with pytest.raises(DesignError, match="ngspice failed"):
        run_bench(bench, NO_OPERATING_POINT, figures, tmp_path)
