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
ENC_LINES = {"m1_white", "m1_flicker", "m2", "gate_lines", "m5", "mf", "mzero", "r1", "r_in2", "r_f2", "r_stage3", "holder",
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


def test_no_c_det_leaves_the_design_file_as_it_was(tmp_path, capsys):
    spec_with(tmp_path, "C_det 12 pF", "detector capacitance")
    out = tmp_path / "pad_channel.toml"
    out.write_text("kept\n")
    assert channel.main(["--spec", str(tmp_path / "limits.toml"), "--out", str(out)]) == 1
    assert "no C_det in the enc row" in capsys.readouterr().err
    assert out.read_text() == "kept\n"


def test_corner_without_tables_leaves_the_design_file_as_it_was(tmp_path, capsys):
    out = tmp_path / "pad_channel.toml"
    out.write_text("kept\n")
    assert channel.main(["--spec", str(SPEC), "--tables", str(tmp_path / "none"), "--out", str(out)]) == 1
    assert f"no table for corner 'tt' in {tmp_path / 'none'}" in capsys.readouterr().err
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


def test_wrong_kit_leaves_the_design_file_as_it_was(tmp_path, built, capsys):
    text = SPEC.read_text()
    assert 'kit = "sky130"' in text
    wrong = tmp_path / "limits.toml"
    wrong.write_text(text.replace('kit = "sky130"', 'kit = "nokit"'))
    out = tmp_path / "pad_channel.toml"
    out.write_text("kept\n")
    assert channel.main(["--spec", str(wrong), "--tables", str(TABLES), "--bias", str(ROOT / "design/bias_gen.toml"),
                         "--out", str(out)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert out.read_text() == "kept\n"


def test_length_outside_the_tables_stops_the_tool(built, monkeypatch):
    _, corner_tables = built
    monkeypatch.setitem(channel.AMPLIFIERS, 1, dict(channel.AMPLIFIERS[1], l=0.3))
    with pytest.raises(DesignError, match="not in the tt table"):
        channel.size_amplifier(corner_tables["tt"], 1, 0.95, 10e-6, 1.8)


def test_levels_without_room_stop_the_tool():
    specification = spec.load(SPEC)
    good = {"v0": 0.86, "v_a1": 0.865, "mf_gate_margin_v": 0.4, "out_vdsat": 0.15, "load_vdsat": 0.12,
            "levels": {"csa_in": 0.86, "out": 0.55}}
    channel.check_levels({"tt": good}, specification)
    # the output rest just inside and just past its room over the output nfet and under the load at full scale
    channel.check_levels({"tt": dict(good, levels={"csa_in": 0.86, "out": 0.301})}, specification)
    channel.check_levels({"tt": dict(good, levels={"csa_in": 0.86, "out": 0.729})}, specification)
    for change in ({"v_a1": 0.881}, {"v_a1": 0.839}, {"mf_gate_margin_v": 0.24},
                   {"levels": {"csa_in": 0.55, "out": 0.55}}, {"levels": {"csa_in": 0.86, "out": 0.299}},
                   {"levels": {"csa_in": 0.86, "out": 0.731}}, {"out_vdsat": 0.41}):
        with pytest.raises(DesignError, match="no room"):
            channel.check_levels({"tt": dict(good, **change)}, specification)


def test_output_room_names_the_corner():
    specification = spec.load(SPEC)
    good = {"v0": 0.86, "v_a1": 0.865, "mf_gate_margin_v": 0.4, "out_vdsat": 0.15, "load_vdsat": 0.12,
            "levels": {"csa_in": 0.86, "out": 0.36}}
    low = dict(good, levels={"csa_in": 0.86, "out": 0.25})
    with pytest.raises(DesignError, match=r"ss_cold: the output rest at 0\.250 V leaves 0\.100 V"):
        channel.check_levels({"tt": good, "ss_cold": low}, specification)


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


def test_held_baseline_hardly_moves_with_gain_code():
    # The holder leaves its own offset and V_BL's, which no gain code multiplies; the native sigma, largest at
    # code 0 where R_in3 is smallest, reaches the output divided by the loop gain.
    design = tomllib.loads(DESIGN.read_text())
    for name, prediction in design["prediction"].items():
        assert prediction["baseline_sigma_gain0_mv"] == pytest.approx(prediction["baseline_sigma_mv"], rel=0.02), name
        assert prediction["baseline_sigma_mv"] < prediction["baseline_native_mv"] / 5, name
        assert set(prediction["baseline_source_mv"]) == {"holder_ota", "v_bl", "native_residual"}, name


def test_committed_design_has_no_odd_fingers_and_no_multiplier():
    design = tomllib.loads(DESIGN.read_text())
    for device in design["device"]:
        if device["type"].endswith("fet_01v8"):
            assert device["nf"] % 2 == 0, device["name"]
    netlist = (ROOT / "cells/pad_channel.spice").read_text().lower()
    assert " m=" not in netlist and " mult=" not in netlist


# FOLD SINK
def test_fold_sink_takes_whole_pairs_of_units(built):
    """M2 sits in a common-centroid row with its two-finger diode, which takes nf in multiples of 4. Input
    currents one fold unit apart give odd and even unit counts before the rounding."""
    specification, corner_tables = built
    currents = channel.bias_currents(ROOT / "design/bias_gen.toml")
    unit = currents[channel.DESIGN_CORNER]["isrc_fold"]
    chars = {name: CHARACTERISED for name in corner_tables}
    fingers = []
    for units in (40, 41, 42, 43):
        size, _ = channel.choose_sizes(corner_tables, currents, chars, specification, input_max=units * unit)
        fingers.append(size["csa"]["m2"]["nf"])
    assert all(nf % 4 == 0 for nf in fingers), fingers
    assert fingers == sorted(fingers) and fingers[-1] - fingers[0] >= 4, fingers
