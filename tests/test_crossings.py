import pytest

from dumpling_bias import crossings
from dumpling_bias.errors import DesignError


def test_verdict_just_past_each_limit():
    assert crossings.verdict(0.9801) and crossings.verdict(1.0199)
    assert not crossings.verdict(0.9799)
    assert not crossings.verdict(1.0201)


def test_crossings_lie_outside_the_corner_list():
    names = {(corner.process, corner.vdd, corner.temp, corner.res) for corner in crossings.CROSSINGS}
    assert ("ss", 1.62, -40, "high") in names and ("ff", 1.62, 85, "low") in names
    assert ("ss", 1.8, 27, "low") in names and ("ff", 1.8, 27, "high") in names


def test_bench_without_cell_include_fails(tmp_path):
    bench = tmp_path / "startup.sp"
    bench.write_text("* start-up\nVdd vdd 0 1.8\n.end\n")
    with pytest.raises(DesignError, match="no include"):
        crossings.deck(crossings.CROSSINGS[0], "1u", bench=bench)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(DesignError, match="can't be read"):
        crossings.deck(crossings.CROSSINGS[0], "1u", bench=tmp_path / "none.sp")
