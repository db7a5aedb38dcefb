import math
from pathlib import Path

import pytest

from dumpling_bias import channel_check, models, spec
from dumpling_bias.errors import DesignError
from dumpling_bias.netlist import read_design

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/channel_check"
DESIGN = CASES / "pad_channel.toml"
SPEC = ROOT / "signoff/pad_channel.limits.toml"
SYNTHETIC_BENCHES = {"noise": CASES / "noise.sp"}


def prediction(corner="tt"):
    return channel_check.predicted(read_design(DESIGN), corner)


def matching(expected, **changes):
    """ngspice figures equal to a prediction, with the given ones changed."""
    values = {name: expected[name] for name in channel_check.device_items()}
    values.update(trim=expected["trim"], gtrim=expected["gtrim"], gain_mv_fc=7.8, v_in=0.86, v_vg1=0.86,
                  peaking_ns=expected["peaking_ns_by_code"][expected["trim"]],
                  enc_e=expected["enc_e_by_code"][expected["trim"]])
    values.update(changes)
    return values


@pytest.fixture
def stub_header(monkeypatch):
    monkeypatch.setattr(models, "header", lambda corner: f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")


# COMPARISON
@pytest.mark.parametrize("name", ["m1_gm", "a3_min_id", "peaking_ns", "enc_e"])
def test_just_inside_and_just_past_tolerance(name):
    expected = prediction()
    value = matching(expected)[name]
    # error = (predicted - ngspice) / ngspice, so ngspice = predicted / (1 + error)
    for error, passes in ((0.149, True), (0.151, False), (-0.149, True), (-0.151, False)):
        errors, worst, passed = channel_check.compare(expected, matching(expected, **{name: value / (1 + error)}))
        assert passed is passes, (name, error)
        assert worst == name
        assert errors[name] == pytest.approx(error)


def test_a1_level_just_inside_and_just_past_limit():
    expected = prediction()
    for offset, passes in ((0.0199, True), (0.0201, False), (-0.0199, True), (-0.0201, False)):
        errors, worst, passed = channel_check.compare(expected, matching(expected, v_vg1=0.86 + offset))
        assert passed is passes, offset
        assert worst == channel_check.LEVEL
        assert errors[channel_check.LEVEL] == pytest.approx(offset)


def test_figures_are_judged_at_the_code_the_bench_chose():
    expected = prediction()
    assert expected["trim"] == 6
    at_seven = matching(expected, trim=7, peaking_ns=131.0, enc_e=632.0)
    assert channel_check.compare(expected, at_seven)[2]
    # the same figures at the predicted code lie 3.8 % and 0.6 % off
    errors = channel_check.compare(expected, matching(expected, peaking_ns=131.0, enc_e=632.0))[0]
    assert errors["peaking_ns"] == pytest.approx(126.0 / 131.0 - 1)
    assert errors["enc_e"] == pytest.approx(636.0 / 632.0 - 1)


def test_worst_figure_in_both_orders():
    expected = prediction()
    first = matching(expected, m1_gm=expected["m1_gm"] / 1.08, m2_id=expected["m2_id"] / 0.95)
    second = matching(expected, m1_gm=expected["m1_gm"] / 0.95, m2_id=expected["m2_id"] / 1.08)
    assert channel_check.compare(expected, first)[1] == "m1_gm"
    assert channel_check.compare(expected, second)[1] == "m2_id"

    # 18 mV uses 90 % of the level limit, 14 % uses 93 % of the ratio limit
    level_first = matching(expected, v_vg1=0.878, enc_e=636.0 / 1.13)
    ratio_first = matching(expected, v_vg1=0.878, enc_e=636.0 / 1.14)
    assert channel_check.compare(expected, level_first)[1] == channel_check.LEVEL
    assert channel_check.compare(expected, ratio_first)[1] == "enc_e"


def test_worst_corner_in_both_orders():
    low = {"errors": {"m1_gm": 0.05, channel_check.LEVEL: 0.002}, "worst": "m1_gm"}
    high = {"errors": {"m1_gm": -0.02, channel_check.LEVEL: -0.012}, "worst": channel_check.LEVEL}
    assert channel_check.worst_corner({"tt": low, "ss": high}) == "ss"
    assert channel_check.worst_corner({"ss": high, "tt": low}) == "ss"
    assert channel_check.worst_corner({"tt": high, "ss": low}) == "tt"
    assert channel_check.worst_corner({"ss": low, "tt": high}) == "tt"


def test_no_corner_fails():
    with pytest.raises(DesignError):
        channel_check.worst_corner({})


@pytest.mark.parametrize("name", ["m2_gm", "enc_e", "peaking_ns", "v_in", "v_vg1", "trim"])
def test_missing_simulated_figure_fails(name):
    expected = prediction()
    figures = matching(expected)
    del figures[name]
    with pytest.raises(DesignError, match=f"no simulated value for {name}"):
        channel_check.compare(expected, figures)


@pytest.mark.parametrize("changes", [{"m1_id": math.nan}, {"v_vg1": math.inf}, {"enc_e": 0.0}, {"peaking_ns": -120.0},
                                     {"trim": 8}, {"trim": 2.5}, {"trim": -1}])
def test_unusable_simulated_figure_fails(changes):
    expected = prediction()
    with pytest.raises(DesignError):
        channel_check.compare(expected, matching(expected, **changes))


def test_non_positive_prediction_fails():
    expected = prediction()
    figures = matching(expected)
    expected["m2_gm"] = 0.0
    with pytest.raises(DesignError):
        channel_check.compare(expected, figures)
    expected = prediction()
    expected["peaking_ns_by_code"][6] = -1.0
    with pytest.raises(DesignError):
        channel_check.compare(expected, figures)


# PARSE
def test_parse_reads_an_ngspice_log():
    values = channel_check.parse((CASES / "op.txt").read_text(), channel_check.operating_names())
    assert values["m1_gm"] == pytest.approx(8.2168411778e-4)
    assert values["v_vg1"] == pytest.approx(0.53054031677)
    # the stand-in cell biased M1 from v(vg1) through 4 kOhm, so its four fingers sum to that current
    assert values["m1_id"] == pytest.approx(values["v_vg1"] / 4e3, rel=1e-6)


def test_unparsed_ngspice_log_fails():
    with pytest.raises(DesignError, match="printed no value"):
        channel_check.parse((CASES / "unparsed.txt").read_text(), channel_check.operating_names())


def test_parse_needs_every_value():
    assert channel_check.parse("enc_e = 6.4e+02\ntrim = 3\n", ["enc_e"], optional=["trim"]) == {"enc_e": 640.0, "trim": 3.0}
    assert channel_check.parse("enc_e = 6.4e+02\n", ["enc_e"], optional=["trim"]) == {"enc_e": 640.0}
    with pytest.raises(DesignError):
        channel_check.parse("peaking_ns = 1.2e+02\n", ["peaking_ns", "gtrim"])
    with pytest.raises(DesignError):
        channel_check.parse("enc_e = inf\n", ["enc_e"])
    with pytest.raises(DesignError):
        channel_check.parse("", ["enc_e"])


# DESIGN FILE
def test_synthetic_prediction_reads():
    expected = prediction("ss")
    assert (expected["trim"], expected["gtrim"]) == (2, 1)
    assert expected["a2_min_id"] == 8.5e-6
    assert len(expected["enc_e_by_code"]) == 8


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        channel_check.check(spec.load(SPEC), tmp_path / "pad_channel.toml", simulator=pytest.fail)


def test_garbled_design_file_fails():
    with pytest.raises(DesignError, match="garbled"):
        read_design(CASES / "garbled.toml")


def test_prediction_missing_a_key_fails():
    with pytest.raises(DesignError, match="enc_e_by_code"):
        channel_check.predicted(read_design(CASES / "missing_key.toml"), "tt")


def test_non_numeric_prediction_fails():
    with pytest.raises(DesignError, match="M1.gm_s"):
        channel_check.predicted(read_design(CASES / "non_numeric.toml"), "tt")


def test_corner_without_prediction_fails():
    with pytest.raises(DesignError, match="ff_hot"):
        channel_check.predicted(read_design(DESIGN), "ff_hot")


@pytest.mark.parametrize("change", [("trim", 8), ("gtrim", 4), ("trim", 2.5), ("trim", "3"), ("peaking_ns_by_code", [120.0] * 7)])
def test_unusable_code_or_series_fails(change):
    design = read_design(DESIGN)
    design["prediction"]["tt"][change[0]] = change[1]
    with pytest.raises(DesignError):
        channel_check.predicted(design, "tt")


def test_design_without_a_predicted_device_fails():
    design = read_design(DESIGN)
    design["device"] = [device for device in design["device"] if device["name"] != "A3_MIN"]
    with pytest.raises(DesignError, match="A3_MIN"):
        channel_check.fingers(design)
    design = read_design(DESIGN)
    design["device"][0]["nf"] = 0
    with pytest.raises(DesignError, match="M1"):
        channel_check.fingers(design)


# DECKS
def test_operating_deck_sets_codes_and_sums_fingers(stub_header, tmp_path):
    netlists = [tmp_path / "bias_gen.spice", tmp_path / "pad_channel.spice"]
    for path in netlists:
        path.write_text("* cell\n")
    design = read_design(DESIGN)
    deck = channel_check.operating_deck(spec.load(SPEC).corner("tt"), design, prediction(), netlists)
    lines = deck.split("\n")
    # trim 6 and gtrim 2
    for pin, level in (("trim2", "{vdd}"), ("trim1", "{vdd}"), ("trim0", "0"), ("gtrim1", "{vdd}"), ("gtrim0", "0")):
        assert f"V{pin} {pin} 0 dc {level}" in lines
    assert "Xdut in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss pad_channel" in lines
    assert "Cdet in 0 12p" in lines and "Cout out 0 1p" in lines
    assert sum("@m.xdut.xm1_" in line and "pfet_01v8[gm]" in line for line in lines) == 4
    assert sum("@m.xdut.xm2_" in line and "nfet_01v8[id]" in line for line in lines) == 2
    assert "xm1_4" not in deck
    assert all(f'.include "{path}"' in lines for path in netlists)


def test_merged_fingers_are_probed_once():
    design = read_design(DESIGN)
    design["cell"]["merged_fingers"] = True
    assert channel_check.fingers(design)["M1"] == ("pfet_01v8", ["xm1"])
    assert channel_check.fingers(read_design(DESIGN))["M2"] == ("nfet_01v8", ["xm2_0", "xm2_1"])


def test_bench_deck_drops_its_includes(stub_header, tmp_path):
    netlists = [tmp_path / "bias_gen.spice", tmp_path / "pad_channel.spice"]
    for path in netlists:
        path.write_text("* cell\n")
    deck = channel_check.bench_deck(spec.load(SPEC).corner("ss_cold"), CASES / "pulse.sp", netlists)
    lines = deck.split("\n")
    assert lines[0] == "pulse bench at ss_cold"
    assert ".temp -40" in lines
    assert [line for line in lines if line.startswith(".include")] == [f'.include "{path}"' for path in netlists]
    assert "print peaking_ns" in lines


def test_missing_bench_or_netlist_fails(stub_header, tmp_path):
    netlist = tmp_path / "pad_channel.spice"
    netlist.write_text("* cell\n")
    corner = spec.load(SPEC).corner("tt")
    with pytest.raises(DesignError, match="can't be read"):
        channel_check.bench_deck(corner, tmp_path / "pulse.sp", [netlist])
    with pytest.raises(DesignError, match="netlist not found"):
        channel_check.bench_deck(corner, CASES / "pulse.sp", [netlist, tmp_path / "bias_gen.spice"])


def test_simulate_reads_its_two_runs(stub_header, monkeypatch, tmp_path):
    logs = {"op": (CASES / "op.txt").read_text(),
            "noise": "enc_e = 6.3e+02\npeaking_ns = 1.19e+02\ngain_mv_fc = 7.7\ntrim = 4\ngtrim = 1\n"}
    runs = []

    def run(deck, folder, name):
        runs.append((Path(folder).relative_to(tmp_path).as_posix(), deck.split("\n")[0]))
        return logs[name]
    monkeypatch.setattr(channel_check.tables, "run", run)
    netlists = [tmp_path / "bias_gen.spice", tmp_path / "pad_channel.spice"]
    for path in netlists:
        path.write_text("* cell\n")

    corner = spec.load(SPEC).corner("tt")
    values = channel_check.simulate(corner, read_design(DESIGN), prediction(), tmp_path, netlists, SYNTHETIC_BENCHES)
    assert runs == [("tt/op", "pad_channel operating point at tt"), ("tt/noise", "noise bench at tt")]
    assert (values["trim"], values["peaking_ns"], values["enc_e"]) == (4.0, 119.0, 630.0)
    assert values["m2_id"] == pytest.approx(2.1272421834e-05)

    logs["noise"] = "enc_e = 6.3e+02\npeaking_ns = 1.19e+02\ntrim = 4\ngtrim = 1\n"
    with pytest.raises(DesignError, match="gain_mv_fc"):
        channel_check.simulate(corner, read_design(DESIGN), prediction(), tmp_path, netlists, SYNTHETIC_BENCHES)


# COMMAND LINE
def fake(changes=None):
    """A simulator that returns the prediction itself, with the given figures changed at the given corner."""
    def simulator(corner, design, expected, folder, netlists, benches):
        return matching(expected, **(changes or {}).get(corner.name, {}))
    return simulator


@pytest.fixture
def synthetic(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(channel_check, "BENCHES", SYNTHETIC_BENCHES)
    netlist = tmp_path / "pad_channel.spice"
    netlist.write_text("* cell\n")
    return ["--spec", str(SPEC), "--design", str(DESIGN), "--netlist", str(netlist), "--out", str(tmp_path / "out")]


def test_check_passes_when_ngspice_agrees(synthetic, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(channel_check, "simulate", fake())
    assert channel_check.main(synthetic + ["--corner", "tt", "--corner", "ss"]) == 0
    output = capsys.readouterr().out
    assert "channel_check: PASS at 2 of 9 corners (tt, ss)" in output
    assert (tmp_path / "out/report.txt").read_text().startswith("model error")


def test_check_fails_at_the_corner_that_misses(synthetic, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(channel_check, "simulate", fake({"ss": {"v_vg1": 0.885}}))
    assert channel_check.main(synthetic + ["--corner", "tt", "--corner", "ss"]) == 1
    output = capsys.readouterr().out
    assert "channel_check: FAIL at ss" in output
    assert "worst: a1_level at ss, +25.0 mV" in output
    assert "MISS" in (tmp_path / "out/report.txt").read_text()


def test_check_fails_without_a_prediction_for_every_corner(synthetic, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(channel_check, "simulate", fake())
    (tmp_path / "out").mkdir()
    (tmp_path / "out/report.txt").write_text("channel_check: PASS at 9 corners\n")
    assert channel_check.main(synthetic) == 1
    assert "no complete prediction for tt_cold" in capsys.readouterr().err
    assert not (tmp_path / "out/report.txt").exists()


def test_check_fails_on_an_unknown_corner_or_a_missing_bench(synthetic, monkeypatch, tmp_path):
    monkeypatch.setattr(channel_check, "simulate", fake())
    assert channel_check.main(synthetic + ["--corner", "nokit_corner"]) == 1
    monkeypatch.setattr(channel_check, "BENCHES", {"noise": tmp_path / "noise.sp"})
    assert channel_check.main(synthetic + ["--corner", "tt"]) == 1


def test_check_fails_when_ngspice_fails(synthetic, monkeypatch):
    def broken(*arguments):
        raise DesignError("ngspice failed in build/checks/channel/tt/op: singular matrix")
    monkeypatch.setattr(channel_check, "simulate", broken)
    assert channel_check.main(synthetic + ["--corner", "tt"]) == 1


# AGAINST NGSPICE
@pytest.mark.skipif(not (ROOT / "cells/pad_channel.spice").is_file(),
                    reason="cells/pad_channel.spice is not generated yet, so the channel can't be simulated")
def test_committed_channel_at_tt_against_ngspice(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    assert channel_check.main(["--corner", "tt", "--out", str(tmp_path)]) == 0, capsys.readouterr()
