from pathlib import Path

from dumpling_bias import review, tables

TABLES = Path(__file__).resolve().parents[1] / "build/tables"


def test_pfet_mf_gate_below_ground_at_slow_cold():
    figures = review.level_cases(tables.load(TABLES, "ss_cold"))
    assert figures["pfet_mf_gate_v"] < 0 < figures["nfet_mf_gate_v"] < 1.8
    assert figures["pfet_mf_gate_v"] < figures["pfet_mf_gate_wide_v"]
    assert figures["nfet_pair_tail_room_v"] < 0.1
    assert figures["sparse_pfet_pair_tail_room_peak_v"] < 0 < figures["sparse_pfet_pair_tail_room_v"]


def test_nfet_mf_recovers_faster_than_pfet():
    figures = review.recovery_case(tables.load(TABLES, "tt"))
    # a saturated pfet gives about I_rep / C_F, 5 nA / 0.6 pF = 8.3 mV/us
    assert 5 < figures["pfet_mf_slew_mv_us"] < 12
    assert figures["nfet_mf_slew_mv_us"] > 20 * figures["pfet_mf_slew_mv_us"]


def test_missing_tables_fail(tmp_path, capsys):
    assert review.main(["--tables", str(tmp_path)]) == 1
    assert "review:" in capsys.readouterr().err
