import json
from pathlib import Path

import gdspy
import pytest

from dumpling_bias.layout.structure import check, main

CASES = Path(__file__).resolve().parent / "cases/structure"
PITCH = 0.5                 # um, a 1 um unit box with two fingers
SUBCELL_OFFSET = (3.0, 2.0)


def load(name):
    return json.loads((CASES / f"{name}.json").read_text())


def ring_rects(ring, gap=None):
    """Four tap strips round the inner box; gap = (side, width) splits one side in the middle."""
    x0, y0, x1, y1 = ring["inner_box_um"]
    t = ring["tap_width_um"]
    sides = {"bottom": (x0 - t, y0 - t, x1 + t, y0), "top": (x0 - t, y1, x1 + t, y1 + t),
             "left": (x0 - t, y0, x0, y1), "right": (x1, y0, x1 + t, y1)}
    rects = []
    for side, (a, b, c, d) in sides.items():
        if gap is None or side != gap[0]:
            rects.append((a, b, c, d))
        elif side in ("bottom", "top"):
            middle = (a + c) / 2
            rects += [(a, b, middle - gap[1] / 2, d), (middle + gap[1] / 2, b, c, d)]
        else:
            middle = (b + d) / 2
            rects += [(a, b, c, middle - gap[1] / 2), (a, middle + gap[1] / 2, c, d)]
    return rects


LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44), "li1": (67, 20),
          "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20)}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdspy.Rectangle((x0, y0), (x1, y1), layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def cut(cell, layer, x, y, half=0.04):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def unit_nets(row, index, entry, swapped):
    """Source, drain and gate of a placement; a dummy has all three on the row's rail."""
    owner = row["placements"][index]["owner"]
    rail = row["guard_ring"]["net"] if row["guard_ring"] else entry["source"]
    if owner is None:
        return rail, rail, rail
    if owner == entry["device"]:
        source, drain, gate = entry["source"], entry["drain"], entry["net"]
    else:
        source, drain, gate = rail, f"{owner.lower()}_d", f"{owner.lower()}_g"
    return (drain, source, gate) if index in swapped else (source, drain, gate)


def draw_input_row(cell, row, entry, bare=(), swapped=()):
    """Two-finger units as the generator draws them: poly across the diffusion, a contacted li1 and met1
    stripe on each column and on the gate bar, and a met2 bus for each net beside the row."""
    nets = [unit_nets(row, k, entry, swapped) for k in range(len(row["placements"]))]
    below = list(dict.fromkeys(net for source, drain, _ in nets for net in (source, drain)))
    above = list(dict.fromkeys(gate for _, _, gate in nets))
    bus = {("s", net): -1.2 - 0.4 * k for k, net in enumerate(below)}
    bus.update({("g", net): 2.0 + 0.4 * k for k, net in enumerate(above)})
    x_first = min(p["box_um"][0] for p in row["placements"])
    x_last = max(p["box_um"][2] for p in row["placements"])
    for (_, _), y in bus.items():
        rect(cell, "met2", x_first - 0.5, y - 0.1, x_last, y + 0.1)

    # The rail's gate bus meets its source bus through a strap left of the row.
    for net in set(below) & set(above):
        rect(cell, "met2", x_first - 0.5, bus["s", net], x_first - 0.3, bus["g", net])

    for index, (placement, (source, drain, gate)) in enumerate(zip(row["placements"], nets)):
        x0, y0, _, y1 = placement["box_um"]
        if (row["group"], index) not in bare:
            rect(cell, "diff", x0 + 0.1, y0, x0 + 0.9, y1)
        for finger in (0.3, 0.6):
            rect(cell, "poly", x0 + finger, y0 - 0.1, x0 + finger + 0.1, y1 + 0.3)
        rect(cell, "poly", x0 + 0.3, y1 + 0.15, x0 + 0.7, y1 + 0.3)
        for centre, net in ((0.2, source), (0.5, drain), (0.8, source)):
            x, y = x0 + centre, bus["s", net]
            rect(cell, "li1", x - 0.05, y0, x + 0.05, y1)
            rect(cell, "met1", x - 0.05, y, x + 0.05, y1)
            cut(cell, "licon1", x, (y0 + y1) / 2)
            cut(cell, "mcon", x, (y0 + y1) / 2)
            cut(cell, "via", x, y)
        x, y = x0 + 0.5, bus["g", gate]
        rect(cell, "li1", x - 0.08, y1 + 0.15, x + 0.08, y1 + 0.35)
        rect(cell, "met1", x - 0.05, y1 + 0.15, x + 0.05, y)
        cut(cell, "licon1", x, y1 + 0.23)
        cut(cell, "mcon", x, y1 + 0.23)
        cut(cell, "via", x, y)


def draw(record, path, bare=(), gap=None, sub=(), tap=True, name=None, swapped=()):
    """GDS of a record: diffusion in every placement box, whole units in the input row, and a tap ring
    round every guard ring. Rows in sub go into a shifted subcell; gap = (group, side, width); swapped
    holds the input row's units drawn with drain and source exchanged."""
    top = gdspy.Cell(name or record["cell"], exclude_from_current=True)
    inner = gdspy.Cell("bias_gen_sub", exclude_from_current=True)
    library = gdspy.GdsLibrary(unit=1e-6, precision=1e-9)
    library.add([top, inner])
    top.add(gdspy.CellReference(inner, SUBCELL_OFFSET))
    entry = record.get("input")

    for row in record["rows"]:
        cell, (dx, dy) = (inner, SUBCELL_OFFSET) if row["group"] in sub else (top, (0.0, 0.0))
        if entry is not None and row["group"] == entry["group"]:
            draw_input_row(cell, row, entry, bare, swapped)
        else:
            for index, placement in enumerate(row["placements"]):
                if (row["group"], index) not in bare:
                    x0, y0, x1, y1 = placement["box_um"]
                    rect(cell, "diff", x0 + 0.1 - dx, y0 - dy, x1 - 0.1 - dx, y1 - dy)
        if row["guard_ring"] and tap:
            side = gap[1:] if gap and gap[0] == row["group"] else None
            for a, b, c, d in ring_rects(row["guard_ring"], side):
                rect(cell, "tap", a - dx, b - dy, c - dx, d - dy)
    library.write_gds(str(path))
    return path


def run(record, tmp_path, drawn=None, **drawing):
    """Check a record against the GDS drawn from it, or from drawn where the record can't be drawn."""
    record_path = tmp_path / "cell.layout.json"
    record_path.write_text(json.dumps(record))
    return check(record_path, draw(drawn or record, tmp_path / "cell.gds", **drawing))


def items(findings):
    return {finding.item: finding for finding in findings}


def failed(findings):
    return [finding.item for finding in findings if not finding.passed]


# MIRROR ROWS

def test_mirror_row_passes(tmp_path):
    findings = run(load("mirror"), tmp_path)
    assert failed(findings) == []
    assert {"nmirror devices", "nmirror dummies", "nmirror MA centroid", "nmirror MB centroid",
            "nmirror diffusion"} <= set(items(findings))
    assert "offset +0.000 um" in items(findings)["nmirror MA centroid"].figure


@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("pitches, passes", [(0.49, True), (0.51, False), (1.0, False)])
def test_centroid_limit(tmp_path, sign, pitches, passes):
    record = load("mirror")
    for placement in record["rows"][0]["placements"]:
        if placement["owner"] == "MB":
            box = placement["box_um"]
            box[0] += sign * pitches * PITCH
            box[2] += sign * pitches * PITCH
    found = items(run(record, tmp_path))
    assert found["nmirror MB centroid"].passed is passes
    assert f"{sign * pitches:+.2f} pitch" in found["nmirror MB centroid"].figure
    assert found["nmirror MA centroid"].passed


@pytest.mark.parametrize("order, sign", [(["MA", "MB", "MA", "MB"], "-"), (["MB", "MA", "MB", "MA"], "+")])
def test_unequal_placements_in_both_orders(tmp_path, order, sign):
    record = load("mirror")
    row = record["rows"][0]
    row["units"][1:5] = order
    for placement, owner in zip(row["placements"][1:5], order):
        placement["owner"] = owner
    found = items(run(record, tmp_path))
    assert not found["nmirror MA centroid"].passed
    assert f"offset {sign}0.750 um, {sign}1.50 pitch" in found["nmirror MA centroid"].figure
    assert not found["nmirror MB centroid"].passed


@pytest.mark.parametrize("end, side", [(0, "left"), (-1, "right")])
def test_dummy_missing_at_either_end(tmp_path, end, side):
    record = load("mirror")
    row = record["rows"][0]
    del row["units"][end], row["placements"][end]
    findings = run(record, tmp_path)
    assert failed(findings) == ["nmirror dummies"]
    assert f"{side} end (MA)" in items(findings)["nmirror dummies"].figure


@pytest.mark.parametrize("index", [0, 5])
def test_dummy_without_diffusion(tmp_path, index):
    findings = run(load("mirror"), tmp_path, bare={("nmirror", index)})
    assert failed(findings) == ["nmirror diffusion"]
    assert f"none in box {index} (dummy)" in items(findings)["nmirror diffusion"].figure


@pytest.mark.parametrize("devices", [[], ["MA", "MB"]])
def test_mirror_of_dummies_only(tmp_path, devices):
    record = load("mirror")
    row = record["rows"][0]
    row["devices"] = devices
    row["units"] = ["dummy"] * len(row["units"])
    for placement in row["placements"]:
        placement["owner"] = None
    findings = run(record, tmp_path)
    assert failed(findings) == ["nmirror devices"]
    assert items(findings)["nmirror devices"].figure == "the row holds only dummies, no device of the mirror"


@pytest.mark.parametrize("units, passes", [
    (["dummy", "dummy", "MA", "dummy", "dummy", "dummy"], False),
    (["dummy", "dummy", "MA", "MB", "dummy", "dummy"], True),
    (["dummy", "dummy", "MB", "MA", "dummy", "dummy"], True),
])
def test_mirror_needs_two_devices(tmp_path, units, passes):
    record = load("mirror")
    row = record["rows"][0]
    row["devices"] = sorted(set(units) - {"dummy"})
    row["units"] = units
    for placement, unit in zip(row["placements"], units):
        placement["owner"] = None if unit == "dummy" else unit
    found = items(run(record, tmp_path))
    assert found["nmirror devices"].passed is passes
    if not passes:
        assert found["nmirror devices"].figure == "only MA has units in the row, a mirror needs two"


def test_input_cell_mirror_of_dummies_only(tmp_path):
    record = load("input")
    row = record["rows"][1]
    row["devices"] = []
    row["units"] = ["dummy"] * len(row["units"])
    for placement in row["placements"]:
        placement["owner"] = None
    findings = run(record, tmp_path, sub={"a1_mirror"})
    assert failed(findings) == ["a1_mirror devices"]


def test_mirror_without_row(tmp_path):
    record = load("mirror")
    record["mirrors"].append("pmirror")
    assert failed(run(record, tmp_path)) == ["pmirror row"]


# INPUT DEVICE

def hand_over(row, index, owner):
    """Give a unit of the input row to another owner, or to the dummies, with its terminals."""
    x0, _, x1, _ = row["placements"][index]["box_um"]
    row["units"][index] = owner or "dummy"
    row["placements"][index]["owner"] = owner
    row["terminals"] = [t for t in row["terminals"] if not x0 < t["x_um"] < x1]


def test_input_row_passes(tmp_path):
    findings = run(load("input"), tmp_path, sub={"a1_mirror"})
    assert failed(findings) == []
    found = items(findings)
    assert {"input M1 units", "input M1 columns", "m1 M1 centroid", "a1_mirror M5 centroid"} <= set(found)
    assert found["input M1 units"].figure.startswith("4 units in the GDS of m1 with their gates on in (record 4")
    assert found["input M1 columns"].figure == "all 4 units read vss csa_out vss across their two gates"
    assert found["m1 ring around M1 units"].figure == "all 4 inside a closed ptap (vss) loop"
    assert found["m1 ring around in terminals"].figure == "all 4 inside a closed ptap (vss) loop"


def test_input_row_without_diffusion(tmp_path):
    bare = {("m1", index) for index in range(6)}
    found = items(run(load("input"), tmp_path, bare=bare))
    assert not found["input M1 units"].passed
    assert found["input M1 units"].figure.startswith("0 units in the GDS of m1")
    assert found["input M1 columns"].figure == "no unit to read"
    assert not found["m1 M1 centroid"].passed


@pytest.mark.parametrize("index", [1, 3, 4])
def test_input_unit_with_drain_and_source_swapped(tmp_path, index):
    record = load("input")
    x0 = record["rows"][0]["placements"][index]["box_um"][0]
    for terminal in record["rows"][0]["terminals"]:
        if abs(terminal["x_um"] - x0 - 0.5) < 0.01 and terminal["net"] == "csa_out":
            terminal["net"] = "vss"
        elif x0 < terminal["x_um"] < x0 + 1.0 and terminal["net"] == "vss":
            terminal["net"] = "csa_out"
    findings = run(record, tmp_path, swapped={index})
    assert failed(findings) == ["input M1 columns"]
    assert items(findings)["input M1 columns"].figure == f"unit at x {x0 + 0.1:.3f} um reads csa_out vss csa_out"


def test_input_unit_swapped_in_the_gds_only(tmp_path):
    findings = run(load("input"), tmp_path, swapped={2})
    assert failed(findings)[0] == "input M1 nets"
    assert items(findings)["input M1 nets"].figure == "the terminals of csa_out lie on 2 separate nets in the GDS"


def run_with_shapes(record, tmp_path, shapes):
    """Check a record against its own drawing with extra polygons, given as (layer, points)."""
    drawn = draw(record, tmp_path / "cell.gds")
    library = gdspy.GdsLibrary(infile=str(drawn))
    for layer, points in shapes:
        library.cells[record["cell"]].add(gdspy.Polygon(points, layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))
    library.write_gds(str(drawn))
    (tmp_path / "cell.layout.json").write_text(json.dumps(record))
    return items(check(tmp_path / "cell.layout.json", drawn))


def box(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


@pytest.mark.parametrize("shapes, message", [
    ([("poly", box(2.1, 0.5, 2.15, 1.3))], "a gate at (2.100, 0.500) um ends inside its diffusion"),
    ([("licon1", box(1.605, 0.1, 1.635, 0.13)), ("li1", box(1.603, 0.08, 1.638, 0.15))],
     "the column at x 1.600 to 1.800 um has contacts on 2 nets"),
    ([("diff", [(0.2, 0.2), (0.5, 0.2), (0.5, 0.4), (0.3, 0.4), (0.3, 0.6), (0.2, 0.6)])],
     "the diffusion at (0.200, 0.200) um is not a rectangle"),
])
def test_input_unit_that_can_not_be_read(tmp_path, shapes, message):
    found = run_with_shapes(load("input"), tmp_path, shapes)
    assert not found["input M1 nets"].passed
    assert found["input M1 nets"].figure == message


def test_input_unit_with_a_third_gate(tmp_path):
    found = run_with_shapes(load("input"), tmp_path, [("poly", box(1.91, -0.1, 1.94, 1.3))])
    assert found["input M1 nets"].passed
    assert found["input M1 units"].passed
    assert found["input M1 columns"].figure == "unit at x 1.600 um reads vss no contact csa_out vss"


def test_input_gate_split_from_its_bus(tmp_path):
    record = load("input")
    record["rows"][0]["terminals"].append({"net": "in", "x_um": 10.0, "y_um": 0.5, "layer": "met1"})
    found = run_with_shapes(record, tmp_path, [("met1", box(9.9, 0.4, 10.1, 0.6))])
    assert found["input M1 nets"].figure == "the terminals of in lie on 2 separate nets in the GDS"


@pytest.mark.parametrize("owned, passes", [((1, 4), True), ((1,), False)])
def test_input_needs_two_units(tmp_path, owned, passes):
    record = load("input")
    row = record["rows"][0]
    for index in range(1, 5):
        if index not in owned:
            hand_over(row, index, None)
    found = items(run(record, tmp_path))
    assert found["input M1 units"].passed is passes
    assert found["input M1 units"].figure.startswith(f"{len(owned)} units in the GDS")


def test_input_centroid_outside_mirrors(tmp_path):
    record = load("input")
    row = record["rows"][0]
    row["devices"].append("M2")
    for index in (3, 4):
        hand_over(row, index, "M2")
    found = items(run(record, tmp_path))
    assert found["input M1 nets"].passed
    assert not found["m1 M1 centroid"].passed
    assert found["m1 M1 centroid"].figure.startswith("offset -1.500 um, -3.75 pitch")
    assert found["m1 M1 centroid"].rule == 2


def test_input_unit_in_another_row(tmp_path):
    record = load("input")
    row = record["rows"][1]
    row["devices"].append("M1")
    row["units"][0] = "M1"
    row["placements"][0]["owner"] = "M1"
    found = items(run(record, tmp_path))
    assert not found["input M1 units"].passed
    assert "others in a1_mirror" in found["input M1 units"].figure


def test_input_row_missing(tmp_path):
    record = load("input")
    record["input"]["group"] = "m9"
    assert failed(run(record, tmp_path)) == ["input M1 row"]


# GUARD RING

@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_with_one_gap(tmp_path, side):
    findings = run(load("input"), tmp_path, gap=("m1", side, 0.4))
    assert failed(findings) == ["m1 ring around M1 units", "m1 ring around in terminals"]
    assert items(findings)["m1 ring around M1 units"].figure.startswith(
        "unit at x 1.600 um, unit at x 3.100 um, unit at x 4.600 um, unit at x 6.100 um reached")


@pytest.mark.parametrize("width, passes", [(0.0, True), (0.001, False)])
def test_ring_split_or_one_nanometre_open(tmp_path, width, passes):
    findings = run(load("input"), tmp_path, gap=("m1", "left", width))
    assert items(findings)["m1 ring around M1 units"].passed is passes


def test_input_terminal_outside_ring(tmp_path):
    record = load("input")
    record["rows"][0]["terminals"].append({"net": "in", "x_um": 10.0, "y_um": 0.5, "layer": "met1"})
    findings = run(record, tmp_path)

    # The terminal stands on no met1 of the GDS, so the trace of the row fails as well.
    assert set(failed(findings)) >= {"m1 ring around in terminals", "input M1 nets"}
    assert items(findings)["m1 ring around in terminals"].figure.startswith("terminal (10.000, 0.500) reached")
    assert items(findings)["input M1 nets"].figure == "the terminal of in at (10.000, 0.500) um lies on no met1"


def test_input_row_without_ring(tmp_path):
    record = load("input")
    record["rows"][0]["guard_ring"] = None
    assert failed(run(record, tmp_path)) == ["m1 guard ring"]


def test_input_net_without_terminal(tmp_path):
    record = load("input")
    record["input"]["net"] = "in_pad"
    found = items(run(record, tmp_path))
    assert not found["m1 guard ring"].passed
    assert found["input M1 nets"].figure == "the record gives in_pad no terminal in the row"


# MISSING OR GARBLED INPUT

def only_failure(findings, item):
    assert len(findings) == 1 and findings[0].item == item and not findings[0].passed
    return findings[0].figure


def test_no_record(tmp_path):
    figure = only_failure(check(tmp_path / "none.json", draw(load("mirror"), tmp_path / "cell.gds")), "record")
    assert "can't be read" in figure


def test_garbled_record(tmp_path):
    figure = only_failure(check(CASES / "garbled.json", draw(load("mirror"), tmp_path / "cell.gds")), "record")
    assert "is not JSON" in figure


@pytest.mark.parametrize("text", ["[]", '{"cell": "bias_gen", "mirrors": [], "rows": NaN}'])
def test_record_of_wrong_shape(tmp_path, text):
    (tmp_path / "cell.layout.json").write_text(text)
    only_failure(check(tmp_path / "cell.layout.json", draw(load("mirror"), tmp_path / "cell.gds")), "record")


@pytest.mark.parametrize("path, key", [
    ((), "mirrors"), ((), "rows"), ((), "input"), (("input",), "net"), (("rows", 0), "placements"),
    (("rows", 0), "guard_ring"), (("rows", 0), "terminals"), (("rows", 0, "placements", 2), "box_um"),
    (("input",), "drain"), (("input",), "source"), (("rows", 0, "guard_ring"), "inner_box_um"),
    (("rows", 0, "terminals", 0), "x_um"), (("rows", 0, "terminals", 0), "layer"),
])
def test_key_missing(tmp_path, path, key):
    record = load("input")
    table = record
    for step in path:
        table = table[step]
    del table[key]
    assert f"has no key '{key}'" in only_failure(run(record, tmp_path, drawn=load("input")), "record")


def test_placements_and_units_differ(tmp_path):
    record = load("mirror")
    record["rows"][0]["placements"].pop(2)
    assert "5 placements for 6 units" in only_failure(run(record, tmp_path), "record")


def test_owner_and_unit_disagree(tmp_path):
    record = load("mirror")
    record["rows"][0]["units"][2] = "MA"
    assert "belongs to MB, but units gives MA" in only_failure(run(record, tmp_path), "record")


@pytest.mark.parametrize("box", [[3.0, 0.0, 4.0], [3.0, 0.0, "4.0", 1.0], "box", [4.0, 0.0, 3.0, 1.0], None])
def test_box_not_four_numbers(tmp_path, box):
    record = load("mirror")
    record["rows"][0]["placements"][2]["box_um"] = box
    assert "not four numbers" in only_failure(run(record, tmp_path, drawn=load("mirror")), "record")


def test_nothing_to_check(tmp_path):
    record = load("mirror")
    record["mirrors"] = []
    assert failed(run(record, tmp_path)) == ["record"]


def test_no_gds(tmp_path):
    (tmp_path / "cell.layout.json").write_text(json.dumps(load("mirror")))
    assert "does not exist" in only_failure(check(tmp_path / "cell.layout.json", tmp_path / "cell.gds"), "GDS")


def test_garbled_gds(tmp_path):
    (tmp_path / "cell.layout.json").write_text(json.dumps(load("mirror")))
    (tmp_path / "cell.gds").write_bytes(b"not a stream file\n")
    assert "not a readable GDS" in only_failure(check(tmp_path / "cell.layout.json", tmp_path / "cell.gds"), "GDS")


def test_gds_without_the_cell(tmp_path):
    (tmp_path / "cell.layout.json").write_text(json.dumps(load("mirror")))
    draw(load("mirror"), tmp_path / "cell.gds", name="other")
    assert "has no cell bias_gen" in only_failure(check(tmp_path / "cell.layout.json", tmp_path / "cell.gds"), "GDS")


def test_no_tap_at_all(tmp_path):
    assert "has no tap" in only_failure(run(load("mirror"), tmp_path, tap=False), "GDS")


# COMMAND

def test_command_passes(tmp_path, capsys):
    (tmp_path / "cell.layout.json").write_text(json.dumps(load("input")))
    draw(load("input"), tmp_path / "cell.gds", sub={"a1_mirror"})
    assert main([str(tmp_path / "cell.layout.json"), str(tmp_path / "cell.gds")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "layout_structure: PASS"


def test_command_fails_without_record(tmp_path, capsys):
    assert main([str(tmp_path / "none.json"), str(tmp_path / "none.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("rule 4 record: FAIL")
    assert lines[-1] == "layout_structure: FAIL"
