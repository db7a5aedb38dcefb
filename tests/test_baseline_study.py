import math
from pathlib import Path

import pytest

from dumpling_bias import baseline_study as study
from dumpling_bias.errors import DesignError
from dumpling_bias.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/baseline_study"
CORNER = Corner(name="tt", process="tt", vdd=1.8, temp=27.0)
CARDS = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".include /kit/continuous/models_fet.spice"]


def sample_log():
    return (CASES / "sample.txt").read_text()


def design(**changes):
    prediction = {"trim": 3, "gtrim": 1, "baseline_sigma_mv": 9.6271,
                  "baseline_source_mv": {"a1": 5.23676, "a2": 6.36456, "a3": 4.73366, "bias_shared": 1.53045}}
    prediction.update(changes)
    return {"prediction": {"tt": prediction}}


# STATISTICS
def test_sigma_of_a_known_set():
    mean, sigma = study.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert study.spread([4.0, 3.0, 2.0, 1.0]) == pytest.approx((mean, sigma))


def test_sigma_needs_three_samples():
    assert study.spread([0.70, 0.71, 0.72])[1] == pytest.approx(0.01)
    with pytest.raises(DesignError):
        study.spread([0.70, 0.71])


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_non_finite_sample_fails(bad):
    with pytest.raises(DesignError):
        study.spread([0.70, bad, 0.72])


def test_sigma_band_of_forty_samples():
    # chi-square quantiles of 39 degrees of freedom, 25.695 and 54.572
    low, high = study.sigma_band(10.0, 40)
    assert low == pytest.approx(10 * math.sqrt(39 / 54.572), rel=1e-4)
    assert high == pytest.approx(10 * math.sqrt(39 / 25.695), rel=1e-4)


def test_sigma_band_limits():
    study.sigma_band(1.0, 3)
    with pytest.raises(DesignError):
        study.sigma_band(1.0, 2)
    with pytest.raises(DesignError):
        study.sigma_band(1.0, 40, confidence=1.0)


def test_summary_in_millivolts():
    nominal = dict.fromkeys(study.FIGURES, 0.7)
    results = {seed: dict.fromkeys(study.FIGURES, value) for seed, value in ((1, 0.70), (2, 0.71), (3, 0.72))}
    rows = study.summary(nominal, results, [1, 2, 3])
    assert rows["baseline"]["nominal_mv"] == pytest.approx(700.0)
    assert rows["baseline"]["mean_mv"] == pytest.approx(710.0)
    assert rows["baseline"]["sigma_mv"] == pytest.approx(10.0)
    low, high = rows["baseline"]["band_mv"]
    assert low < 10.0 < high


# SAMPLES
def test_missing_sample_fails():
    results = {seed: dict.fromkeys(study.FIGURES, 0.7) for seed in (1, 2, 4)}
    with pytest.raises(DesignError, match="seed 3"):
        study.collect(results, [1, 2, 3, 4])


def test_missing_figure_of_a_sample_fails():
    results = {seed: dict.fromkeys(study.FIGURES, 0.7) for seed in (1, 2, 3)}
    del results[2]["a1_level"]
    with pytest.raises(DesignError, match="a1_level for mismatch seed 2"):
        study.collect(results, [1, 2, 3])


def test_collect_keeps_seed_order():
    results = {seed: dict.fromkeys(study.FIGURES, seed / 10) for seed in (3, 1, 2)}
    assert study.collect(results, [1, 2, 3])["baseline"] == [0.1, 0.2, 0.3]


def test_failed_sample_fails_the_study():
    def run(seed):
        if seed == 2:
            raise DesignError("ngspice failed in build/baseline_study/tt/seed2: op simulation(s) aborted")
        return seed

    with pytest.raises(DesignError, match="tt seed 2: ngspice failed"):
        study.run_all({("tt", seed): (run, seed) for seed in (1, 2, 3)})
    assert study.run_all({("tt", seed): (run, seed) for seed in (1, 3)}) == {("tt", 1): 1, ("tt", 3): 3}


# PARSE
def test_parse_reads_a_sample_log():
    values = study.figures(sample_log())
    assert set(values) == set(study.FIGURES)
    assert values["baseline"] == pytest.approx(0.71313298676)
    assert values["a1_level"] == pytest.approx(-9.049482477e-03)


def test_garbled_output_fails():
    with pytest.raises(DesignError, match="no number"):
        study.figures((CASES / "garbled.txt").read_text())
    with pytest.raises(DesignError):
        study.figures(sample_log().replace("baseline = 7.1313298676e-01", "baseline = nan"))


def test_missing_value_fails():
    text = "\n".join(line for line in sample_log().split("\n") if not line.startswith("level_vr3"))
    with pytest.raises(DesignError, match="level_vr3"):
        study.figures(text)
    with pytest.raises(DesignError):
        study.figures("")


def test_value_printed_twice_must_agree():
    text = sample_log()
    assert study.figures(text + "baseline = 7.1313298676e-01\n")["baseline"] == pytest.approx(0.71313298676)
    with pytest.raises(DesignError, match="twice"):
        study.figures(text + "baseline = 7.2e-01\n")


def test_nodes_of_the_nominal_log():
    found = study.nodes((CASES / "nominal.txt").read_text())
    assert found["xdut.vg1"] == pytest.approx(0.87420231555)
    assert found["in"] == pytest.approx(0.88191803471)
    assert "out" in found and "xdut.xbias.na" in found
    for driven in ("vdd", "vss", "trim0", "gtrim1", "vdd#branch", "baseline", "a1_level"):
        assert driven not in found
    assert not any("#" in name for name in found)


def test_nominal_log_without_dut_nodes_fails():
    with pytest.raises(DesignError, match="no node of Xdut"):
        study.nodes("in = 8.8e-01\nout = 7.2e-01\n")


# PREDICTION AND PINS
def test_prediction_of_a_corner():
    found = study.predicted(design(), "tt")
    assert (found["trim"], found["gtrim"], found["sigma_mv"]) == (3, 1, 9.6271)
    assert found["sources_mv"]["a2"] == 6.36456


def test_trim_codes_just_past_their_range_fail():
    assert study.predicted(design(trim=7, gtrim=3), "tt")["trim"] == 7
    with pytest.raises(DesignError):
        study.predicted(design(trim=8), "tt")
    with pytest.raises(DesignError):
        study.predicted(design(gtrim=4), "tt")


@pytest.mark.parametrize("sigma", [None, "9.6", -0.1, math.nan, True])
def test_garbled_predicted_sigma_fails(sigma):
    broken = design(baseline_sigma_mv=sigma)
    if sigma is None:
        del broken["prediction"]["tt"]["baseline_sigma_mv"]
    with pytest.raises(DesignError):
        study.predicted(broken, "tt")


def test_corner_without_prediction_fails():
    with pytest.raises(DesignError, match="ss_hot"):
        study.predicted(design(), "ss_hot")


@pytest.mark.parametrize("trim, gtrim, high", [(3, 1, {"trim0", "trim1", "gtrim0"}), (6, 3, {"trim1", "trim2", "gtrim0", "gtrim1"}),
                                               (1, 0, {"trim0"}), (0, 2, {"gtrim1"})])
def test_pin_levels(trim, gtrim, high):
    levels = study.pin_levels(trim, gtrim)
    assert set(levels) == set(study.PINS)
    assert {pin for pin, level in levels.items() if level} == high


# DECKS
def test_mismatch_switch():
    assert study.switch_mismatch(CARDS)[0] == ".param MC_MM_SWITCH=1"
    assert CARDS[0] == ".param MC_MM_SWITCH=0"
    with pytest.raises(DesignError):
        study.switch_mismatch(CARDS[1:])
    with pytest.raises(DesignError):
        study.switch_mismatch(CARDS + [".param mc_mm_switch = 0"])


def test_sample_and_nominal_decks(monkeypatch):
    monkeypatch.chdir(ROOT)
    pins = study.pin_levels(3, 1)
    nominal = study.deck(CORNER, pins, cards=CARDS)
    assert ".param MC_MM_SWITCH=0" in nominal.split("\n")
    assert "print all" in nominal and ".nodeset" not in nominal

    sample = study.deck(CORNER, pins, 7, {"in": 0.88, "xdut.vg1": 0.874}, CARDS).split("\n")
    assert ".param MC_MM_SWITCH=1" in sample and ".param MC_MM_SWITCH=0" not in sample
    assert ".option seed=7" in sample
    assert ".nodeset v(xdut.vg1)=0.874" in sample
    assert "print all" not in sample
    assert "Vtrim1 trim1 0 dc {vdd}" in sample and "Vtrim2 trim2 0 dc 0" in sample
    assert "print " + " ".join(study.FIGURES) in sample


def test_study_needs_three_samples_and_a_positive_seed():
    with pytest.raises(DesignError, match="at least 3"):
        study.study(["tt"], samples=2)
    with pytest.raises(DesignError, match="seeds start at 1"):
        study.study(["tt"], first_seed=0)


def test_transient_fallback_is_no_operating_point():
    with pytest.raises(DesignError, match="transient fallback"):
        study.figures((CASES / "transient_op.txt").read_text())


@pytest.mark.parametrize("option", ["--seed", "--samples"])
@pytest.mark.parametrize("value", ["0", "-3", "2.5", "forty", "", "1e3"])
def test_seed_and_sample_count_must_be_positive_whole_numbers(option, value, capsys):
    with pytest.raises(SystemExit) as stop:
        study.main([option, value, "--out", "build/test_baseline_study_never_written"])
    assert stop.value.code == 2
    assert f"argument {option}: {value!r} is not a positive whole number" in capsys.readouterr().err


def test_seed_and_sample_count_just_inside():
    assert study.positive_whole("1") == 1 and study.positive_whole("40") == 40
