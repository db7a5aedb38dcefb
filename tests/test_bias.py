import math
import shutil
from pathlib import Path

import pytest

import numpy as np

from dumpling_bias import bias, bias_check, mismatch, spec, tables
from dumpling_bias.errors import DesignError
from dumpling_bias.netlist import read_design

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design/bias_gen.toml"
SPEC = ROOT / "signoff/pad_channel.limits.toml"
TABLES = ROOT / "build/tables"


# COMPARISON
@pytest.mark.parametrize("branch, ratio, passed", [("i_ref", 1.0999, True), ("i_ref", 1.1001, False),
                                                    ("isnk_load", 0.9001, True), ("isnk_load", 0.8999, False)])
def test_just_inside_and_just_past_tolerance(branch, ratio, passed):
    prediction = {"i_ref": 10e-6, "isnk_load": 10e-6}
    simulation = dict(prediction, **{branch: 10e-6 * ratio})
    assert bias_check.compare(prediction, simulation)[2] is passed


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
    currents = [port for port in design["cell"]["ports"] if port not in ("vdd", "vss")]
    assert design["cell"]["ports"] == bias.PORTS
    assert sorted(bias_check.AMMETERS) == sorted(currents)
    assert sorted(design["mismatch"]["branch_sigma"]) == sorted(currents)
    for name in bias.MATCHED:
        assert 0 < design["mismatch"]["mirror_sigma"][f"isnk_{name}"] <= bias.MATCH_SIGMA


def test_bench_ports_follow_the_cell():
    for bench in ("benches/bias_supply.sp", "benches/startup.sp"):
        instance = next(line for line in (ROOT / bench).read_text().split("\n") if line.startswith("Xdut"))
        assert instance.split()[1:-1] == bias.PORTS, bench


# COMMAND LINE
def test_sizing_without_tables_leaves_design_alone(tmp_path, capsys):
    out = tmp_path / "bias_gen.toml"
    out.write_text("kept\n")
    assert bias.main(["--spec", str(SPEC), "--tables", str(tmp_path / "none"), "--out", str(out)]) == 1
    assert f"no table for corner 'tt' in {tmp_path / 'none'}" in capsys.readouterr().err
    assert out.read_text() == "kept\n"


def test_sizing_with_garbled_spec_fails(tmp_path):
    garbled = tmp_path / "limits.toml"
    garbled.write_text("kind = \n")
    out = tmp_path / "bias_gen.toml"
    assert bias.main(["--spec", str(garbled), "--tables", str(TABLES), "--out", str(out)]) == 1
    assert not out.exists()


def test_sizing_with_wrong_kit_fails(tmp_path, capsys):
    # The real tables must load, so that the exit below comes from the kit and from nothing else.
    for corner in spec.load(SPEC).corners:
        tables.load(TABLES, corner.name)
    text = SPEC.read_text()
    assert 'kit = "sky130"' in text
    wrong = tmp_path / "limits.toml"
    wrong.write_text(text.replace('kit = "sky130"', 'kit = "nokit"'))
    out = tmp_path / "out.toml"
    assert bias.main(["--spec", str(wrong), "--tables", str(TABLES), "--out", str(out)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not out.exists()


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


# SIZING CHOICES
def test_matched_mirror_takes_the_shortest_length_within_the_bound():
    inside, past = bias.MATCH_SIGMA * 0.999, bias.MATCH_SIGMA * 1.001
    assert bias.shortest_matched([(4.0, 6, inside), (8.0, 10, 0.5 * inside)]) == (4.0, 6)
    assert bias.shortest_matched([(8.0, 10, 0.5 * inside), (4.0, 6, inside)]) == (4.0, 6)
    assert bias.shortest_matched([(4.0, 6, past), (8.0, 10, inside)]) == (8.0, 10)
    with pytest.raises(DesignError):
        bias.shortest_matched([(4.0, 6, past), (8.0, 10, past)])


def test_replica_gate_with_the_most_room_in_both_orders():
    assert bias.roomiest({"a": [0.15, 0.12], "b": [0.2, 0.11]}) == "a"
    assert bias.roomiest({"b": [0.2, 0.11], "a": [0.15, 0.12]}) == "a"
    assert bias.roomiest({"a": [], "b": [0.2, 0.11]}) == "b"
    with pytest.raises(DesignError):
        bias.roomiest({"a": [], "b": []})


def test_design_limits_just_past_each():
    design = read_design(DESIGN)
    predictions = {"tt": {"headroom": {"MPRO": bias.HEADROOM_MIN * 1.001}, "startup_leak": 0.0, "i_ref": 1e-5}}
    sigmas = {"mirror_sigma": {f"isnk_{name}": bias.MATCH_SIGMA for name in bias.MATCHED}}
    bias.check_design(None, predictions, sigmas)
    predictions["tt"]["headroom"]["MPRO"] = bias.HEADROOM_MIN * 0.999
    with pytest.raises(DesignError, match="MPRO"):
        bias.check_design(None, predictions, sigmas)
    predictions["tt"]["headroom"]["MPRO"] = bias.HEADROOM_MIN
    sigmas["mirror_sigma"]["isnk_a2"] = bias.MATCH_SIGMA * 1.001
    with pytest.raises(DesignError, match="MNO_A2"):
        bias.check_design(None, predictions, sigmas)
    assert design["mismatch"]["corner"] == bias.CORE_CORNER


def test_load_room_of_a_diode_and_of_a_given_level():
    table = tables.load(TABLES, "tt")
    room = bias.load_room(table, "isnk_v0", 10e-6, 1.8)
    kind, w, l, nf = bias.LOADS["isnk_v0"]
    level = bias.diode_vgs(table, bias.Device("load", kind, w, l, nf, {}, "load"), 10e-6)
    assert room == pytest.approx(1.8 - level)
    assert 0.7 < room < 1.0  # V0 at tt lies near 0.86 V
    assert bias.load_room(table, "isrc_rep", 5e-9, 1.8) == bias.LOADS["isrc_rep"]


# MISMATCH
def test_larger_device_has_smaller_sigma():
    for device in mismatch.PELGROM:
        assert mismatch.vt_sigma(device, 40.0, 8.0) < mismatch.vt_sigma(device, 20.0, 2.0)
        assert mismatch.current_sigma(device, 40.0, 8.0, 15.0) < mismatch.current_sigma(device, 20.0, 2.0, 15.0)
        # four times the area halves the threshold sigma
        assert mismatch.vt_sigma(device, 20.0, 8.0) == pytest.approx(mismatch.vt_sigma(device, 20.0, 2.0) / 2)


def test_current_sigma_grows_with_gm_id():
    assert mismatch.current_sigma("nfet_01v8", 20.0, 2.0, 25.0) > mismatch.current_sigma("nfet_01v8", 20.0, 2.0, 5.0)
    pelgrom = mismatch.PELGROM["pfet_01v8"]
    expected = math.hypot(10.0 * pelgrom.a_vt * 1e-3 / 4.0, pelgrom.a_beta * 1e-2 / 4.0)
    assert mismatch.current_sigma("pfet_01v8", 8.0, 2.0, 10.0) == pytest.approx(expected)


def test_missing_device_type_fails():
    with pytest.raises(DesignError, match="no mismatch coefficients"):
        mismatch.vt_sigma("nfet_g5v0d10v5", 5.0, 1.0)
    with pytest.raises(DesignError, match="no mismatch coefficients"):
        mismatch.current_sigma("res_high_po_1p41", 1.41, 17.8, 10.0)


def test_garbled_device_size_fails():
    for w, l in ((0.0, 1.0), (5.0, -1.0), (math.nan, 1.0), ("5", 1.0)):
        with pytest.raises(DesignError):
            mismatch.vt_sigma("nfet_01v8", w, l)
    for gm_id in (0.0, -3.0, math.nan):
        with pytest.raises(DesignError):
            mismatch.current_sigma("nfet_01v8", 5.0, 1.0, gm_id)


def test_threshold_and_current_factor_are_separated():
    generator = np.random.default_rng(3)
    threshold = generator.normal(0, 2e-3, 4000)
    factor = generator.normal(0, 0.01, 4000)
    weak, strong = threshold - factor / 20.0, threshold - factor / 5.0
    vt, beta = mismatch.separate(weak - weak.mean(), strong - strong.mean(), 20.0, 5.0)
    assert vt == pytest.approx(2e-3, rel=0.05)
    assert beta == pytest.approx(0.01, rel=0.05)
    with pytest.raises(DesignError):
        mismatch.separate(weak, strong, 5.0, 20.0)


def test_offsets_read_from_shifted_curves():
    vgs = np.arange(0.0, 1.8, 0.005)
    shifts = np.array([-2e-3, 0.0, 2e-3])
    currents = np.array([1e-6 * np.log1p(np.exp((vgs - 0.5 - shift) / 0.05)) ** 2 for shift in shifts])
    offsets, gm_id = mismatch.level_offsets(vgs, currents, 10.0)
    assert offsets == pytest.approx(shifts, abs=2e-5)
    assert gm_id == pytest.approx(10.0, rel=0.01)
    with pytest.raises(DesignError, match="never reaches"):
        mismatch.level_offsets(vgs, currents, 500.0)
    bent = currents.copy()
    bent[1, 200] = bent[1, 199] / 2
    with pytest.raises(DesignError, match="steadily"):
        mismatch.level_offsets(vgs, bent, 10.0)


def test_fit_through_the_origin():
    assert mismatch.fit([(4.0, 2.0), (16.0, 1.0)]) == pytest.approx(4.0)
    with pytest.raises(DesignError):
        mismatch.fit([])


def test_garbled_raw_file_fails(tmp_path):
    with pytest.raises(DesignError, match="can't be read"):
        mismatch.read_raw(tmp_path / "none.raw")
    path = tmp_path / "ascii.raw"
    path.write_text("Title: x\nValues:\n")
    with pytest.raises(DesignError, match="not a binary"):
        mismatch.read_raw(path)
    header = "Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tv(g)\tvoltage\n\t1\ti(x)\tcurrent\nBinary:\n"
    path.write_bytes(header.encode() + np.arange(6, dtype="<f8").tobytes())
    assert list(mismatch.read_raw(path)["i(x)"]) == [1.0, 3.0, 5.0]
    path.write_bytes(header.encode() + np.arange(5, dtype="<f8").tobytes())
    with pytest.raises(DesignError, match="bytes of data"):
        mismatch.read_raw(path)


def test_sample_sigmas_of_known_draws():
    generator = np.random.default_rng(5)
    count = 4000
    own = {"isnk_a1": 0.002, "isnk_a2": 0.004, "isnk_a3": 0.003}
    shared = generator.normal(0, 0.01, count)
    reference = 1e-5 * np.exp(generator.normal(0, 0.02, count))
    values = {f"i_ref_{k}": reference[k] for k in range(count)}
    for port, sigma in own.items():
        draws = generator.normal(0, sigma, count)
        values.update({f"{port}_{k}": reference[k] * math.exp(shared[k] + draws[k]) for k in range(count)})
    found = mismatch.sample_sigmas(values, list(own), count)
    assert found["i_ref_sigma"] == pytest.approx(0.02, rel=0.05)
    for port, sigma in own.items():
        assert found["mirror_sigma"][port] == pytest.approx(sigma, rel=0.1)
        assert found["branch_sigma"][port] == pytest.approx(math.hypot(sigma, 0.01), rel=0.05)


def test_sample_sigmas_refuse_a_dead_or_missing_sample():
    values = {f"{name}_{k}": 1e-5 for name in ("i_ref", "isnk_a1") for k in range(4)}
    with pytest.raises(DesignError):
        mismatch.sample_sigmas(values, ["isnk_a1"], 2)
    values["i_ref_2"] = 0.0
    with pytest.raises(DesignError, match="did not start"):
        mismatch.sample_sigmas(values, ["isnk_a1"], 4)
    del values["isnk_a1_3"]
    values["i_ref_2"] = 1e-5
    with pytest.raises(DesignError, match="no isnk_a1 for sample 3"):
        mismatch.sample_sigmas(values, ["isnk_a1"], 4)


def test_bench_split_needs_a_supply_and_the_cell():
    supply, body = mismatch.split_bench("Vdd vdd 0 dc {vdd}\nVss vss 0 0\nXdut vdd vss a bias_gen\nVa a b 0")
    assert supply == ["Vdd vdd 0 dc {vdd}", "Vss vss 0 0"]
    assert body == ["Xdut vdd vss a bias_gen", "Va a b 0"]
    with pytest.raises(DesignError):
        mismatch.split_bench("Xdut vdd vss a bias_gen\nVa a b 0")
    with pytest.raises(DesignError):
        mismatch.split_bench("Vdd vdd 0 1.8\nXL a a vss vss sky130_fd_pr__nfet_01v8 w=5 l=2")
