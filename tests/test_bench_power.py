import pytest

from benchrun import CASES, ROOT, close, run_bench
from dumpling_bias.errors import DesignError

POWER = ROOT / "benches/power.sp"
BASELINE = ROOT / "benches/baseline.sp"
POWER_FIGURES = ("power_mw", "mf_gate_margin_v", "supply_ua")
SUPPLY = CASES / "ideal_supply.spice"


# POWER BENCH
@pytest.mark.parametrize("load, gate", [(2.4e3, 1.4), (1.2e3, 1.55)])
def test_power_and_gate_margin_against_hand_values(tmp_path, load, gate):
    figures = run_bench(POWER, SUPPLY, POWER_FIGURES, tmp_path, params={"ideal_load": load, "ideal_gate": gate})
    assert close(figures["supply_ua"], 1e6 * 1.8 / load, 1e-4)
    assert close(figures["power_mw"], 1e3 * 1.8 ** 2 / load, 1e-4)
    assert close(figures["mf_gate_margin_v"], 1.8 - gate, 1e-4)


def test_power_follows_the_supply_of_the_corner(tmp_path):
    figures = run_bench(POWER, SUPPLY, POWER_FIGURES, tmp_path, params={"vdd": 1.62})
    assert close(figures["power_mw"], 1e3 * 1.62 ** 2 / 2.4e3, 1e-4)
    assert close(figures["mf_gate_margin_v"], 1.62 - 1.62 * 1.4 / 1.8, 1e-4)


def test_power_without_the_mf_gate_net_fails(tmp_path):
    with pytest.raises(DesignError, match="ngspice failed"):
        run_bench(POWER, CASES / "ideal_supply_no_gate.spice", POWER_FIGURES, tmp_path)


# BASELINE BENCH
@pytest.mark.parametrize("level", [0.5, 0.62])
def test_baseline_is_the_output_at_rest_at_codes_zero(tmp_path, level):
    figures = run_bench(BASELINE, SUPPLY, ("baseline_mv",), tmp_path, params={"ideal_baseline": level})
    assert close(figures["baseline_mv"], 1e3 * level, 1e-6)


def test_baseline_without_a_printed_figure_fails(tmp_path):
    with pytest.raises(DesignError, match="no value for baseline_sigma"):
        run_bench(BASELINE, SUPPLY, ("baseline_mv", "baseline_sigma"), tmp_path)
