import argparse
import json
import math
import sys
import traceback
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import gdspy

from dumpling_bias.errors import DesignError

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
CONDUCTORS = {"poly": POLY, "tap": TAP, "li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20)}
CUTS = {                        # cut layer: the conductors below it, the conductor above it
    "licon1": ((66, 44), ("poly", "tap"), "li1"),
    "mcon": ((67, 44), ("li1",), "met1"),
    "via": ((68, 44), ("met1",), "met2"),
    "via2": ((69, 44), ("met2",), "met3"),
}
ROW_KINDS = ("nfet", "pfet", "res", "cap")
RING_KINDS = ("ntap", "ptap")
INPUT_CELL = "pad_channel"      # the only cell with a CSA input device
EPSILON = 1e-6                  # um, well under the 1 nm grid
HALF_NM = 2000                  # grid units per um in the ring fill
WINDOW_UM = 3.0                 # the input row's nets are traced this far outside its placements
BUCKET_UM = 4.0


@dataclass
class Finding:
    rule: int
    item: str
    passed: bool
    figure: str

    def line(self):
        return f"rule {self.rule} {self.item}: {'pass' if self.passed else 'FAIL'}, {self.figure}"


# RECORD

def _name(value):
    return isinstance(value, str) and value != ""


def _names(value):
    return isinstance(value, list) and all(_name(v) for v in value)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _box(value):
    return (isinstance(value, list) and len(value) == 4 and all(_number(v) for v in value)
            and value[0] < value[2] and value[1] < value[3])


def _field(table, key, where, test, meaning):
    if not isinstance(table, dict):
        raise DesignError(f"{where} is not an object")
    if key not in table:
        raise DesignError(f"{where} has no key {key!r}")
    if not test(table[key]):
        raise DesignError(f"{where} {key} is {json.dumps(table[key])}, not {meaning}")
    return table[key]


def _no_constant(word):
    raise ValueError(f"{word} is not a number")


def read_record(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DesignError(f"{path} can't be read ({error.strerror})") from None
    try:
        record = json.loads(text, parse_constant=_no_constant)
    except ValueError as error:
        raise DesignError(f"{path} is not JSON ({error})") from None

    where = str(path)
    cell = _field(record, "cell", where, _name, "a cell name")
    _field(record, "mirrors", where, _names, "a list of row groups")
    rows = _field(record, "rows", where, lambda v: isinstance(v, list) and v, "a list of rows")
    if cell == INPUT_CELL or "input" in record:
        source = _field(record, "input", where, lambda v: isinstance(v, dict), "an object")
        for key in ("device", "net", "group", "drain", "source"):
            _field(source, key, f"{where} input", _name, "a name")

    groups = set()
    for index, row in enumerate(rows):
        group = _field(row, "group", f"{where} row {index}", _name, "a name")
        if group in groups:
            raise DesignError(f"{where} has two rows named {group}")
        groups.add(group)
        _read_row(row, f"{where} row {group}")
    return record


def _read_row(row, where):
    _field(row, "kind", where, lambda v: v in ROW_KINDS, " or ".join(ROW_KINDS))
    devices = _field(row, "devices", where, _names, "a list of device names")
    units = _field(row, "units", where, _names, "a list of owners")
    placements = _field(row, "placements", where, lambda v: isinstance(v, list), "a list")
    if len(placements) != len(units):
        raise DesignError(f"{where} has {len(placements)} placements for {len(units)} units")

    for index, (unit, placement) in enumerate(zip(units, placements)):
        at = f"{where} placement {index}"
        owner = _field(placement, "owner", at, lambda v: v is None or _name(v), "a device name or null")
        _field(placement, "box_um", at, _box, "four numbers x0 < x1, y0 < y1")
        _field(placement, "fingers", at, lambda v: isinstance(v, int) and not isinstance(v, bool) and v >= 0,
               "a whole number")
        if (owner or "dummy") != unit:
            raise DesignError(f"{at} belongs to {owner or 'a dummy'}, but units gives {unit}")
        if owner is not None and owner not in devices:
            raise DesignError(f"{at} belongs to {owner}, which is not a device of the row")

    ring = _field(row, "guard_ring", where, lambda v: v is None or isinstance(v, dict), "an object or null")
    if ring is not None:
        at = f"{where} guard_ring"
        _field(ring, "kind", at, lambda v: v in RING_KINDS, "ntap or ptap")
        _field(ring, "net", at, _name, "a net name")
        _field(ring, "inner_box_um", at, _box, "four numbers x0 < x1, y0 < y1")
        _field(ring, "tap_width_um", at, lambda v: _number(v) and v > 0, "a width")

    terminals = _field(row, "terminals", where, lambda v: isinstance(v, list), "a list")
    for index, terminal in enumerate(terminals):
        at = f"{where} terminal {index}"
        _field(terminal, "net", at, _name, "a net name")
        _field(terminal, "x_um", at, _number, "a number")
        _field(terminal, "y_um", at, _number, "a number")
        _field(terminal, "layer", at, lambda v: v in CONDUCTORS, "a conductor layer")


# GDS

def read_layout(path, cell):
    """Diffusion and tap polygons of the cell, flattened, in um."""
    if not Path(path).is_file():
        raise DesignError(f"{path} does not exist")
    try:
        library = gdspy.GdsLibrary(infile=str(path), units="convert")
    except Exception as error:  # gdspy raises whatever its parser hits on a damaged stream
        raise DesignError(f"{path} is not a readable GDS ({type(error).__name__}: {error})") from None
    if cell not in library.cells:
        raise DesignError(f"{path} has no cell {cell}")

    shapes = library.cells[cell].get_polygons(by_spec=True)
    diff, tap = shapes.get(DIFF, []), shapes.get(TAP, [])
    layers = list(CONDUCTORS.values()) + [spec for spec, _, _ in CUTS.values()]
    if not tap:
        raise DesignError(f"{path} cell {cell} has no tap ({TAP[0]}/{TAP[1]})")
    for points in tap:
        for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
            if abs(x1 - x0) > EPSILON and abs(y1 - y0) > EPSILON:
                raise DesignError(f"{path} has a slanted tap edge at ({x0:.3f}, {y0:.3f}) um")
    return {"diff": diff, "tap": tap, "shapes": {spec: shapes.get(spec, []) for spec in layers}}


def _holds_diffusion(box, polygons):
    x0, y0, x1, y1 = box
    near = [p for p in polygons
            if p[:, 0].min() < x1 and p[:, 0].max() > x0 and p[:, 1].min() < y1 and p[:, 1].max() > y0]
    if not near:
        return False
    overlap = gdspy.boolean(gdspy.Rectangle((x0, y0), (x1, y1)), near, "and")
    return overlap is not None and overlap.area() > 0


# CENTROID

def _centroid(rule, row, device):
    item = f"{row['group']} {device} centroid"
    own = [(p["box_um"], p["fingers"]) for p in row["placements"] if p["owner"] == device]
    placed = [p["box_um"] for p in row["placements"] if p["owner"] is not None]
    if not own:
        return Finding(rule, item, False, "the device has no placement in the row")
    return _offset(rule, item, own, placed)


def _offset(rule, item, own, placed):
    """The device's centroid against the centre of the placed units; own holds (box, fingers)."""
    centre = (min(box[0] for box in placed) + max(box[2] for box in placed)) / 2
    centroid = sum((box[0] + box[2]) / 2 for box, _ in own) / len(own)
    # A resistor segment has no gate fingers, so one segment counts as one pitch.
    pitch = sum((box[2] - box[0]) / max(fingers, 1) for box, fingers in own) / len(own)
    offset = centroid - centre
    return Finding(rule, item, abs(offset) <= pitch / 2 + EPSILON,
                   f"offset {offset:+.3f} um, {offset / pitch:+.2f} pitch (limit 0.5, pitch {pitch:.3f} um)")


# RULES

def _mirror(group, row, layout):
    if row is None:
        return [Finding(1, f"{group} row", False, "named as a mirror, but the record has no such row")]
    placements = row["placements"]
    if not placements:
        return [Finding(1, f"{group} row", False, "the row has no placements")]

    owners = list(dict.fromkeys(p["owner"] for p in placements if p["owner"] is not None))
    if not owners:
        return [Finding(1, f"{group} devices", False, "the row holds only dummies, no device of the mirror")]
    if len(owners) < 2:
        return [Finding(1, f"{group} devices", False, f"only {owners[0]} has units in the row, a mirror needs two")]

    ends = [f"{side} end ({p['owner']})" for side, p in (("left", placements[0]), ("right", placements[-1]))
            if p["owner"] is not None]
    if ends:
        dummies = Finding(1, f"{group} dummies", False, f"no dummy at the {' or the '.join(ends)}")
    else:
        dummies = Finding(1, f"{group} dummies", True, "a dummy at each end")
    findings = [Finding(1, f"{group} devices", True, f"{', '.join(owners)} with units in the row"), dummies]
    findings += [_centroid(1, row, device) for device in row["devices"]]

    bare = [f"{k} ({p['owner'] or 'dummy'})" for k, p in enumerate(placements)
            if not _holds_diffusion(p["box_um"], layout["diff"])]
    if bare:
        findings.append(Finding(1, f"{group} diffusion", False, f"none in box {', '.join(bare)}"))
    else:
        findings.append(Finding(1, f"{group} diffusion", True, f"in all {len(placements)} boxes"))
    return findings


def _input(record, rows, layout):
    entry = record["input"]
    device, net, group = entry["device"], entry["net"], entry["group"]
    row = rows.get(group)
    if row is None:
        return [Finding(2, f"input {device} row", False, f"the record has no row {group}")]

    own = [(k, p) for k, p in enumerate(row["placements"]) if p["owner"] == device]
    elsewhere = [r["group"] for r in record["rows"]
                 if r is not row and any(p["owner"] == device for p in r["placements"])]
    try:
        traced = _trace_row(row, layout, [net, entry["drain"], entry["source"]])
        findings = [Finding(2, f"input {device} nets", True,
                            f"{net}, {entry['drain']} and {entry['source']} traced apart in the GDS")]
    except DesignError as error:
        traced = []
        findings = [Finding(2, f"input {device} nets", False, str(error))]
    units = [unit for unit in traced if unit["gate"] == net]

    figure = f"{len(units)} units in the GDS of {group} with their gates on {net} (record {len(own)}, at least 2)"
    if elsewhere:
        figure += f", others in {', '.join(elsewhere)}"
    findings.append(Finding(2, f"input {device} units",
                            len(units) >= 2 and len(units) == len(own) and not elsewhere, figure))

    expected = [entry["source"], entry["drain"], entry["source"]]
    wrong = [f"{_at(unit)} reads {' '.join(unit['columns'])}" for unit in units if unit["columns"] != expected]
    if not units:
        findings.append(Finding(2, f"input {device} columns", False, "no unit to read"))
    elif wrong:
        findings.append(Finding(2, f"input {device} columns", False, f"unit {', '.join(wrong)}"))
    else:
        findings.append(Finding(2, f"input {device} columns", True,
                                f"all {len(units)} units read {' '.join(expected)} across their two gates"))
    findings.append(_traced_centroid(2, group, device, units, traced))
    return findings + _ring(row, device, net, [(f"unit {_at(u)}", u["box"]) for u in units], layout)


def _at(unit):
    return f"at x {unit['box'][0]:.3f} um"


def _traced_centroid(rule, group, device, units, traced):
    item = f"{group} {device} centroid"
    if not units:
        return Finding(rule, item, False, "the device has no unit in the GDS")

    # A dummy has its gate and every column on one net.
    placed = [u["box"] for u in traced
              if u["gate_net"] is None or any(net != u["gate_net"] for net in u["column_nets"])]
    return _offset(rule, item, [(u["box"], u["fingers"]) for u in units], placed)


# INPUT ROW FROM THE GDS

def _trace_row(row, layout, named):
    """Every MOS unit in the row's span of the GDS: its diffusion box, gate fingers, and the net of its
    gates and of each source or drain column, by name where it is one of the named nets."""
    boxes = [p["box_um"] for p in row["placements"]]
    span = [min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)]
    window = [span[0] - WINDOW_UM, span[1] - WINDOW_UM, span[2] + WINDOW_UM, span[3] + WINDOW_UM]
    nets = _Nets(layout["shapes"], window)
    names = nets.name_terminals(row["terminals"], named)

    units = []
    for points in layout["diff"]:
        box = _bbox(points)
        if not _within(box, span):
            continue
        if len(points) != 4 or not _is_rectangle(points):
            raise DesignError(f"the diffusion at ({box[0]:.3f}, {box[1]:.3f}) um is not a rectangle")
        unit = _unit(box, nets, names)
        if unit is not None:
            units.append(unit)
    return sorted(units, key=lambda u: u["box"][0])


def _unit(box, nets, names):
    x0, y0, x1, y1 = box
    fingers = []
    for node in nets.overlapping("poly", box):
        a, b, c, d = nets.boxes[node]
        if b > y0 + EPSILON or d < y1 - EPSILON:
            raise DesignError(f"a gate at ({a:.3f}, {b:.3f}) um ends inside its diffusion")
        fingers.append((max(a, x0), min(c, x1), node))
    if not fingers:
        return None
    fingers.sort()

    edges = [x0] + [v for a, c, _ in fingers for v in (a, c)] + [x1]
    columns = []
    for left, right in zip(edges[::2], edges[1::2]):
        if right - left <= EPSILON:
            continue
        found = {nets.root(node) for node in nets.overlapping("licon1", (left, y0, right, y1), inside=True)}
        if len(found) > 1:
            raise DesignError(f"the column at x {left:.3f} to {right:.3f} um has contacts on {len(found)} nets")
        columns.append(found.pop() if found else None)
    gates = {nets.root(node) for _, _, node in fingers}
    gate = gates.pop() if len(gates) == 1 else None
    return {"box": box, "fingers": len(fingers), "gate_net": gate, "column_nets": columns,
            "gate": names.get(gate, "another net") if gate is not None else "split gates",
            "columns": [names.get(net, "another net") if net is not None else "no contact" for net in columns]}


def _bbox(points):
    return [float(points[:, 0].min()), float(points[:, 1].min()), float(points[:, 0].max()), float(points[:, 1].max())]


def _is_rectangle(points):
    xs, ys = {round(float(x), 6) for x, _ in points}, {round(float(y), 6) for _, y in points}
    return len(xs) == 2 and len(ys) == 2


def _within(box, outer):
    return (box[0] >= outer[0] - EPSILON and box[1] >= outer[1] - EPSILON
            and box[2] <= outer[2] + EPSILON and box[3] <= outer[3] + EPSILON)


def _overlap(a, b):
    """Width and height of the overlap of two boxes, negative where they stand apart."""
    return min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])


class _Nets:
    """Conductors and cuts of a window of the GDS, joined into nets: shapes of one layer that overlap or
    abut, and a cut with every conductor above and below that it overlaps. Diffusion joins nothing, so
    each source and drain column keeps the net of its own contacts."""

    def __init__(self, shapes, window):
        self.layers, self.boxes, self.polygons = [], [], []
        self.parent = []
        self.buckets = {}
        for layer, spec in list(CONDUCTORS.items()) + [(name, spec) for name, (spec, _, _) in CUTS.items()]:
            for points in shapes.get(spec, []):
                box = _bbox(points)
                a, b = _overlap(box, window)
                if a < 0 or b < 0:
                    continue
                node = len(self.boxes)
                self.layers.append(layer)
                self.boxes.append(box)
                self.polygons.append(None if len(points) == 4 and _is_rectangle(points) else points)
                self.parent.append(node)
                for key in self._keys(box):
                    self.buckets.setdefault((layer,) + key, []).append(node)

        for node, layer in enumerate(self.layers):
            if layer in CONDUCTORS:
                for other in self.overlapping(layer, self.boxes[node], abut=True):
                    if other > node:
                        self._join(node, other)
            else:
                _, below, above = CUTS[layer]
                for other in [n for name in below + (above,) for n in self.overlapping(name, self.boxes[node])]:
                    self._join(node, other)

    def _keys(self, box):
        x0, y0, x1, y1 = (int(v // BUCKET_UM) for v in box)
        return [(i, j) for i in range(x0, x1 + 1) for j in range(y0, y1 + 1)]

    def overlapping(self, layer, box, abut=False, inside=False, touch=False):
        """Shapes of a layer that share area with the box, or an edge where abut is set, or any point
        where touch is set, or that lie wholly inside it where inside is set."""
        found = set()
        for key in self._keys(box):
            for node in self.buckets.get((layer,) + key, ()):
                if node in found:
                    continue
                width, height = _overlap(box, self.boxes[node])
                if inside:
                    hit = _within(self.boxes[node], box)
                elif touch:
                    hit = width >= -EPSILON and height >= -EPSILON
                elif abut:
                    hit = width >= -EPSILON and height >= -EPSILON and max(width, height) > EPSILON
                else:
                    hit = width > EPSILON and height > EPSILON
                if hit and self.polygons[node] is not None and not inside:
                    hit = _polygons_meet(self.polygons[node], box, abut or touch)
                if hit:
                    found.add(node)
        return sorted(found)

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def _join(self, a, b):
        a, b = self.root(a), self.root(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)

    def name_terminals(self, terminals, named):
        """The name of each traced net that the record's terminals of a named net lie on."""
        names, where = {}, {}
        for net in named:
            for terminal in terminals:
                if terminal["net"] != net:
                    continue
                x, y = terminal["x_um"], terminal["y_um"]
                point = (x, y, x, y)
                found = {self.root(node) for node in self.overlapping(terminal["layer"], point, touch=True)}
                if not found:
                    raise DesignError(f"the terminal of {net} at ({x:.3f}, {y:.3f}) um lies on no {terminal['layer']}")
                for root in found:
                    if names.get(root, net) != net:
                        raise DesignError(f"{net} and {names[root]} are one net in the GDS "
                                          f"(terminal at ({x:.3f}, {y:.3f}) um)")
                    names[root] = net
                where.setdefault(net, set()).update(found)
            if net not in where:
                raise DesignError(f"the record gives {net} no terminal in the row")
            if len(where[net]) > 1:
                raise DesignError(f"the terminals of {net} lie on {len(where[net])} separate nets in the GDS")
        return names


def _polygons_meet(points, box, abut):
    """Whether a polygon that is not a rectangle meets a box, by area or, where abut is set, by an edge."""
    x0, y0, x1, y1 = box
    grow = EPSILON if abut else 0.0
    if x1 - x0 < EPSILON or y1 - y0 < EPSILON:
        x0, y0, x1, y1 = x0 - EPSILON, y0 - EPSILON, x1 + EPSILON, y1 + EPSILON
    shared = gdspy.boolean(gdspy.Polygon(points), gdspy.Rectangle((x0 - grow, y0 - grow), (x1 + grow, y1 + grow)),
                           "and")
    return shared is not None and shared.area() > 0


def _ring(row, device, net, units, layout):
    group, ring = row["group"], row["guard_ring"]
    if ring is None:
        return [Finding(3, f"{group} guard ring", False, "the record gives the input row no guard ring")]
    terminals = [t for t in row["terminals"] if t["net"] == net]
    if not terminals:
        return [Finding(3, f"{group} guard ring", False, f"the row has no terminal of {net}")]

    labels = [label for label, _ in units] + [f"terminal ({t['x_um']:.3f}, {t['y_um']:.3f})" for t in terminals]
    reached = dict(zip(labels, _reachable(layout["tap"], [box for _, box in units]
                                          + [[t["x_um"], t["y_um"], t["x_um"], t["y_um"]] for t in terminals])))
    tap = f"{ring['kind']} ({ring['net']})"
    findings = []
    for what, group_labels in ((f"{device} units", labels[:len(units)]), (f"{net} terminals", labels[len(units):])):
        open_ = [label for label in group_labels if reached[label]]
        if not group_labels:
            figure = "no unit read from the GDS"
        elif open_:
            figure = f"{', '.join(open_)} reached from outside the cell without crossing tap"
        else:
            figure = f"all {len(group_labels)} inside a closed {tap} loop"
        findings.append(Finding(3, f"{group} ring around {what}", bool(group_labels) and not open_, figure))
    return findings


def _reachable(taps, targets):
    """For every target box, whether it can be reached from outside without crossing tap."""
    # Work in half nanometres, so that a terminal (a point) becomes a box of one grid unit
    # each side and every cell centre lies off every edge.
    polygons = [[(round(x * HALF_NM), round(y * HALF_NM)) for x, y in points] for points in taps]
    boxes = []
    for x0, y0, x1, y1 in targets:
        x0, y0, x1, y1 = (round(v * HALF_NM) for v in (x0, y0, x1, y1))
        boxes.append([x0 - (x0 == x1), y0 - (y0 == y1), x1 + (x0 == x1), y1 + (y0 == y1)])

    xs = sorted({x for p in polygons for x, _ in p} | {b[k] for b in boxes for k in (0, 2)})
    ys = sorted({y for p in polygons for _, y in p} | {b[k] for b in boxes for k in (1, 3)})
    xs, ys = [xs[0] - 2] + xs + [xs[-1] + 2], [ys[0] - 2] + ys + [ys[-1] + 2]
    column, line = {x: i for i, x in enumerate(xs)}, {y: j for j, y in enumerate(ys)}
    width, height = len(xs) - 1, len(ys) - 1

    # tap cells
    blocked = bytearray(width * height)
    for points in polygons:
        px, py = [x for x, _ in points], [y for _, y in points]
        for i in range(column[min(px)], column[max(px)]):
            cx = (xs[i] + xs[i + 1]) / 2
            for j in range(line[min(py)], line[max(py)]):
                if len(points) == 4 or _inside(cx, (ys[j] + ys[j + 1]) / 2, points):
                    blocked[i * height + j] = 1

    # flood from the margin
    reached = bytearray(width * height)
    reached[0] = 1
    queue = deque([0])
    while queue:
        i, j = divmod(queue.popleft(), height)
        for ni, nj in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)):
            cell = ni * height + nj
            if 0 <= ni < width and 0 <= nj < height and not reached[cell] and not blocked[cell]:
                reached[cell] = 1
                queue.append(cell)

    return [any(reached[i * height + j]
                for i in range(column[b[0]], column[b[2]]) for j in range(line[b[1]], line[b[3]]))
            for b in boxes]


def _inside(x, y, points):
    inside = False
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        if (y0 > y) != (y1 > y) and x < x0 + (y - y0) * (x1 - x0) / (y1 - y0):
            inside = not inside
    return inside


# CHECK

def check(record_path, gds_path):
    try:
        record = read_record(record_path)
    except DesignError as error:
        return [Finding(4, "record", False, str(error))]
    try:
        layout = read_layout(gds_path, record["cell"])
    except DesignError as error:
        return [Finding(4, "GDS", False, str(error))]

    findings = [
        Finding(4, "record", True, f"{record['cell']}, {len(record['rows'])} rows"),
        Finding(4, "GDS", True, f"{len(layout['diff'])} diffusion and {len(layout['tap'])} tap shapes"),
    ]
    if not record["mirrors"] and "input" not in record:
        findings.append(Finding(4, "record", False, "it names no mirror and no input device, so nothing is checked"))
    rows = {row["group"]: row for row in record["rows"]}
    for group in record["mirrors"]:
        findings += _mirror(group, rows.get(group), layout)
    if "input" in record:
        findings += _input(record, rows, layout)
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.layout.structure",
                                     description="Common-centroid mirror rows, the interdigitated input device "
                                                 "and its guard ring, from the placement record and the GDS.")
    parser.add_argument("record", help="build/gds/CELL.layout.json")
    parser.add_argument("gds", help="build/gds/CELL.gds")
    args = parser.parse_args(argv)

    # A crash in the check must end in FAIL like any other failure.
    try:
        findings = check(args.record, args.gds)
    except Exception:
        traceback.print_exc()
        findings = []
    for finding in findings:
        print(finding.line())
    if findings and all(finding.passed for finding in findings):
        print("layout_structure: PASS")
        return 0
    print("layout_structure: FAIL")
    return 1


if __name__ == "__main__":
    sys.exit(main())
