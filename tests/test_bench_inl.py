import math
import re

import numpy as np
import pytest

from benchrun import CASES, ROOT, close, deck, ngspice, parse, run_bench
from dumpling_bias.errors import DesignError

INL = ROOT / "benches/inl.sp"
BENT = CASES / "ideal_inl_bent.spice"
CRRC2 = CASES / "ideal_crrc2.spice"
LATE = CASES / "ideal_inl_late.spice"
SEARCH_FIGURES = ("trim", "gtrim", "gain_mv_fc", "inl_points")
FIGURES = (*SEARCH_FIGURES, "inl_pct", "inl_1v_pct")

# Charge gain of the ideal channels at 27 C, in V/C: the CR-RC^2 peak 2 e^-2 of
# the step over C_F, times the shaper gain, which is 18.4 less 4 % at gtrim 1.
UNIT_GAIN = 2 * math.exp(-2) / 0.6e-12
LINEAR_GAIN = UNIT_GAIN * 18.4 * (1 - 0.04)


# HAND VALUES
def fractions(points, wide_points):
    """Charges of the bench as fractions of full scale."""
    crowding = (points - 1 - np.arange(points)) / max(points - 1, 1)
    return np.concatenate([1 - 0.95 * crowding ** 1.5, 1 + 0.25 * np.arange(1, wide_points + 1) / wide_points])


def expected(bend=0.0, clip=0.0, knee=0.81, points=8, wide_points=3):
    """Figures of the bent ideal channel, with its own straight-line fits."""
    def swing(linear):
        return linear + bend * linear ** 2 - clip * np.maximum(linear - knee, 0) ** 2

    gain = swing(LINEAR_GAIN * 10e-15) / 10e-15
    charges_fc = 1e15 * fractions(points, wide_points) * 0.8 / gain
    peaks = swing(LINEAR_GAIN * 1e-15 * charges_fc)
    figures = {"gain_mv_fc": 1e-12 * gain}
    for name, count, span in (("inl_pct", points, 0.8), ("inl_1v_pct", points + wide_points, 1.0)):
        slope, offset = np.polyfit(charges_fc[:count], peaks[:count], 1)
        figures[name] = 100 * np.max(np.abs(peaks[:count] - slope * charges_fc[:count] - offset)) / span
    return figures


def test_fractions_crowd_towards_full_scale():
    points = fractions(8, 3)
    assert np.allclose(points[[0, 7, 10]], [0.05, 1, 1.25])
    assert np.all(np.diff(points[:8], 2) < 0)


# BENT TRANSFERS
@pytest.mark.parametrize("bend", [0.05, -0.05])
def test_square_term_of_either_sign(tmp_path, bend):
    # The two signs give the same largest |deviation| but not the same largest deviation.
    figures = run_bench(INL, BENT, FIGURES, tmp_path, params={"ideal_bend": bend})
    hand = expected(bend=bend)
    assert (figures["trim"], figures["gtrim"], figures["inl_points"]) == (3, 1, 8)
    assert close(figures["gain_mv_fc"], hand["gain_mv_fc"], 0.005)
    assert close(figures["inl_pct"], hand["inl_pct"], 0.01)
    assert close(figures["inl_1v_pct"], hand["inl_1v_pct"], 0.01)


@pytest.mark.parametrize("knee", [0.81, 0.79])
def test_bend_just_above_and_just_below_full_scale(tmp_path, knee):
    # Full scale puts 0.8 V of swing at the last point of the narrow fit.
    figures = run_bench(INL, BENT, FIGURES, tmp_path, params={"ideal_clip": 2, "ideal_knee": knee})
    hand = expected(clip=2, knee=knee)
    assert abs(figures["inl_pct"] - hand["inl_pct"]) <= 0.01 * hand["inl_pct"] + 1e-4
    assert close(figures["inl_1v_pct"], hand["inl_1v_pct"], 0.01)
    assert figures["inl_1v_pct"] > 100 * figures["inl_pct"]


# POINT COUNTS
@pytest.mark.parametrize("points, wide_points, printed", [
    (5, 3, ("inl_pct", "inl_1v_pct")),
    (4, 3, ("inl_1v_pct",)),
    (3, 2, ("inl_1v_pct",)),
    (3, 1, ()),
])
def test_fit_needs_five_points(tmp_path, points, wide_points, printed):
    log = ngspice(deck(INL, BENT, params={"ideal_bend": 0.05, "inl_points": points, "inl_wide_points": wide_points}),
                  tmp_path)
    assert parse(log, ("inl_points",))["inl_points"] == points
    hand = expected(bend=0.05, points=points, wide_points=wide_points)
    for name in ("inl_pct", "inl_1v_pct"):
        if name in printed:
            assert close(parse(log, (name,))[name], hand[name], 0.01)
        else:
            with pytest.raises(DesignError, match=f"no value for {name}"):
                parse(log, (name,))


# LOST PEAKS
@pytest.mark.parametrize("peak_mv, printed", [(0, False), (0.9, False), (1.1, True)])
def test_full_scale_needs_a_small_signal_peak_of_1_mv(tmp_path, peak_mv, printed):
    gain = 1e-3 * peak_mv / (UNIT_GAIN * 10e-15)
    log = ngspice(deck(INL, CRRC2, params={"ideal_gain": gain}), tmp_path)
    figures = parse(log, SEARCH_FIGURES)

    # A flat output peaks at the end of the transient, so every peaking bit is refused.
    assert (figures["trim"], figures["gtrim"], figures["inl_points"]) == (3 if peak_mv else 0, 0, 8)
    assert abs(figures["gain_mv_fc"] - peak_mv / 10) <= 0.005 * peak_mv / 10 + 1e-9
    for name in ("inl_pct", "inl_1v_pct"):
        if printed:
            assert parse(log, (name,))[name] < 1e-4
        else:
            with pytest.raises(DesignError, match=f"no value for {name}"):
                parse(log, (name,))


@pytest.mark.parametrize("latch, printed", [(0.9, ("inl_pct",)), (0.79, ())])
def test_output_still_rising_at_the_end_voids_its_windows(tmp_path, latch, printed):
    # A latch at 0.9 V of swing ramps the last two wide points only, and one at 0.79 V the top narrow point too.
    log = ngspice(deck(INL, BENT, params={"ideal_latch": latch}), tmp_path)
    assert parse(log, SEARCH_FIGURES)["inl_points"] == 8
    for name in ("inl_pct", "inl_1v_pct"):
        if name in printed:
            assert parse(log, (name,))[name] < 1e-4
        else:
            with pytest.raises(DesignError, match=f"no value for {name}"):
                parse(log, (name,))


# LATE PEAKS
def test_late_peak_is_found_over_the_doubled_window(tmp_path):
    # The slow shaper peaks the three wide points 293 ns after the injection, past 250 ns but well inside 500 ns.
    log = ngspice(deck(INL, LATE, params={"ideal_bend": 0.05, "ideal_late": 0.85, "ideal_slow": 2.5}), tmp_path)
    figures = parse(log, FIGURES)
    hand = expected(bend=0.05)
    assert close(figures["inl_pct"], hand["inl_pct"], 0.01)
    assert close(figures["inl_1v_pct"], hand["inl_1v_pct"], 0.01)
    for point in (9, 10, 11):
        assert f"point {point} still rising at the end of 250 ns, run again over twice as long" in log
    assert log.count("over 500 ns:") == 3
    assert " lost" not in log and "not printed" not in log


@pytest.mark.parametrize("late, slow, slow_gain, lost, reason", [
    (0.85, 4.5, 1, (9, 10, 11), "still rising at the end of 500 ns, largest value at 500 ns"),
    (0.85, 1, 0, (9, 10, 11), r"its peak of \S+ V is under 1 mV"),
    (0.78, 4.5, 1, (8, 9, 10, 11), "still rising at the end of 500 ns, largest value at 500 ns"),
])
def test_lost_point_is_named_with_its_reason(tmp_path, late, slow, slow_gain, lost, reason):
    # A slow shaper peaking 527 ns after the injection is late even for the doubled window, and one without gain
    # leaves the pulse flat.
    params = {"ideal_bend": 0.05, "ideal_late": late, "ideal_slow": slow, "ideal_slow_gain": slow_gain}
    log = ngspice(deck(INL, LATE, params=params), tmp_path)
    hand = expected(bend=0.05)
    points = fractions(8, 3)
    for point in lost:
        fraction = re.escape(f"{points[point - 1]:g}")
        assert re.search(rf"^point {point} at {fraction} of full scale lost: {reason}$", log, re.M)
    assert len(re.findall(r"^point \d+ at \S+ of full scale lost: ", log, re.M)) == len(lost)
    assert (f"point {lost[0]} still rising at the end of 250 ns" in log) == (slow > 1)

    for name, blocking in (("inl_pct", [point for point in lost if point <= 8]), ("inl_1v_pct", lost)):
        if blocking:
            assert f"{name} not printed: lost points {' '.join(map(str, blocking))}\n" in log
            with pytest.raises(DesignError, match=f"no value for {name}"):
                parse(log, (name,))
        else:
            assert close(parse(log, (name,))[name], hand[name], 0.01)
