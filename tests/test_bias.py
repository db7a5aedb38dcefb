import math
import shutil
from pathlib import Path

import pytest

from dumpling_bias import bias, bias_check, spec, tables
from dumpling_bias.errors import DesignError
from dumpling_bias.netlist import read_design

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design/bias_gen.toml"
SPEC = ROOT / "signoff/pad_channel.limits.toml"
TABLES = ROOT / "build/tables"


# COMPARISON
def test_just_inside_and_just_past_tolerance():
    prediction = {"i_ref": 10e-6, "isnk_load": 10e-6}
    inside = {"i_ref": 10e-6 * 1.0999, "isnk_load": 10e-6}
    past = {"i_ref": 10e-6 * 1.1001, "isnk_load": 10e-6}
    below = {"i_ref": 10e-6, "isnk_load": 10e-6 * 0.8999}
    assert bias_check.compare(prediction, inside)[2]
    assert not bias_check.compare(prediction, past)[2]
    assert not bias_check.compare(prediction, below)[2]


def test_worst_branch_in_both_orders():
    prediction = {"a": 1.0, "b": 1.0}
    first = {"a": 1.08, "b": 0.95}
    second = {"a": 0.95, "b": 1.08}
    assert bias_check.compare(prediction, first)[1] == "a"
    assert bias_check.compare(prediction, second)[1] == "b"
    # a negative error counts by its size
    assert bias_check.compare(prediction, {"a": 1.02, "b": 0.93})[1] == "b"
    assert bias_check.compare(prediction, {"a": 0.93, "b": 1.02})[1] == "a"


def test_worst_corner_in_both_orders():
    low = {"errors": {"i_ref": 0.02}, "worst": "i_ref"}
    high = {"errors": {"i_ref": -0.07}, "worst": "i_ref"}
    assert bias_check.worst_corner({"tt": low, "ss": high}) == "ss"
    assert bias_check.worst_corner({"ss": high, "tt": low}) == "ss"
    assert bias_check.worst_corner({"tt": high, "ss": low}) == "tt"


def test_missing_simulated_value_fails():
    with pytest.raises(DesignError):
        bias_check.compare({"i_ref": 1e-5}, {})


def test_non_positive_prediction_fails():
    with pytest.raises(DesignError):
        bias_check.compare({"i_ref": 0.0}, {"i_ref": 1e-5})


def test_no_corner_fails():
    with pytest.raises(DesignError):
        bias_check.worst_corner({})


def test_parse_needs_every_value():
    assert bias_check.parse("i_ref = 1.0e-05\nisrc_fold = 2e-6\n", ["i_ref", "isrc_fold"]) == {"i_ref": 1e-5, "isrc_fold": 2e-6}
    with pytest.raises(DesignError):
        bias_check.parse("i_ref = 1.0e-05\n", ["i_ref", "isrc_fold"])
    with pytest.raises(DesignError):
        bias_check.parse("i_ref = nan\n", ["i_ref"])


# DESIGN FILE
def test_missing_design_file_fails(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        read_design(tmp_path / "bias_gen.toml")


def test_garbled_design_file_fails(tmp_path):
    path = tmp_path / "bias_gen.toml"
    path.write_text("[cell\nname = ")
    with pytest.raises(DesignError, match="garbled"):
        read_design(path)
    path.write_text('[cell]\nname = "bias_gen"\n[[device]]\nname = "MPA"\n')
    with pytest.raises(DesignError, match="garbled"):
        read_design(path)


def test_design_without_corner_prediction_fails():
    design = read_design(DESIGN)
    with pytest.raises(DesignError, match="nokit_corner"):
        bias_check.predicted(design, "nokit_corner")


def test_committed_design_is_complete():
    design = read_design(DESIGN)
    specification = spec.load(SPEC)
    for corner in specification.corners:
        values = bias_check.predicted(design, corner.name)
        assert all(value > 0 for value in values.values())
    names = [device["name"] for device in design["device"]]
    assert len(names) == len(set(names))
    for device in design["device"]:
        if device["type"].endswith("fet_01v8"):
            assert device["nf"] % 2 == 0, device["name"]


# COMMAND LINE
def test_sizing_without_tables_leaves_design_alone(tmp_path):
    out = tmp_path / "bias_gen.toml"
    out.write_text("kept\n")
    assert bias.main(["--spec", str(SPEC), "--tables", str(tmp_path / "none"), "--out", str(out)]) == 1
    assert out.read_text() == "kept\n"


def test_sizing_with_garbled_spec_fails(tmp_path):
    garbled = tmp_path / "limits.toml"
    garbled.write_text("kind = \n")
    out = tmp_path / "bias_gen.toml"
    assert bias.main(["--spec", str(garbled), "--tables", str(TABLES), "--out", str(out)]) == 1
    assert not out.exists()


def test_sizing_with_wrong_kit_fails(tmp_path):
    text = SPEC.read_text().replace('kit = "sky130"', 'kit = "nokit"')
    wrong = tmp_path / "limits.toml"
    wrong.write_text(text)
    assert bias.main(["--spec", str(wrong), "--tables", str(TABLES), "--out", str(tmp_path / "out.toml")]) == 1


def test_sizing_with_table_hole_fails(tmp_path):
    import numpy as np

    copy = tmp_path / "tables"
    shutil.copytree(TABLES / "tt", copy / "tt")
    with np.load(copy / "tt/table.npz") as data:
        arrays = {name: data[name].copy() for name in data.files}
    name = next(name for name, array in arrays.items() if array.dtype.kind == "f" and array.ndim >= 3)
    arrays[name].flat[len(arrays[name].flat) // 2] = np.nan
    np.savez_compressed(copy / "tt/table.npz", **arrays)
    with pytest.raises(DesignError):
        tables.load(copy, "tt")


# HAND CALCULATION
def test_reference_current_from_its_formula():
    """I_ref = ln(K) / (<gm/I_D> R_S): the pair's V_SG difference integrated over ln(I_D), against ngspice."""
    specification = spec.load(SPEC)
    corner = specification.corner("tt")
    design = read_design(DESIGN)
    devices = {device["name"]: device for device in design["device"]}
    table = tables.load(TABLES, "tt")
    r_s = devices["RS"]["nf"] * table.resistor("res_high_po", devices["RS"]["w"], devices["RS"]["l"])

    deck = bias_check.deck(corner, design, ROOT / "cells/bias_gen.spice", ROOT / "benches/bias_supply.sp")
    probes = []
    for name in ("MPA", "MPB"):
        for quantity in ("gm", "id"):
            probes.append(f"let {name.lower()}_{quantity} = "
                          + " + ".join(f"abs(@m.xdut.x{name.lower()}_{k}.msky130_fd_pr__pfet_01v8[{quantity}])"
                                       for k in range(devices[name]["nf"])))
    deck = deck.replace("print i_ref", "\n".join(probes) + "\nprint mpa_gm mpa_id mpb_gm mpb_id i_ref")
    text = tables.run(deck, Path(ROOT / "build/checks/hand_iref"), "hand")
    values = bias_check.parse(text, ["mpa_gm", "mpa_id", "mpb_gm", "mpb_id", "i_ref"])

    gm_id = 0.5 * (values["mpa_gm"] / values["mpa_id"] + values["mpb_gm"] / values["mpb_id"])
    k = devices["MPB"]["nf"] / devices["MPA"]["nf"]
    # the two branches carry slightly different currents, so the density ratio is K times their ratio
    ratio = k * values["mpa_id"] / values["mpb_id"]
    formula = math.log(ratio) / (gm_id * r_s)
    assert formula == pytest.approx(values["i_ref"], rel=0.15)

    # weak-inversion bound: n V_T ln K / R_S lies below, by less than a factor of 2.5
    weak = 1.3 * 0.02585 * math.log(k) / r_s
    assert weak < values["i_ref"] < 2.5 * weak


def test_startup_leakage_against_ngspice():
    """The start-up injectors' leakage at ff_hot, predicted from the tables, against ngspice."""
    specification = spec.load(SPEC)
    corner = specification.corner("ff_hot")
    design = read_design(DESIGN)
    injectors = [device for device in design["device"] if device["name"] in ("MS1", "MS2")]
    assert len(injectors) == 2
    probes = " + ".join(f"abs(@m.xdut.x{device['name'].lower()}_{k}.msky130_fd_pr__nfet_01v8[id])"
                        for device in injectors for k in range(device["nf"]))
    deck = bias_check.deck(corner, design, ROOT / "cells/bias_gen.spice", ROOT / "benches/bias_supply.sp")
    deck = deck.replace("print i_ref", f"let leak = {probes}\nprint leak i_ref")
    text = tables.run(deck, Path(ROOT / "build/checks/startup_leak"), "leak")
    values = bias_check.parse(text, ["leak", "i_ref"])

    predicted = design["prediction"]["ff_hot"]["startup_leak_a"]
    assert predicted == pytest.approx(values["leak"], rel=0.2)
    assert values["leak"] < bias.STARTUP_LEAK_MAX * values["i_ref"]
