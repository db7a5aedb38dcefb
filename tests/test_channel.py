import math
import tomllib
from pathlib import Path

import pytest

from dumpling_bias import channel, shaper, spec, tables
from dumpling_bias.errors import DesignError
from dumpling_bias.shaper import S

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "signoff/pad_channel.limits.toml"
TABLES = ROOT / "build/tables"
DESIGN = ROOT / "design/pad_channel.toml"
CHARACTERISED = {"caps_pf": {12.0: 0.2952, 10.0: 0.2060, 5.0: 0.0530}, "v_gate": 1.40, "switch_kohm": 0.8}
ENC_LINES = {"m1_white", "m1_flicker", "m2", "gate_lines", "m5", "mf", "mzero", "r1", "r_in2", "r_f2", "r_stage3",
             "amplifiers"}


def spec_with(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    return spec.load(path)


# PULSE MODEL BY HAND
def test_crrc2_peaks_at_two_tau_with_0p271_of_the_step():
    time, height = shaper.peak(shaper.ideal_crrc(50.0, 2))
    assert time == pytest.approx(100.0, rel=1e-3)
    assert height == pytest.approx(4 * math.exp(-2) / 2, rel=1e-3)


def test_crrc_peaks_at_tau_with_0p368_of_the_step():
    time, height = shaper.peak(shaper.ideal_crrc(50.0, 1))
    assert time == pytest.approx(50.0, rel=1e-3)
    assert height == pytest.approx(math.exp(-1), rel=1e-3)


def test_crrc2_and_crrc_are_told_apart():
    crrc2, crrc = shaper.peak(shaper.ideal_crrc(60.0, 2)), shaper.peak(shaper.ideal_crrc(60.0, 1))
    assert crrc2[0] / crrc[0] == pytest.approx(2.0, rel=1e-3)
    assert crrc2[1] < crrc[1]


def test_white_series_enc_against_closed_form():
    """CR-RC^2 with equal tau and a one-sided density e_n^2: ENC^2 = e^4 / 128 e_n^2 C^2 / tau, in q^2."""
    tau, capacitance, density = 60.0, 12.0, (2e-9) ** 2  # ns, pF, V^2/Hz
    transfer = shaper.ideal_crrc(tau, 2)
    found, _ = shaper.enc(transfer, {"series": (transfer * (S * capacitance), lambda f: density + 0 * f)},
                          band=(1e2, 1e11))
    expected = math.sqrt(math.exp(4) / 128 * density * (capacitance * 1e-12) ** 2 / (tau * 1e-9)) / 1.602176634e-19
    assert found == pytest.approx(expected, rel=0.02)


def test_parallel_enc_grows_with_tau_and_series_falls():
    def one(tau, series):
        transfer = shaper.ideal_crrc(tau, 2)
        source = transfer * (S * 12.0) if series else transfer
        return shaper.enc(transfer, {"x": (source, lambda f: 1e-18 + 0 * f)})[0]
    assert one(80.0, False) > one(40.0, False)
    assert one(80.0, True) < one(40.0, True)


def test_rational_arithmetic():
    first = 1 / (1 + S * 2.0)
    assert (first * (1 + S * 2.0)).at(1j) == pytest.approx(1.0)
    assert (first + first - first).at(0.5) == pytest.approx(1 / 2.0)


# TRIM SEARCH
@pytest.mark.parametrize("target, expected", [(119.9, 3), (120.0, 4), (200.0, 7), (90.0, 0)])
def test_peaking_search_keeps_a_bit_while_at_or_under_target(target, expected):
    peaking = [100 + 5 * code for code in range(8)]  # 100 ... 135 ns
    assert channel.search(lambda code: peaking[code], 3, target, True) == expected


@pytest.mark.parametrize("target, expected", [(7.8, 1), (8.0, 1), (8.01, 0), (7.0, 3)])
def test_gain_search_keeps_a_bit_while_at_or_over_target(target, expected):
    gains = [8.4, 8.0, 7.6, 7.2]
    assert channel.search(lambda code: gains[code], 2, target, False) == expected


# BAD INPUT
def test_no_c_det_stops_the_tool(tmp_path):
    specification = spec_with(tmp_path, "C_det 12 pF", "detector capacitance")
    with pytest.raises(DesignError, match="C_det"):
        channel.c_det_from(specification)
    assert channel.c_det_from(specification, 6.0) == 6.0
    with pytest.raises(DesignError):
        channel.c_det_from(specification, 0.0)


def test_no_c_det_leaves_the_design_file_as_it_was(tmp_path):
    spec_with(tmp_path, "C_det 12 pF", "detector capacitance")
    out = tmp_path / "pad_channel.toml"
    out.write_text("kept\n")
    assert channel.main(["--spec", str(tmp_path / "limits.toml"), "--out", str(out)]) == 1
    assert out.read_text() == "kept\n"


def test_corner_without_tables_leaves_the_design_file_as_it_was(tmp_path):
    out = tmp_path / "pad_channel.toml"
    out.write_text("kept\n")
    assert channel.main(["--tables", str(tmp_path / "none"), "--out", str(out)]) == 1
    assert out.read_text() == "kept\n"


@pytest.fixture(scope="module")
def built():
    if not (TABLES / "tt" / "table.npz").is_file():
        pytest.fail("build/tables is missing: make tables runs before the tests")
    specification = spec.load(SPEC)
    return specification, {corner.name: tables.load(TABLES, corner.name) for corner in specification.corners}


def test_power_limit_that_leaves_no_input_current_stops_the_tool(tmp_path, built):
    _, corner_tables = built
    specification = spec_with(tmp_path, "max = 2.0\nunit = \"mW\"", "max = 0.3\nunit = \"mW\"")
    currents = channel.bias_currents(ROOT / "design/bias_gen.toml")
    chars = {name: CHARACTERISED for name in corner_tables}
    with pytest.raises(DesignError, match="no input current"):
        channel.choose_sizes(corner_tables, currents, chars, specification)


def test_length_outside_the_tables_stops_the_tool(built, monkeypatch):
    _, corner_tables = built
    monkeypatch.setitem(channel.AMPLIFIERS, 1, dict(channel.AMPLIFIERS[1], l=0.3))
    with pytest.raises(DesignError, match="not in the tt table"):
        channel.size_amplifier(corner_tables["tt"], 1, 0.95, 10e-6, 1.8)


def test_levels_without_room_stop_the_tool():
    specification = spec.load(SPEC)
    good = {"v0": 0.86, "v_a1": 0.865, "mf_gate_margin_v": 0.4}
    for change in ({}, {"v_a1": 0.879}, {"v_a1": 0.841}, {"mf_gate_margin_v": 0.26}):
        channel.check_levels({"tt": dict(good, **change)}, specification)
    for change in ({"v_a1": 0.881}, {"v_a1": 0.839}, {"mf_gate_margin_v": 0.24}):
        with pytest.raises(DesignError, match="no room"):
            channel.check_levels({"tt": dict(good, **change)}, specification)


# COMMITTED DESIGN
def test_committed_design_predicts_every_corner():
    design = tomllib.loads(DESIGN.read_text())
    corners = [corner.name for corner in spec.load(SPEC).corners]
    assert sorted(design["prediction"]) == sorted(corners)
    for name in corners:
        prediction = design["prediction"][name]
        assert set(prediction["enc_source"]) == ENC_LINES, name
        total = math.sqrt(sum(value ** 2 for value in prediction["enc_source"].values()))
        assert total == pytest.approx(prediction["enc_e"], rel=1e-3), name
        assert len(prediction["peaking_ns_by_code"]) == 8 and len(prediction["gain_mv_fc_by_code"]) == 4
        assert prediction["peaking_ns_by_code"] == sorted(prediction["peaking_ns_by_code"]), name
        for device in ("M1", "M2", "A1_MIN", "A2_MIN", "A3_MIN"):
            assert prediction["device"][device]["gm_s"] > 0 and prediction["device"][device]["id_a"] > 0


def test_baseline_sigma_is_largest_at_gain_code_zero():
    # Code 0 has the smallest R_in3, so the offsets of the stages reach the output with the most gain.
    design = tomllib.loads(DESIGN.read_text())
    for name, prediction in design["prediction"].items():
        if prediction["gtrim"] == 0:
            assert prediction["baseline_sigma_gain0_mv"] == pytest.approx(prediction["baseline_sigma_mv"]), name
        else:
            assert prediction["baseline_sigma_gain0_mv"] > 1.02 * prediction["baseline_sigma_mv"], name


def test_committed_design_has_no_odd_fingers_and_no_multiplier():
    design = tomllib.loads(DESIGN.read_text())
    for device in design["device"]:
        if device["type"].endswith("fet_01v8"):
            assert device["nf"] % 2 == 0, device["name"]
    netlist = (ROOT / "cells/pad_channel.spice").read_text().lower()
    assert " m=" not in netlist and " mult=" not in netlist


# SWING PLAN
def node(rest, up=0.3, down=0.0, floor=0.2, ceiling=1.6):
    """One node of swing(), its margins worked out the same way."""
    def margin(values):
        return min(min(value - floor, ceiling - value) for value in values)

    stretch = channel.STRETCH
    return {"rest": rest, "floor": floor, "ceiling": ceiling, "up_v": up, "down_v": down,
            "margin_rest": margin([rest]), "margin_full_scale": margin([rest + up, rest - down]),
            "margin_wide": margin([rest + stretch * up, rest - stretch * down])}


def roomy(**changes):
    return dict({name: node(0.9) for name in channel.NODES}, **changes)


def reversed_dict(values):
    return dict(reversed(list(values.items())))


SIZE = {"pole_zero": {"cf_units": 4}, "gains": {"g1": 4.0, "k2": 2.0, "k3": 2.1}}


@pytest.fixture(scope="module")
def design_point(built):
    specification, corner_tables = built
    currents = channel.bias_currents(ROOT / "design/bias_gen.toml")
    chars = {name: CHARACTERISED for name in corner_tables}
    size, fit = channel.choose_sizes(corner_tables, currents, chars, specification)
    size = channel.complete(corner_tables, currents, chars, specification, size, fit)
    corner = specification.corner(channel.DESIGN_CORNER)
    op = channel.operating_point(corner_tables[corner.name], corner, currents[corner.name], chars[corner.name], size)
    return op, size


def test_out_node_is_the_input_transfer(design_point):
    op, size = design_point
    model = channel.chain(op, size, 3, 1)
    assert set(model["nodes"]) == {"csa_out", "s1", "s2", "out"}
    times, expected = shaper.impulse(model["input"])
    _, found = shaper.impulse(model["nodes"]["out"])
    for index in (400, 1200, 2000, 3000):  # 40, 120, 200 and 300 ns
        assert found[index] == pytest.approx(expected[index], rel=1e-9, abs=1e-9), times[index]


@pytest.mark.parametrize("key, least", [("margin_rest", 0.15), ("margin_full_scale", 0.15), ("margin_wide", 0.0)])
def test_each_margin_fails_just_under_its_least(key, least):
    plan = roomy()
    for value, fails in ((least - 0.001, True), (least + 0.001, False)):
        plan["s2"] = dict(node(0.9), **{key: value})
        problems = channel.swing_problems({"ss_cold": plan})
        assert bool(problems) == fails, value
        if fails:
            assert problems[0]["node"] == "s2" and problems[0]["corner"] == "ss_cold"
            assert problems[0]["missing_v"] == pytest.approx(0.001)


def test_nan_margin_is_a_problem():
    plan = roomy(out=dict(node(0.9), margin_wide=math.nan))
    assert [problem["node"] for problem in channel.swing_problems({"tt": plan})] == ["out"]


def test_missing_margin_is_a_problem():
    plan = roomy()
    del plan["s1"]["margin_full_scale"]
    assert [problem["node"] for problem in channel.swing_problems({"tt": plan})] == ["s1"]


def test_room_scale_takes_the_binding_corner_in_either_order():
    # tt: (0.6 - 0.15) / 0.5 = 0.9 on the way up; ss_cold: 1.0 / (1.25 * 0.9) = 0.889 on the way down
    nodes = {"tt": node(1.0, up=0.5), "ss_cold": node(1.2, up=0.1, down=0.9)}
    assert channel.room_scale(nodes) == pytest.approx(1 / 1.125)
    assert channel.room_scale(reversed_dict(nodes)) == pytest.approx(1 / 1.125)
    assert channel.room_scale({"tt": node(1.0, up=0.5)}) == pytest.approx(0.9)
    assert channel.room_scale({"tt": node(1.0, up=0.0)}) == math.inf


@pytest.mark.parametrize("floor_b, expected", [
    (0.3, 0.45),     # tt needs 0.40, ss_cold allows 0.55: reserve of 0.05
    (0.42, 0.415),   # ss_cold allows 0.43: the middle
])
def test_level_shift_takes_the_binding_corners_in_either_order(floor_b, expected):
    # tt: 1.0 - (1.6 - 1.25 * 0.8) = 0.40 at least; ss_cold: 1.1 - (floor + 0.25) at most
    nodes = {"tt": node(1.0, up=0.8), "ss_cold": node(1.1, down=0.1, floor=floor_b, ceiling=1.7)}
    for order in (nodes, reversed_dict(nodes)):
        shift, corner, missing = channel.level_shift(order)
        assert shift == pytest.approx(expected) and corner == "tt" and missing == 0.0


def test_level_shift_that_does_not_fit():
    nodes = {"tt": node(1.0, up=0.8), "ss_cold": node(1.1, down=0.1, floor=0.5, ceiling=1.7)}
    for order in (nodes, reversed_dict(nodes)):
        shift, corner, missing = channel.level_shift(order)
        assert shift is None and corner == "tt" and missing == pytest.approx(0.05)


def test_out_slope():
    assert channel.out_slope([]) is None
    assert channel.out_slope([(0.1, 0.6)]) is None
    assert channel.out_slope([(0.1, 0.6), (0.1, 0.55)]) is None
    assert channel.out_slope([(0.1, 0.6), (0.2, 0.7)]) is None
    assert channel.out_slope([(0.1, 0.6), (0.2, 0.4)]) == pytest.approx(-2.0)
    assert channel.out_slope([(0.2, 0.4), (0.1, 0.6)]) == pytest.approx(-2.0)
    # the last attempt against the latest one at another dv2
    assert channel.out_slope([(0.1, 0.6), (0.2, 0.4), (0.2, 0.38)]) == pytest.approx(-2.2)
    assert channel.out_slope([(0.2, 0.38), (0.2, 0.4), (0.1, 0.6)]) == pytest.approx(-2.0)


def test_replan_with_room_is_none():
    assert channel.replan(dict(channel.PLAN_START), {"tt": roomy(), "ss_cold": roomy()}, SIZE) is None


def test_s1_rest_outside_its_margin_stops_the_plan():
    plans = {"tt": roomy(), "ss_cold": roomy(s1=node(0.3))}
    with pytest.raises(DesignError, match="s1 at ss_cold lacks 0.050 V for its rest"):
        channel.replan(dict(channel.PLAN_START), plans, SIZE)


def test_s1_without_room_at_full_scale_lowers_g1():
    plan = dict(channel.PLAN_START)
    new = channel.replan(plan, {"tt": roomy(s1=node(0.9, up=0.6)), "ss_cold": roomy()}, SIZE)
    assert new["g1"] == pytest.approx(plan["g1"] * 0.97 * 0.55 / 0.6)
    assert {key: new[key] for key in ("k2", "dv2", "cf_extra")} == {key: plan[key] for key in ("k2", "dv2", "cf_extra")}


def test_g1_under_its_least_stops_the_plan():
    plans = {"tt": roomy(s1=node(0.9, up=1.2)), "ss_cold": roomy(s1=node(0.9, up=0.6))}
    with pytest.raises(DesignError, match="s1 at tt .* under 2"):
        channel.replan(dict(channel.PLAN_START), plans, SIZE)


@pytest.mark.parametrize("out, slope, step", [
    (node(1.3, up=0.4), -2.0, 0.15),        # lowered by 0.30
    (node(1.3, up=0.4), None, 0.3 / 6.3),   # -K3 (1 + K2) without a slope
    (node(0.3), -2.0, -0.1),                # raised by 0.20, to 0.05 above the least that ss_cold allows
])
def test_out_without_room_moves_dv2(out, slope, step):
    plan = dict(channel.PLAN_START)
    new = channel.replan(plan, {"tt": roomy(out=out), "ss_cold": roomy()}, SIZE, slope)
    assert new["dv2"] - plan["dv2"] == pytest.approx(step)
    assert new["g1"] == plan["g1"] and new["k2"] == plan["k2"]


def test_settled():
    rests = {1: 0.9, 2: 1.2, 3: 0.7}
    assert not channel.settled(None, rests)
    assert channel.settled(rests, {**rests, 3: 0.7 + 0.0299})
    assert not channel.settled(rests, {**rests, 3: 0.7 + 0.0301})
    assert not channel.settled(rests, {**rests, 3: 0.7 - 0.0301})
    assert not channel.settled(rests, {1: 0.9, 2: 1.2})
    assert not channel.settled({1: 0.9, 2: 1.2}, rests)


def test_output_rests_follow_the_a2_level():
    plan = roomy(s2=node(1.1), out=node(0.7))
    assert channel.output_rests(plan, 0.1, SIZE, -3.0) == pytest.approx({1: 0.9, 2: 1.1 + 0.3, 3: 0.7 - 0.3})
    assert channel.output_rests(plan, 0.1, SIZE)[3] == pytest.approx(0.7 - 0.63)
    assert channel.output_rests(plan, 0.0, SIZE) == pytest.approx({1: 0.9, 2: 1.1, 3: 0.7})


def stage_drive(source=2.5, sink=2.5):
    return {"source_a": 50e-6, "sink_a": 50e-6, "peak_source_a": 20e-6, "peak_sink_a": 20e-6,
            "ratio_source": source, "ratio_sink": sink}


def test_check_drive():
    good = {"a1": stage_drive(), "a3": stage_drive()}
    channel.check_drive({"ss_cold": {"drive": good}})
    channel.check_drive({"ss_cold": {"drive": dict(good, a3=stage_drive(sink=2.001))}})
    with pytest.raises(DesignError, match="a3 can sink"):
        channel.check_drive({"ss_cold": {"drive": dict(good, a3=stage_drive(sink=1.999))}})
    weak = {"a1": stage_drive(source=1.999), "a3": stage_drive(source=3.0)}
    for drives in (weak, reversed_dict(weak)):
        with pytest.raises(DesignError, match="a1 can source") as caught:
            channel.check_drive({"ss_cold": {"drive": drives}})
        assert "a3" not in str(caught.value)


def test_check_drive_without_the_corner_or_the_drive():
    with pytest.raises(DesignError, match="ss_cold"):
        channel.check_drive({"tt": {"drive": {"a1": stage_drive()}}})
    with pytest.raises(DesignError, match="ss_cold"):
        channel.check_drive({"ss_cold": {"levels": {}}})


@pytest.mark.parametrize("gain", [0.0, -7.8, math.nan])
def test_swing_without_a_positive_gain_stops_the_tool(gain):
    with pytest.raises(DesignError, match="no positive gain"):
        channel.swing({"corner": "tt"}, SIZE, 3, 1, gain)


# PLAN LOOP
@pytest.fixture
def plan_loop(built, monkeypatch):
    """sized() with the characterisation and the sizing stubbed, so that only the plan loop runs."""
    monkeypatch.setattr(channel, "characterise", lambda *args: CHARACTERISED)
    monkeypatch.setattr(channel, "within_power", lambda *args: SIZE)
    monkeypatch.setattr(channel, "bias_branch_sigma", lambda *args: pytest.fail("the plan loop was left"))


def run_main(tmp_path):
    out = tmp_path / "pad_channel.toml"
    out.write_text("kept\n")
    code = channel.main(["--spec", str(SPEC), "--tables", str(TABLES), "--bias", str(ROOT / "design/bias_gen.toml"),
                         "--out", str(out)])
    return code, out.read_text()


def test_no_room_leaves_the_design_file_as_it_was(tmp_path, monkeypatch, capsys, plan_loop):
    monkeypatch.setattr(channel, "swing_plans", lambda *args: {"tt": roomy(out=node(1.5))})

    def no_room(*args):
        raise DesignError("the swing plan finds no room: out at tt lacks 0.100 V")

    monkeypatch.setattr(channel, "replan", no_room)
    assert run_main(tmp_path) == (1, "kept\n")
    assert "finds no room: out at tt" in capsys.readouterr().err


def test_rests_that_never_settle_leave_the_design_file_as_it_was(tmp_path, monkeypatch, capsys, plan_loop):
    # every attempt has room, but s1's rest moves 50 mV each time
    calls = []

    def swing_plans(*args):
        calls.append(None)
        return {"tt": roomy(s1=node(0.9 + 0.05 * (len(calls) % 2)))}

    monkeypatch.setattr(channel, "swing_plans", swing_plans)
    assert run_main(tmp_path) == (1, "kept\n")
    assert "do not settle" in capsys.readouterr().err
