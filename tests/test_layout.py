import json
import re
from pathlib import Path

import gdspy
import pytest

from dumpling_bias.errors import DesignError
from dumpling_bias.layout import build_layout, tech
from dumpling_bias.layout.__main__ import main
from dumpling_bias.layout.design import load, parse
from dumpling_bias.layout.generator import _pack, common_centroid
from dumpling_bias.layout.structure import check

ROOT = Path(__file__).resolve().parents[1]
BIAS_GEN = ROOT / "design/bias_gen.toml"

SMALL = """
[cell]
name = "small"
ports = ["vdd", "vss", "in", "out", "ra", "rb"]

[[device]]
name = "MA"
type = "nfet_01v8"
w = 1.0
l = 0.5
nf = 4
nets = {d = "in", g = "in", s = "vss", b = "vss"}
group = "mirror"

[[device]]
name = "MB"
type = "nfet_01v8"
w = 1.0
l = 0.5
nf = 4
nets = {d = "out", g = "in", s = "vss", b = "vss"}
group = "mirror"

[[device]]
name = "MP"
type = "pfet_01v8"
w = 2.0
l = 0.35
nf = 4
nets = {d = "out", g = "in", s = "vdd", b = "vdd"}
group = "pmos"

[[device]]
name = "R1"
type = "res_high_po_0p69"
w = 0.69
l = 3.0
nf = 3
nets = {p = "ra", n = "rb", b = "vss"}
group = "res"
"""

DRAWN = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon1": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20),
}


def write(tmp_path, text, name="small.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def read_gds(path):
    library = gdspy.GdsLibrary(infile=str(path))
    cells = library.top_level()
    assert len(cells) == 1
    return cells[0]


def inside(point, polygons):
    x, y = point
    for p in polygons:
        (x0, y0), (x1, y1) = p.min(axis=0), p.max(axis=0)
        if x0 <= x <= x1 and y0 <= y <= y1:
            return True
    return False


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    gds, summary = build_layout(write(folder, SMALL), folder)
    return gds, summary


# GDS CONTENTS
def test_small_cell_has_every_layer(small):
    gds, _ = small
    polygons = read_gds(gds).get_polygons(by_spec=True)
    missing = [name for name, spec in DRAWN.items() if spec not in polygons]
    assert not missing


def test_coordinates_are_on_the_manufacturing_grid(small):
    gds, _ = small
    for polygons in read_gds(gds).get_polygons(by_spec=True).values():
        for p in polygons:
            assert abs(p * 200 - (p * 200).round()).max() < 1e-6


def test_rebuild_gives_the_same_bytes(small, tmp_path):
    gds, _ = small
    again, _ = build_layout(write(tmp_path, SMALL), tmp_path)
    assert again.read_bytes() == gds.read_bytes()


def test_every_port_is_labelled_on_met3(small):
    gds, summary = small
    cell = read_gds(gds)
    polygons = cell.get_polygons(by_spec=True)
    labels = {label.text: label for label in cell.get_labels()}
    assert sorted(labels) == sorted(summary["ports"])
    for label in labels.values():
        assert (label.layer, label.texttype) == (70, 16)
        assert inside(label.position, polygons[(70, 16)])
        assert inside(label.position, polygons[(70, 20)])


def test_bias_gen_ports_are_labelled_on_metal(tmp_path):
    gds, summary = build_layout(BIAS_GEN, tmp_path, cell_name="bias_gen")
    cell = read_gds(gds)
    polygons = cell.get_polygons(by_spec=True)
    texts = sorted(label.text for label in cell.get_labels())
    assert texts == sorted(load(BIAS_GEN).ports)
    for label in cell.get_labels():
        assert inside(label.position, polygons[(label.layer, 20)])
    assert summary["width_um"] > 0 and summary["height_um"] > 0
    (x0, y0), (x1, y1) = cell.get_bounding_box()
    assert summary["bbox_um"] == pytest.approx([x0, y0, x1, y1], abs=5e-4)


# STRUCTURE REPORT
def test_rows_have_dummies_at_both_ends_and_a_ring(small, tmp_path):
    gds, _ = small
    report = json.loads(gds.with_suffix(".layout.json").read_text())
    rows = {row["group"]: row for row in report["rows"]}
    assert set(rows) == {"mirror", "pmos", "res"}
    assert rows["mirror"]["units"] == ["dummy", "MA", "MB", "MB", "MA", "dummy"]
    for row in rows.values():
        assert row["units"][0] == row["units"][-1] == "dummy"
        assert row["dummies"]["count"] == 2
        assert row["guard_ring"]["net"] == row["dummies"]["net"]
    assert rows["pmos"]["guard_ring"]["kind"] == "ntap"
    assert rows["pmos"]["guard_ring"]["net"] == "vdd"
    assert rows["mirror"]["guard_ring"]["kind"] == rows["res"]["guard_ring"]["kind"] == "ptap"


def test_pfet_with_its_own_bulk_gets_its_own_row(tmp_path):
    text = SMALL.replace('name = "MP"', 'name = "MQ"').replace('nets = {d = "out", g = "in", s = "vdd", b = "vdd"}',
                                                               'nets = {d = "out", g = "in", s = "sr", b = "sr"}')
    text += SMALL[SMALL.index("[[device]]\nname = \"MP\""):SMALL.index("[[device]]\nname = \"R1\"")]
    _, summary = build_layout(write(tmp_path, text), tmp_path)
    wells = sorted(r["guard_ring"]["net"] for r in summary["rows"] if r["kind"] == "pfet")
    assert wells == ["sr", "vdd"]


def test_deleted_device_is_left_out(tmp_path):
    text = BIAS_GEN.read_text()
    blocks = re.split(r"(?m)^(?=\[\[device\]\])", text)
    kept = [b for b in blocks if not re.search(r'^name = "MS[12]"$', b, re.M)]
    assert len(kept) == len(blocks) - 2
    _, summary = build_layout(write(tmp_path, "".join(kept), "bias_gen.toml"), tmp_path)
    units = [u for row in summary["rows"] for u in row["units"]]
    assert "MS1" not in units and "MS2" not in units
    assert "MSN" in units


# PLACEMENT AND TRACKS
def test_common_centroid_pairs():
    assert common_centroid([("A", 2), ("B", 2)]) == ["A", "B", "B", "A"]
    assert common_centroid([("A", 4), ("B", 4)]) == ["A", "B", "B", "A", "A", "B", "B", "A"]


@pytest.mark.parametrize("counts", [[("A", 2), ("B", 6)], [("B", 6), ("A", 2)], [("A", 5), ("B", 1)]])
def test_common_centroid_is_centred_in_both_orders(counts):
    order = common_centroid(counts)
    assert sorted(order) == sorted(n for n, k in counts for _ in range(k))
    middle = (len(order) - 1) / 2
    for name, _ in counts:
        positions = [k for k, n in enumerate(order) if n == name]
        assert abs(sum(positions) / len(positions) - middle) <= 0.5


def test_tracks_share_only_with_a_gap():
    tracks = _pack([("a", 0, 1000), ("b", 1600, 2000), ("c", 1599 + 1000, 3000)])
    assert [[n for n, _, _ in t] for t in tracks] == [["a", "b"], ["c"]]
    tracks = _pack([("a", 0, 1000), ("b", 1599, 2000)])
    assert len(tracks) == 2


# LIMITS
@pytest.mark.parametrize("key, good, bad", [("w = 1.0", "w = 0.42", "w = 0.415"), ("l = 0.5", "l = 0.15", "l = 0.145")])
def test_mos_size_just_past_the_limit(tmp_path, key, good, bad):
    build_layout(write(tmp_path, SMALL.replace(key, good, 1)), tmp_path)
    with pytest.raises(DesignError, match="no model bin"):
        build_layout(write(tmp_path, SMALL.replace(key, bad, 1)), tmp_path)


def test_resistor_length_just_past_the_limit(tmp_path):
    build_layout(write(tmp_path, SMALL.replace("l = 3.0", "l = 0.51")), tmp_path)
    with pytest.raises(DesignError, match="under the minimum"):
        build_layout(write(tmp_path, SMALL.replace("l = 3.0", "l = 0.505")), tmp_path)


def test_resistor_width_must_match_its_type(tmp_path):
    text = SMALL.replace("w = 0.69", "w = 1.41")
    with pytest.raises(DesignError, match="res_high_po_0p69 but w"):
        build_layout(write(tmp_path, text), tmp_path)


# BAD INPUT
def test_missing_design_file(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        build_layout(tmp_path / "absent.toml", tmp_path)


def test_garbled_design_file(tmp_path):
    with pytest.raises(DesignError, match="not valid TOML"):
        build_layout(write(tmp_path, SMALL[: len(SMALL) // 2] + "\n[[device\nname = "), tmp_path)


@pytest.mark.parametrize("text, message", [
    ("[cell]\nname = \"x\"\n", "ports"),
    ("[cell]\nname = \"x\"\nports = [\"vss\"]\n", "no \\[\\[device\\]\\]"),
    (SMALL.replace('[cell]', '[cel]'), "no \\[cell\\]"),
    (SMALL.replace('nf = 4\nnets = {d = "in"', 'nf = 3\nnets = {d = "in"'), "odd"),
    (SMALL.replace('g = "in", s = "vss", b = "vss"}\ngroup = "mirror"\n\n[[device]]\nname = "MB"',
                   'g = "in", s = "vss", b = "vdd"}\ngroup = "mirror"\n\n[[device]]\nname = "MB"'), "p substrate"),
    (SMALL.replace('nets = {d = "out", g = "in", s = "vss", b = "vss"}', 'nets = {d = "out", g = "in"}'), "nets"),
    (SMALL.replace('w = 2.0', 'w = "wide"'), "number"),
    (SMALL.replace('group = "pmos"', 'group = "mirror"'), "mixes"),
])
def test_bad_design_fails_clearly(tmp_path, text, message):
    with pytest.raises(DesignError, match=message):
        build_layout(write(tmp_path, text), tmp_path)


def test_unknown_device_type(tmp_path):
    with pytest.raises(DesignError, match="unknown type 'nokit_nfet'"):
        build_layout(write(tmp_path, SMALL.replace('type = "nfet_01v8"', 'type = "nokit_nfet"', 1)), tmp_path)


def test_unknown_kit():
    with pytest.raises(DesignError, match="nokit"):
        tech.load("nokit")


def test_parse_rejects_a_non_table():
    with pytest.raises(DesignError):
        parse(["not", "a", "table"])


def test_command_line(tmp_path, capsys):
    path = write(tmp_path, SMALL)
    assert main(["small", "--design", str(path), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "small.gds").is_file()
    assert main(["other", "--design", str(path), "--out", str(tmp_path / "x")]) == 2
    assert "describes small, not other" in capsys.readouterr().err
    assert not (tmp_path / "x" / "other.gds").exists()


# CHANNEL PARTS
CHANNEL = SMALL.replace('ports = ["vdd", "vss", "in", "out", "ra", "rb"]',
                        'ports = ["vdd", "vss", "in", "out", "ra", "rb"]\n\n[layout]\nmirrors = ["mirror"]\n'
                        'quiet = ["in", "out"]\n\n[layout.input]\ndevice = "MP"\nnet = "in"\ngroup = "pmos"') + """
[[device]]
name = "CA"
type = "cap_mim_m3_1"
w = 3.73
l = 3.73
nf = 2
nets = {c0 = "in", c1 = "out"}
group = "caps"
"""

TOP = """
[cell]
name = "top"
ports = ["vdd", "vss", "in", "out", "ra", "rb", "x"]

[[instance]]
name = "inner"
cell = "small"
nets = ["vdd", "vss", "in", "out", "ra", "rb"]

[[device]]
name = "MX"
type = "nfet_01v8"
w = 1.0
l = 0.5
nf = 2
nets = {d = "x", g = "in", s = "vss", b = "vss"}
group = "extra"
"""


@pytest.fixture(scope="module")
def channel_parts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    gds, summary = build_layout(write(folder, CHANNEL), folder)
    return gds, summary


def test_capacitor_row_has_no_ring_and_met3_pads(channel_parts):
    _, summary = channel_parts
    row = next(r for r in summary["rows"] if r["kind"] == "cap")
    assert row["guard_ring"] is None and row["units"] == ["CA", "CA"]
    assert summary["shelves"][-1] == ["caps"]
    polygons = read_gds(channel_parts[0]).get_polygons(by_spec=True)
    assert (89, 44) in polygons and (71, 20) in polygons


def test_record_passes_the_structure_check(channel_parts):
    gds, summary = channel_parts
    findings = check(gds.with_suffix(".layout.json"), gds)
    assert findings and all(f.passed for f in findings)
    assert summary["input"] == {"device": "MP", "net": "in", "group": "pmos", "drain": "out", "source": "vdd"}


def test_placed_cell_is_a_reference_with_risers(tmp_path):
    build_layout(write(tmp_path, SMALL), tmp_path)
    gds, summary = build_layout(write(tmp_path, TOP, "top.toml"), tmp_path)
    library = gdspy.GdsLibrary(infile=str(gds))
    top = library.cells["top"]
    assert [r.ref_cell.name for r in top.references] == ["small"]
    assert summary["shelves"][0] == ["inner"]
    assert (71, 20) in top.get_polygons(by_spec=True, depth=0)


def test_placed_cell_missing_stops_the_build(tmp_path):
    with pytest.raises(DesignError, match="no layout of small"):
        build_layout(write(tmp_path, TOP, "top.toml"), tmp_path)
    assert not (tmp_path / "top.gds").exists()


def test_quiet_nets_never_share_neighbouring_tracks():
    apart = {"a": {"b"}, "b": {"a"}}
    for intervals in ([("a", 0, 1000), ("b", 0, 1000)], [("b", 0, 1000), ("a", 0, 1000)]):
        rows = [[n for n, _, _ in t] for t in _pack(intervals, apart)]
        assert rows == [["a"], [], ["b"]]
    assert len(_pack([("a", 0, 1000), ("c", 0, 1000)], apart)) == 2


def test_mirror_with_two_odd_devices_stops_without_gds(tmp_path):
    build_layout(write(tmp_path, CHANNEL), tmp_path)
    assert (tmp_path / "small.gds").exists()
    text = CHANNEL.replace("nf = 4\nnets = {d = \"in\"", "nf = 2\nnets = {d = \"in\"", 1)
    text = text.replace("nf = 4\nnets = {d = \"out\", g = \"in\", s = \"vss\"", "nf = 2\nnets = {d = \"out\", g = \"in\", s = \"vss\"", 1)
    with pytest.raises(DesignError, match="odd count of two-finger units"):
        build_layout(write(tmp_path, text), tmp_path)
    assert not (tmp_path / "small.gds").exists() and not (tmp_path / "small.layout.json").exists()


def test_finger_width_without_a_model_bin(tmp_path):
    build_layout(write(tmp_path, SMALL.replace("w = 2.0", "w = 100.0")), tmp_path)
    with pytest.raises(DesignError, match="no model bin"):
        build_layout(write(tmp_path, SMALL.replace("w = 2.0", "w = 100.5")), tmp_path)
    assert not (tmp_path / "small.gds").exists()


@pytest.mark.parametrize("text, message", [
    (CHANNEL.replace('mirrors = ["mirror"]', 'mirrors = ["nogroup"]'), "names no group"),
    (CHANNEL.replace('mirrors = ["mirror"]', 'mirrors = ["res"]'), "not transistors"),
    (CHANNEL.replace('quiet = ["in", "out"]', 'quiet = ["in", "nonet"]'), "no device uses"),
    (CHANNEL.replace('device = "MP"', 'device = "MA"'), "is in group mirror"),
    (CHANNEL.replace('net = "in"\ngroup', 'net = "ra"\ngroup'), "not a net of MP"),
    (CHANNEL.replace('w = 3.73\nl = 3.73', 'w = 3.73\nl = 4.0'), "square"),
    (CHANNEL.replace('w = 3.73\nl = 3.73', 'w = 0.5\nl = 0.5'), "minimum capm"),
    (CHANNEL.replace('quiet = ["in", "out"]', 'quiet = ["in", "out"]\nshelves = [["nogroup"]]'), "names no group"),
    (CHANNEL.replace('quiet = ["in", "out"]', 'quiet = ["in", "out"]\nshelves = [["mirror"], ["mirror"]]'),
     "on two shelves"),
    (CHANNEL.replace('quiet = ["in", "out"]', 'quiet = ["in", "out"]\nshelves = [["caps"]]'), "last shelf"),
    (CHANNEL.replace('quiet = ["in", "out"]', 'quiet = ["in", "out"]\nshelves = [[]]'), "lists of group names"),
    (CHANNEL.replace('quiet = ["in", "out"]', 'quiet = ["in", "out"]\nshelves = ["mirror"]'), "lists of group names"),
])
def test_bad_layout_table_fails_clearly(tmp_path, text, message):
    with pytest.raises(DesignError, match=message):
        build_layout(write(tmp_path, text), tmp_path)


def test_fixed_shelves_keep_their_groups_and_order(tmp_path):
    # Two fixed shelves in the given order over the first-fit rows, and the capacitors on the last shelf.
    text = CHANNEL.replace('quiet = ["in", "out"]', 'quiet = ["in", "out"]\nshelves = [["mirror", "pmos"], ["res"]]')
    _, summary = build_layout(write(tmp_path, text), tmp_path)
    shelves = summary["shelves"]
    assert shelves[-3:] == [["mirror", "pmos"], ["res"], ["caps"]]
    flipped = CHANNEL.replace('quiet = ["in", "out"]', 'quiet = ["in", "out"]\nshelves = [["res"], ["pmos", "mirror"]]')
    (tmp_path / "flipped").mkdir()
    _, summary = build_layout(write(tmp_path / "flipped", flipped), tmp_path / "flipped")
    assert summary["shelves"][-3:] == [["res"], ["pmos", "mirror"], ["caps"]]
