import math

import numpy as np
import pytest
from scipy import linalg, signal

from benchrun import CASES, ROOT, close, deck, ngspice, parse, run_bench
from dumpling_bias.errors import DesignError

TRAIN = ROOT / "benches/pulse_train.sp"
DECAY = ROOT / "benches/csa_decay.sp"
TRAIN_FIGURES = ("train_pct", "first_peak_v", "last_peak_v", "trim", "gtrim")
DECAY_FIGURES = ("tau_f_us", "step_mv", "trim", "gtrim")
CHAIN = CASES / "ideal_pileup_chain.spice"

C_F = 0.6e-12
PERIOD = 5e-6
CANCELLED = {"ideal_cancel": 1}


# IDEAL CHAIN
def chain(trim, r_parallel=2e6, cancel=0.0, tail=0.0, tail_tau=5e-6):
    """State space of ideal_pileup_chain at 27 C, from the input current to the output over the shaper gain.

    States: CSA output, CR lag, stage-2 output, stage-3 output, tail.
    """
    tau = 1e-9 * (51 + 2.5 * trim)
    tau_f = r_parallel * C_F
    cancelled = np.array([-1, 1 - tau / tau_f, 0, 0, 0])
    stage_1 = np.array([-1, 1 - cancel * tau / tau_f, 0, 0, 0])
    a = np.zeros((5, 5))
    a[0, 0] = -1 / tau_f
    a[1, :2] = 1 / tau, -1 / tau
    a[2] = -stage_1 / tau
    a[2, 2] -= 1 / tau
    a[3, 2:4] = -1 / tau, -1 / tau
    a[4] = cancelled / tail_tau
    a[4, 4] -= 1 / tail_tau
    b = np.array([-1 / C_F, 0, 0, 0, 0])
    c = np.array([0, 0, 0, 1, tail * 2 * math.exp(-2) * tail_tau / tau])
    return a, b, c


def train_peaks(a, b, c, step=0.1e-9):
    """Largest output in each 5 us slot, by superposition of the response to one 1 ns pulse."""
    time = np.arange(0, PERIOD, step)
    current = np.interp(time, [0, 0.1e-9, 1.0e-9, 1.1e-9], [0, 1, 1, 0], right=0)
    system = signal.StateSpace(a, b[:, None], np.eye(5), np.zeros((5, 1)))
    states = signal.lsim(system, current, time)[2]
    peaks, carried = [], np.zeros((5, 5))
    for slot in range(10):
        carried = carried + linalg.expm(a * slot * PERIOD)
        peaks.append((c @ carried @ states.T).max())
    return np.array(peaks)


def step_mv(gtrim):
    """CSA step at 10 % of full scale, from the closed-form gain of a CR-RC^2, 2 e^-2 G / C_F."""
    return -1e3 * 0.08 / (2 * math.exp(-2) * 18.4 * (1 - 0.04 * gtrim))


# CSA DECAY BENCH
@pytest.mark.parametrize("r_parallel", [2e6, 5e6], ids=["1.2us", "3us"])
def test_decay_time_against_r_c_f(tmp_path, r_parallel):
    figures = run_bench(DECAY, CHAIN, DECAY_FIGURES, tmp_path, params={**CANCELLED, "ideal_r_parallel": r_parallel})
    assert (figures["trim"], figures["gtrim"]) == (3, 1)
    assert close(figures["tau_f_us"], 1e6 * r_parallel * C_F, 0.02)
    assert close(figures["step_mv"], step_mv(1), 0.005)


@pytest.mark.parametrize("r_parallel, tau_f_us, bound", [(65e6, 39.0, False), (68.4e6, 40.0, True), (1e12, 40.0, True)],
                         ids=["just_inside", "just_past", "no_decay"])
def test_decay_that_outlasts_the_transient_prints_its_length(tmp_path, r_parallel, tau_f_us, bound):
    log = ngspice(deck(DECAY, CHAIN, params={**CANCELLED, "ideal_r_parallel": r_parallel}), tmp_path)
    figures = parse(log, DECAY_FIGURES)
    assert close(figures["tau_f_us"], tau_f_us, 0.002)
    assert ("lower bound" in log) == bound


def test_csa_without_a_step_prints_no_decay_time(tmp_path):
    log = ngspice(deck(DECAY, CHAIN, params={**CANCELLED, "ideal_probe": 0}), tmp_path)
    assert "no CSA step" in log
    assert parse(log, ("trim", "gtrim")) == {"trim": 3, "gtrim": 1}
    with pytest.raises(DesignError, match="no value for tau_f_us"):
        parse(log, DECAY_FIGURES)


# PULSE TRAIN BENCH
def test_cancelled_chain_has_no_pileup(tmp_path):
    figures = run_bench(TRAIN, CHAIN, TRAIN_FIGURES, tmp_path, params=CANCELLED)
    assert (figures["trim"], figures["gtrim"]) == (3, 1)
    assert close(figures["first_peak_v"], 0.8, 0.003)
    assert figures["train_pct"] < 0.005


# The worst peak is the last one where the pile-up grows or shrinks steadily, and
# the second one where a fast undershoot outweighs a slow tail at first.
@pytest.mark.parametrize("params, worst", [
    ({"ideal_r_parallel": 10e6}, 9),
    ({**CANCELLED, "ideal_tail": 0.01}, 9),
    ({**CANCELLED, "ideal_tail": -0.01}, 9),
    ({"ideal_tail": 0.001, "ideal_tail_tau": 20e3}, 1),
], ids=["csa_undershoot", "growing_tail", "shrinking_tail", "early_worst"])
def test_pileup_against_superposition(tmp_path, params, worst):
    figures = run_bench(TRAIN, CHAIN, TRAIN_FIGURES, tmp_path, params=params)
    peaks = train_peaks(*chain(figures["trim"], params.get("ideal_r_parallel", 2e6), params.get("ideal_cancel", 0),
                               tail=params.get("ideal_tail", 0), tail_tau=1e-9 * params.get("ideal_tail_tau", 5e3)))
    changes = peaks[1:] / peaks[0] - 1
    assert np.argmax(abs(changes)) + 1 == worst
    assert close(figures["train_pct"], 100 * max(abs(changes)), 0.03)
    assert close(figures["last_peak_v"] / figures["first_peak_v"], peaks[-1] / peaks[0], 2e-4)
    assert close(figures["first_peak_v"], 0.8, 0.003)


@pytest.mark.parametrize("dead_after, missing", [(45.3e-6, 0), (45.0e-6, 1), (3e-6, 9)])
def test_slot_without_a_peak_prints_no_train_figure(tmp_path, dead_after, missing):
    # The tenth pulse comes at 45.05 us and peaks about 120 ns later.
    log = ngspice(deck(TRAIN, CHAIN, params={**CANCELLED, "ideal_dead_after": dead_after}), tmp_path)
    assert close(parse(log, ("first_peak_v",))["first_peak_v"], 0.8, 0.003)
    if missing:
        assert f"{missing} of the ten slots have no peak" in log
        with pytest.raises(DesignError, match="no value for train_pct"):
            parse(log, ("train_pct",))
    else:
        assert parse(log, ("train_pct",))["train_pct"] < 0.005


# BOTH BENCHES
# The floor of 0.1 mV/fC lies at an ideal shaper gain of 0.222 at gtrim 0.
@pytest.mark.parametrize("bench, figure", [(TRAIN, "train_pct"), (DECAY, "tau_f_us")])
@pytest.mark.parametrize("gain, found", [(0.23, True), (0.215, False), (-18.4, False)],
                         ids=["above_the_floor", "below_the_floor", "inverted"])
def test_full_scale_needs_a_gain_of_0_1_mv_fc(tmp_path, bench, figure, gain, found):
    log = ngspice(deck(bench, CHAIN, params={**CANCELLED, "ideal_gain": gain}), tmp_path)
    assert ("so no full scale" in log) != found
    if found:
        assert math.isfinite(parse(log, (figure,))[figure])
    else:
        with pytest.raises(DesignError, match=f"no value for {figure}"):
            parse(log, (figure, "trim", "gtrim"))
