import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from dumpling_bias import models, spec, tables
from dumpling_bias.errors import DesignError

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "tests/cases/tables"
SPEC = ROOT / "signoff/pad_channel.limits.toml"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def table():
    return tables.load(SLICE, "tt")


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(SLICE / "tt", tmp_path / "tt")
    return tmp_path


def stored(copy):
    with np.load(copy / "tt" / "table.npz") as data:
        return {key: data[key] for key in data.files}


def corner(name):
    return spec.load(SPEC).corner(name)


def gamma(table):
    """Excess noise factor of the nfet at the sanity point, from S_id = 4 k T gamma gm."""
    values = table.lookup("nfet_01v8", 5, 0.5, 0.7, 0.9)
    return values["sid_white_w"] / (4 * BOLTZMANN * (corner("tt").temp + 273.15) * values["gm_w"])


def raw_plot(names, values, plot="Noise Spectral Density Curves"):
    header = ["Title: test", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(values, dtype=np.float64).tobytes()


def noise_file(folder, change=None):
    """A noise.raw as the noise loop of sweep_deck writes it, white 1e-12 and flicker 1e-10 (1e-11 at 1 MHz) V/sqrt(Hz)
    everywhere. change(run, names, values) may edit a run in place."""
    vgs, vds = tables.noise_grid()
    plots = []
    for run in range(len(vgs) * len(vds)):
        names = ["frequency"] + tables.noise_vectors()
        frequencies = tables.FREQUENCIES if vds[run // len(vgs)] == tables.EXPONENT_VDS else tables.FREQUENCIES[:1]
        values = np.empty((len(frequencies), len(names)))
        values[:, 0] = frequencies
        values[:, 1::2] = 1e-12
        values[:, 2::2] = np.array([[1e-10], [1e-11]])[:len(frequencies)]
        if change:
            change(run, names, values)
        plots.append(raw_plot(names, values))
    folder.mkdir(exist_ok=True)
    (folder / "noise.raw").write_bytes(b"".join(plots))
    return folder


def exponent_run(column):
    return tables.NOISE_VDS.index(tables.EXPONENT_VDS) * len(tables.noise_grid()[0]) + column


# LOOKUP
def test_grid_point_returns_stored_values(table):
    i, j = list(table.vds).index(0.6), list(table.vgs).index(0.9)
    values = table.lookup("nfet_01v8", 1, 1, 0.9, 0.6)
    for quantity in tables.QUANTITIES:
        assert values[quantity] == table.arrays[f"nfet_01v8.{quantity}"][0, 1, i, j]
    i, j = list(table.noise_vds).index(0.6), list(table.noise_vgs).index(0.9)
    for quantity in tables.NOISE_QUANTITIES:
        assert values[quantity] == table.arrays[f"nfet_01v8.{quantity}"][0, 1, i, j]
    assert values["gm_id"] == pytest.approx(values["gm_w"] / values["id_w"])
    assert values["ft"] == pytest.approx(values["gm_w"] / (2 * math.pi * values["cgg_w"]))


def test_interpolation_between_grid_points(table):
    low, high, middle = (table.lookup("pfet_01v8", 1, 0.5, vgs, 0.9) for vgs in (1.2, 1.25, 1.225))
    assert middle["id_w"] == pytest.approx(math.sqrt(low["id_w"] * high["id_w"]))
    assert middle["cgg_w"] == pytest.approx((low["cgg_w"] + high["cgg_w"]) / 2)

    low, high, middle = (table.lookup("nfet_01v8", 1, 1, 1.0, vds) for vds in (0.8, 0.9, 0.85))
    assert middle["id_w"] == pytest.approx((low["id_w"] + high["id_w"]) / 2)
    assert low["id_w"] < middle["id_w"] < high["id_w"]


def test_noise_between_grid_points(table):
    low, high, middle = (table.lookup("pfet_01v8", 5, 0.5, vgs, 0.8) for vgs in (1.2, 1.25, 1.225))
    for quantity in ("sid_white_w", "sid_flicker_w"):
        assert middle[quantity] == pytest.approx(math.sqrt(low[quantity] * high[quantity]))

    low, high, middle = (table.lookup("nfet_01v8", 5, 0.5, 0.7, vds) for vds in (0.8, 1.2, 1.0))
    for quantity in ("sid_white_w", "sid_flicker_w"):
        assert middle[quantity] == pytest.approx(math.sqrt(low[quantity] * high[quantity]))
    assert middle["flicker_ef"] == pytest.approx((low["flicker_ef"] + high["flicker_ef"]) / 2)


def test_noise_below_the_noise_grid(table):
    edge = table.lookup("nfet_01v8", 1, 1, 0.9, table.noise_vds[0])
    below = table.lookup("nfet_01v8", 1, 1, 0.9, table.noise_vds[0] - 1e-6)
    assert all(edge[quantity] > 0 for quantity in tables.NOISE_QUANTITIES)
    assert all(math.isnan(below[quantity]) for quantity in tables.NOISE_QUANTITIES)
    assert below["id_w"] > 0


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("vds", [0.3, 0.65, 1.5])
def test_vgs_for_round_trip(table, device, vds):
    for vgs in (0.52, 0.77, 0.93, 1.18, 1.41, 1.66):
        values = table.lookup(device, 1, 1, vgs, vds)
        assert table.vgs_for(device, 1, 1, vds, id_w=values["id_w"]) == pytest.approx(vgs, abs=1e-3)
        if vgs > 0.9:
            assert table.vgs_for(device, 1, 1, vds, gm_id=values["gm_id"]) == pytest.approx(vgs, abs=1e-3)


def test_gm_id_falls_with_vgs(table):
    ratios = [table.lookup("nfet_01v8", 1, 0.5, vgs, 0.9)["gm_id"] for vgs in (0.7, 0.9, 1.1, 1.3)]
    assert ratios == sorted(ratios, reverse=True)


def test_no_drain_current_at_zero_vds(table):
    values = table.lookup("nfet_01v8", 1, 1, 1.0, 0.0)
    assert values["gds_w"] > 0 and math.isnan(values["gm_id"])
    with pytest.raises(DesignError, match="no drain current"):
        table.vgs_for("nfet_01v8", 1, 1, 0.0, gm_id=10)


# LIMITS
@pytest.mark.parametrize("vgs, vds", [(1.8 + 1e-6, 0.9), (-1e-6, 0.9), (0.9, 1.8 + 1e-6), (0.9, -1e-6), (math.nan, 0.9)])
def test_bias_just_outside_the_table(table, vgs, vds):
    with pytest.raises(DesignError, match="outside the table"):
        table.lookup("nfet_01v8", 1, 1, vgs, vds)


def test_bias_at_the_table_edges(table):
    assert table.lookup("nfet_01v8", 1, 1, 1.8, 1.8)["id_w"] > table.lookup("nfet_01v8", 1, 1, 0.0, 0.0)["id_w"]


def test_vgs_for_just_past_the_range(table):
    top = table.lookup("nfet_01v8", 1, 1, 1.8, 0.9)["id_w"]
    assert table.vgs_for("nfet_01v8", 1, 1, 0.9, id_w=top * 0.999) < 1.8
    with pytest.raises(DesignError, match="outside the table"):
        table.vgs_for("nfet_01v8", 1, 1, 0.9, id_w=top * 1.001)

    peak = max(table.lookup("pfet_01v8", 1, 1, vgs, 0.9)["gm_id"] for vgs in table.vgs[1:])
    assert table.vgs_for("pfet_01v8", 1, 1, 0.9, gm_id=peak * 0.999) > 0
    with pytest.raises(DesignError, match="outside the table"):
        table.vgs_for("pfet_01v8", 1, 1, 0.9, gm_id=peak * 1.001)
    with pytest.raises(DesignError, match="exactly one"):
        table.vgs_for("pfet_01v8", 1, 1, 0.9, id_w=1e-6, gm_id=10)


def test_length_not_in_table(table):
    with pytest.raises(DesignError, match=r"L=0.35 um is not in .* \(it has 0.5, 1\)"):
        table.lookup("nfet_01v8", 1, 0.35, 0.9, 0.9)
    with pytest.raises(DesignError, match=r"W=2 um is not in"):
        table.lookup("nfet_01v8", 2, 1, 0.9, 0.9)


def test_unknown_device(table):
    with pytest.raises(DesignError, match="unknown device 'nokit_nfet'"):
        table.lookup("nokit_nfet", 1, 1, 0.9, 0.9)
    with pytest.raises(DesignError, match="unknown device 'nokit_nfet'"):
        table.vgs_for("nokit_nfet", 1, 1, 0.9, id_w=1e-6)


def test_resistor(table):
    r = table.arrays["res_high_po.r"]
    lengths = list(table.arrays["res_high_po.l"])
    assert table.resistor("res_high_po", 1.41, 10) == pytest.approx(r[1, lengths.index(10)])
    assert table.resistor("res_high_po", 1.41, 15) == pytest.approx((r[1, lengths.index(10)] + r[1, lengths.index(20)]) / 2)
    assert table.resistor("res_high_po", 0.69, 10) > table.resistor("res_high_po", 1.41, 10)
    assert table.resistor("res_high_po", 1.41, lengths[-1]) > 0
    with pytest.raises(DesignError, match="outside the table"):
        table.resistor("res_high_po", 1.41, lengths[-1] * 1.001)
    with pytest.raises(DesignError, match="w=1 um is not in"):
        table.resistor("res_high_po", 1.0, 10)
    with pytest.raises(DesignError, match="unknown resistor"):
        table.resistor("res_nokit", 1.41, 10)


# HAND CHECK
def test_strong_inversion_hand_check(table):
    vds = 0.9
    current = np.array([table.lookup("nfet_01v8", 1, 1, vgs, vds)["id_w"] for vgs in table.vgs])

    # Threshold from the sqrt(I_D) line at its steepest point
    root = np.sqrt(current)
    slope = np.gradient(root, table.vgs)
    k = int(np.argmax(slope))
    threshold = table.vgs[k] - root[k] / slope[k]
    assert 0.4 < threshold < 0.8

    vgs = 0.9
    values = table.lookup("nfet_01v8", 1, 1, vgs, vds)
    assert values["gm_id"] == pytest.approx(2 / (vgs - threshold), rel=0.15)

    step = 0.1
    above, below = (table.lookup("nfet_01v8", 1, 1, vgs + sign * step, vds)["id_w"] for sign in (1, -1))
    assert (above - below) / (2 * step) == pytest.approx(values["gm_w"], rel=0.03)


@pytest.mark.parametrize("scale, passes", [(1, True), (2, False), (0.5, False)])
def test_white_noise_against_gm(copy, scale, passes):
    # The model gives gamma = 1.85 here, so a density off by two in either direction leaves 1 to 2
    arrays = stored(copy)
    arrays["nfet_01v8.sid_white_w"] *= scale
    np.savez_compressed(copy / "tt" / "table.npz", **arrays)
    assert (1.0 <= gamma(tables.load(copy, "tt")) <= 2.0) == passes


def test_flicker_noise_falls_with_frequency(table):
    for device, vgs in (("nfet_01v8", 0.7), ("pfet_01v8", 1.2)):
        values = table.lookup(device, 5, 0.5, vgs, 0.9)
        assert 0.6 <= values["flicker_ef"] <= 1.5
        density = [values["sid_flicker_w"] * (1e3 / f) ** values["flicker_ef"] for f in (1e3, 1e4, 1e5, 1e6)]
        assert density == sorted(density, reverse=True)


@pytest.mark.parametrize("device, w, l, vgs", [("nfet_01v8", 5, 0.5, 0.7), ("pfet_01v8", 1, 1, 1.2)])
def test_single_ngspice_noise_point_matches_slice(table, tmp_path, device, w, l, vgs):
    values = tables.simulate_noise(corner("tt"), device, w, l, vgs, 0.9, tmp_path / "noise")
    expected = table.lookup(device, w, l, vgs, 0.9)
    assert values["sid_white"] == pytest.approx(expected["sid_white_w"] * w, rel=0.05)
    assert values["sid_flicker"] == pytest.approx(expected["sid_flicker_w"] * w, rel=0.05)
    assert values["flicker_ef"] == pytest.approx(expected["flicker_ef"], rel=0.05)


@pytest.mark.parametrize("device, vgs", [("nfet_01v8", 0.9), ("pfet_01v8", 1.2)])
def test_single_ngspice_point_matches_slice(table, tmp_path, device, vgs):
    values = tables.simulate_point(corner("tt"), device, 1, 1, vgs, 0.9, tmp_path / "point")
    expected = table.lookup(device, 1, 1, vgs, 0.9)
    assert values["id"] == pytest.approx(expected["id_w"], rel=0.02)
    assert values["gm"] == pytest.approx(expected["gm_w"], rel=0.02)


# BAD TABLES
def test_missing_folder_and_unknown_corner(tmp_path):
    with pytest.raises(DesignError, match="no table for corner 'tt'"):
        tables.load(tmp_path, "tt")
    with pytest.raises(DesignError, match="no table for corner 'nokit_corner'"):
        tables.load(SLICE, "nokit_corner")


@pytest.mark.parametrize("name", ["meta.json", "table.npz"])
def test_missing_file(copy, name):
    (copy / "tt" / name).unlink()
    with pytest.raises(DesignError, match=f"{name} is missing"):
        tables.load(copy, "tt")


@pytest.mark.parametrize("name, text", [("meta.json", "{not json"), ("meta.json", '{"format": 2}'), ("table.npz", "garbage")])
def test_garbled_file(copy, name, text):
    (copy / "tt" / name).write_text(text)
    with pytest.raises(DesignError, match="garbled"):
        tables.load(copy, "tt")


def test_table_of_the_format_without_noise(copy):
    meta = json.loads((copy / "tt" / "meta.json").read_text())
    meta["format"] = 1
    (copy / "tt" / "meta.json").write_text(json.dumps(meta))
    with pytest.raises(DesignError, match="format 1, not format 2 with the noise densities"):
        tables.load(copy, "tt")


def test_truncated_table(copy):
    path = copy / "tt" / "table.npz"
    path.write_bytes(path.read_bytes()[:2000])
    with pytest.raises(DesignError, match="garbled"):
        tables.load(copy, "tt")


def test_table_with_a_nan_hole(copy):
    arrays = stored(copy)
    arrays["pfet_01v8.gm_w"][0, 1, 5, 20] = np.nan
    np.savez_compressed(copy / "tt" / "table.npz", **arrays)
    with pytest.raises(DesignError, match=r"pfet_01v8.gm_w has a hole .* \(0, 1, 5, 20\)"):
        tables.load(copy, "tt")


def test_table_with_a_missing_vector(copy):
    arrays = stored(copy)
    del arrays["nfet_01v8.cgg_w"]
    np.savez_compressed(copy / "tt" / "table.npz", **arrays)
    with pytest.raises(DesignError, match="nfet_01v8.cgg_w is missing"):
        tables.load(copy, "tt")


@pytest.mark.parametrize("name", ["nfet_01v8.sid_white_w", "pfet_01v8.sid_flicker_w", "nfet_01v8.flicker_ef", "noise_vds"])
def test_table_without_noise(copy, name):
    arrays = stored(copy)
    del arrays[name]
    np.savez_compressed(copy / "tt" / "table.npz", **arrays)
    with pytest.raises(DesignError, match=f"{name} is missing"):
        tables.load(copy, "tt")


def test_noise_with_a_nan_hole(copy):
    arrays = stored(copy)
    arrays["pfet_01v8.flicker_ef"][1, 0, 3, 7] = np.nan
    np.savez_compressed(copy / "tt" / "table.npz", **arrays)
    with pytest.raises(DesignError, match=r"pfet_01v8.flicker_ef has a hole .* \(1, 0, 3, 7\)"):
        tables.load(copy, "tt")


@pytest.mark.parametrize("name, change", [
    ("nfet_01v8.sid_white_w", lambda array: array[..., :-1]),
    ("pfet_01v8.sid_flicker_w", lambda array: array[:, :, :-1]),
    ("noise_vgs", lambda array: array[:-1]),
])
def test_noise_of_the_wrong_shape(copy, name, change):
    arrays = stored(copy)
    arrays[name] = change(arrays[name])
    np.savez_compressed(copy / "tt" / "table.npz", **arrays)
    with pytest.raises(DesignError, match="has shape"):
        tables.load(copy, "tt")


def test_noise_grid_that_does_not_rise(copy):
    arrays = stored(copy)
    arrays["noise_vds"][[3, 4]] = arrays["noise_vds"][[4, 3]]
    np.savez_compressed(copy / "tt" / "table.npz", **arrays)
    with pytest.raises(DesignError, match="noise_vds is not a rising grid"):
        tables.load(copy, "tt")


def test_meta_with_a_garbled_device(copy):
    meta = json.loads((copy / "tt" / "meta.json").read_text())
    del meta["devices"]["nfet_01v8"]["l"]
    (copy / "tt" / "meta.json").write_text(json.dumps(meta))
    with pytest.raises(DesignError, match="garbled"):
        tables.load(copy, "tt")


def test_table_of_another_corner(copy):
    meta = json.loads((copy / "tt" / "meta.json").read_text())
    meta["corner"]["name"] = "ss"
    (copy / "tt" / "meta.json").write_text(json.dumps(meta))
    with pytest.raises(DesignError, match="garbled"):
        tables.load(copy, "tt")


# SWEEP CHECKS
def test_sweep_check_passes_the_slice(copy):
    tables.check_sweep(stored(copy))


@pytest.mark.parametrize("scale, passes", [(0.0, False), (14.9, True), (15.1, False), (3.1, True), (2.9, False)])
def test_sweep_check_of_gate_capacitance(copy, scale, passes):
    arrays = stored(copy)
    for device in tables.DEVICES:
        block = arrays[f"{device}.cgg_w"]
        for j, l in enumerate(arrays[f"{device}.l"]):
            if scale:
                block[:, j] *= scale * 1e-15 * l / block[:, j].max()
            else:
                block[:, j] = 0
    if passes:
        tables.check_sweep(arrays)
    else:
        with pytest.raises(DesignError, match="C_gg"):
            tables.check_sweep(arrays)


def test_sweep_check_of_current_sign(copy):
    arrays = stored(copy)
    arrays["pfet_01v8.id_w"] *= -1
    with pytest.raises(DesignError, match="pfet_01v8: drain current"):
        tables.check_sweep(arrays)


@pytest.mark.parametrize("quantity, value, passes", [
    ("sid_white_w", 0.0, False), ("sid_flicker_w", -1e-30, False), ("sid_white_w", 1e-300, True), ("sid_flicker_w", 1e-300, True)])
def test_sweep_check_of_noise_sign(copy, quantity, value, passes):
    arrays = stored(copy)
    arrays[f"pfet_01v8.{quantity}"][1, 0, 6, 20] = value
    if passes:
        tables.check_sweep(arrays)
    else:
        with pytest.raises(DesignError, match=rf"pfet_01v8 W=5 L=0.5: {quantity} is zero or negative at \|V_GS\| = 1 V, \|V_DS\| = 0.4 V"):
            tables.check_sweep(arrays)


def test_sweep_check_allows_no_noise_where_no_current_flows(copy):
    arrays = stored(copy)
    arrays["nfet_01v8.id_w"][..., 0] = 0  # V_GS = 0, on both grids
    arrays["nfet_01v8.sid_white_w"][..., 0] = 0
    arrays["nfet_01v8.sid_flicker_w"][..., 0] = 0
    tables.check_sweep(arrays)


@pytest.mark.parametrize("spread, passes", [(9.9, False), (10.1, True)])
def test_sweep_check_of_noise_that_does_not_follow_the_bias(copy, spread, passes):
    arrays = stored(copy)
    white = arrays["nfet_01v8.sid_white_w"]
    white[0, 1] = np.where(np.arange(white.shape[-1]) % 2, spread, 1.0) * 1e-24
    if passes:
        tables.check_sweep(arrays)
    else:
        with pytest.raises(DesignError, match="white noise hardly moves"):
            tables.check_sweep(arrays)


def test_noise_file(tmp_path):
    arrays = tables.read_noise(noise_file(tmp_path))
    vgs, vds = tables.noise_grid()
    device = tables.DEVICES["pfet_01v8"]
    white = arrays["pfet_01v8.sid_white_w"]
    assert white.shape == (len(device.widths), len(device.lengths), len(vds), len(vgs))
    assert white[2, 0, 0, 0] == pytest.approx(1e-24 / device.widths[2])
    assert arrays["pfet_01v8.sid_flicker_w"][0, 0, 0, 0] == pytest.approx(1e-20 / device.widths[0])
    assert arrays["nfet_01v8.flicker_ef"] == pytest.approx(np.full(white.shape, 2 / 3))


@pytest.mark.parametrize("rise, passes", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)])
def test_noise_file_with_white_noise_that_moves_with_frequency(tmp_path, rise, passes):
    def change(run, names, values):
        if run == exponent_run(5):
            values[1, 1] *= math.sqrt(rise)

    folder = noise_file(tmp_path, change)
    if passes:
        tables.read_noise(folder)
    else:
        with pytest.raises(DesignError, match="nfet_01v8 W=1 L=0.15 at .*: the channel thermal noise changes"):
            tables.read_noise(folder)


@pytest.mark.parametrize("shift, passes", [(0.009, True), (0.011, False), (-0.009, True), (-0.011, False)])
def test_noise_file_with_a_flicker_exponent_that_moves_along_the_row(tmp_path, shift, passes):
    def change(run, names, values):
        if run == exponent_run(20):
            values[1, -1] *= 1000 ** (-shift / 2)

    folder = noise_file(tmp_path, change)
    if passes:
        assert tables.read_noise(folder)["pfet_01v8.flicker_ef"][2, 7, 0, 20] == pytest.approx(2 / 3 + shift)
    else:
        with pytest.raises(DesignError, match="pfet_01v8 W=5 L=8 .*: the flicker exponent moves from 0.6(56|67) to 0.6(67|78)"):
            tables.read_noise(folder)


def test_noise_file_with_a_missing_vector(tmp_path):
    def change(run, names, values):
        if run == 30:
            names[-1] = "onoise.m.nokit"

    with pytest.raises(DesignError, match=r"noise run 31 .* has no vector onoise.m.xpfet_01v8_w5_l8.msky130_fd_pr__pfet_01v8.1overf"):
        tables.read_noise(noise_file(tmp_path, change))


@pytest.mark.parametrize("run, column, value, match", [
    (exponent_run(3), 0, 2e6, r"not a noise spectrum at 1000 and 1e\+06 Hz"),
    (3, 0, 2e3, "not a noise spectrum at 1000 Hz"),
    (exponent_run(3), 2, 0.0, "the flicker noise is zero"),
    (3, 1, -1e-12, "negative or not finite"),
    (3, 1, np.inf, "negative or not finite"),
])
def test_noise_file_with_a_bad_spectrum(tmp_path, run, column, value, match):
    def change(number, names, values):
        if number == run:
            values[-1, column] = value

    with pytest.raises(DesignError, match=match):
        tables.read_noise(noise_file(tmp_path, change))


def test_noise_file_with_a_run_missing(tmp_path):
    path = noise_file(tmp_path) / "noise.raw"
    data = path.read_bytes()
    path.write_bytes(data[:data.rfind(b"Title:")])
    count = len(tables.NOISE_VDS) * len(tables.noise_grid()[0])
    with pytest.raises(DesignError, match=f"{count - 1} noise runs, {count} expected"):
        tables.read_noise(tmp_path)


@pytest.mark.parametrize("cut", [100, -100])
def test_truncated_noise_file(tmp_path, cut):
    path = noise_file(tmp_path) / "noise.raw"
    path.write_bytes(path.read_bytes()[:cut])
    with pytest.raises(DesignError, match="has no binary data|is not 97 real vectors"):
        tables.read_noise(tmp_path)


def test_missing_noise_file(tmp_path):
    with pytest.raises(DesignError, match="noise.raw: not a readable raw file"):
        tables.read_noise(tmp_path)


def test_missing_raw_files(tmp_path):
    with pytest.raises(DesignError, match="not a readable raw file"):
        tables.read_sweep(tmp_path)


def test_ngspice_error_is_caught(tmp_path):
    with pytest.raises(DesignError, match="ngspice failed"):
        tables.run("* broken\nx1 a 0 nokit_cell\n.op\n.end\n", tmp_path / "run", "broken")


def test_half_written_table_leaves_the_old_one(copy, monkeypatch):
    before = (copy / "tt" / "table.npz").read_bytes()

    def fail(*arguments, **keywords):
        raise OSError("disk full")

    monkeypatch.setattr(np, "savez_compressed", fail)
    with pytest.raises(OSError):
        tables.write_folder(copy / "tt", {"vgs": np.zeros(2)}, {})
    assert (copy / "tt" / "table.npz").read_bytes() == before
    assert sorted(path.name for path in copy.iterdir()) == ["tt"]


# MODELS
def test_model_header_of_a_slow_corner():
    text = models.header(corner("ss_cold"))
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_nom" not in text and "cap_nom" not in text and "res_typical" not in text
    assert text.endswith(".temp -40\n.param vdd=1.8\n")
    for line in text.split("\n"):
        if line.startswith(".include"):
            assert Path(line.split()[1]).is_absolute()


def test_model_header_of_the_typical_corner():
    text = models.header(corner("tt"))
    assert "res_typical__cap_typical.spice" in text and ".temp 27\n" in text


@pytest.mark.parametrize("changes, message", [({"process": "nokit"}, "unknown process"), ({"res": "high"}, "res and cap together")])
def test_model_header_of_a_bad_corner(changes, message):
    bad = spec.Corner(**{**corner("tt").__dict__, **changes})
    with pytest.raises(DesignError, match=message):
        models.header(bad)


def test_model_header_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DesignError, match="model library of sky130A not found"):
        models.header(corner("tt"))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(DesignError, match="PDK_ROOT"):
        models.header(corner("tt"))


# COMMAND LINE
def test_command_line_unknown_corner(capsys):
    assert tables.main(["--spec", str(SPEC), "--corner", "nokit_corner"]) == 1
    assert "unknown corner 'nokit_corner'" in capsys.readouterr().err


def test_command_line_garbled_spec(tmp_path, capsys):
    path = tmp_path / "garbled.toml"
    path.write_text("kit = [\n")
    assert tables.main(["--spec", str(path), "--root", str(tmp_path)]) == 1
    assert capsys.readouterr().err.count("\n") == 1


def test_command_line_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert tables.main(["--spec", str(SPEC), "--root", str(tmp_path), "--corner", "tt"]) == 1
    assert "ngspice not found" in capsys.readouterr().err


def test_command_line_without_the_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert tables.main(["--spec", str(SPEC), "--root", str(tmp_path), "--corner", "tt"]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not (tmp_path / "tt").exists()


@pytest.mark.parametrize("text, jobs", [("2", 2), ("1", 1)])
def test_jobs_from_environment(monkeypatch, text, jobs):
    monkeypatch.setenv("JOBS", text)
    assert tables.jobs_from() == jobs
    assert tables.jobs_from(3) == 3


@pytest.mark.parametrize("text", ["0", "two"])
def test_bad_jobs(monkeypatch, text):
    monkeypatch.setenv("JOBS", text)
    with pytest.raises(DesignError, match="JOBS|1 or more"):
        tables.jobs_from()


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_vgs_for_gm_id_takes_the_strong_inversion_side(table, device):
    # gm/I_D rises to a peak in weak inversion and falls after it, so each value below the peak has two roots
    grid = np.linspace(0.05, 1.8, 176)
    values = [table.lookup(device, 1.0, 1.0, vgs, 0.9)["gm_id"] for vgs in grid]
    peak = grid[int(np.nanargmax(values))]
    for target in (8.0, 12.0):
        vgs = table.vgs_for(device, 1.0, 1.0, 0.9, gm_id=target)
        assert vgs > peak
        assert table.lookup(device, 1.0, 1.0, vgs, 0.9)["gm_id"] == pytest.approx(target, rel=1e-3)
    assert table.vgs_for(device, 1.0, 1.0, 0.9, gm_id=8.0) > table.vgs_for(device, 1.0, 1.0, 0.9, gm_id=12.0)


def test_fallback_operating_point_counts_as_an_error():
    assert tables._ERROR.search("Note: Transient op started")
    assert not tables._ERROR.search("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
