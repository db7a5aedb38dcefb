from dataclasses import dataclass, field

from laygo2.object.database import Design
from laygo2.object.physical import Pin

from dumpling_bias.errors import DesignError
from dumpling_bias.layout import capacitor, grids
from dumpling_bias.layout import templates as tp
from dumpling_bias.layout.design import MOS, SUBSTRATE

RING_CLEARANCE_X = 700      # unit box to the inner tap edge
RING_CLEARANCE_MOS = 400    # poly end or npc to the inner tap edge
RING_CLEARANCE_RES = 800    # keeps the resistor psdm 0.38 um from the tap psdm
TRACK_CLEARANCE = 300       # row outer box to the nearest track centre
TRACK_GAP = 600             # between two intervals that share a track
ROW_GAP = 1400              # between the outer boxes of two rows
SHELF_STEP = 500            # shelf widths tried, from the widest row to twice that
SHELF_TRIALS = 100          # at most, with a coarser step for a wide cell
VIA_STACK_CLEARANCE = 400   # trunk via2 to a via1 on the same track
MET3_CLEARANCE = 800        # trunk centre to a met3 stub centre
APART_COLUMNS = 4           # trunk columns between two nets that must not couple
BLOCK_CLEARANCE = 1000      # a placed cell's box to the nearest track centre
SIDES = ("bot", "top")


@dataclass
class Unit:
    owner: str | None           # device name, None for a dummy
    kind: str                   # nfet, pfet, res
    w: int
    l: int
    nets: dict                  # terminal -> net
    x: int = 0                  # box left edge, row frame


@dataclass
class Terminal:
    net: str
    side: str                   # "bot" or "top"
    x: int                      # row frame until the row is placed
    y: int
    layer: str = "met1"         # met3 for capacitor pads and placed cells


@dataclass
class Row:
    name: str
    kind: str
    rail: str
    devices: list
    units: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    width: int = 0
    ring_inner: list = field(default_factory=list)  # row frame
    outer: list = field(default_factory=list)       # row frame, with the nwell
    ring: list | None = None                        # drawn ring, cell frame
    shelf: int = 0
    dx: int = 0
    dy: int = 0
    block: dict | None = None                       # a placed cell: its record, gds and pin nets

    @property
    def ring_kind(self):
        if self.kind in ("cap", "block"):
            return None
        return "ntap" if self.kind == "pfet" else "ptap"


@dataclass
class Shelf:
    rows: list
    width: int = 0
    terminals: dict = field(default_factory=lambda: {"bot": [], "top": []})
    tracks: dict = field(default_factory=dict)      # side -> [[(net, x0, x1)]]
    track_y: dict = field(default_factory=dict)     # side -> [y], nearest first


def pool_index(shelf, side):
    """Vertical order of the track pools: bottom and top of each shelf."""
    return 2 * shelf + (side == "top")


# COMMON CENTROID

def common_centroid(counts):
    """Unit order for [(name, units)]: mirrored pairs, odd leftovers in the middle."""
    pairs = {name: n // 2 for name, n in counts}
    order = [name for name, _ in counts]
    half, last = [], None
    while any(pairs.values()):
        most = max(pairs.values())
        tied = [n for n in order if pairs[n] == most]
        pick = last if last in tied else tied[0]
        half.append(pick)
        pairs[pick] -= 1
        last = pick
    middle = [name for name, n in counts if n % 2]
    return half + middle + half[::-1]


# ROWS

def _rows(design):
    groups = {}
    for device in design.devices:
        rail = device.nets["b"] if device.kind == "pfet" else None if device.kind == "cap" else SUBSTRATE
        groups.setdefault((device.group, rail), []).append(device)

    per_group = {}
    for group, _ in groups:
        per_group[group] = per_group.get(group, 0) + 1
    rows = []
    for (group, rail), devices in groups.items():
        name = group if per_group[group] == 1 else f"{group}_{rail}"
        rows.append(Row(name=name, kind=devices[0].kind, rail=rail, devices=devices))
    return rows


def check_device(tech, device):
    """A device that no template or model bin can draw stops the layout before anything is written."""
    if device.kind in MOS:
        wmin, wmax = tech.rule("mos_bin_width")
        lmin, lmax = tech.rule("mos_bin_length")
        if not wmin <= device.w <= wmax:
            raise DesignError(f"{device.name}: finger width {device.w / 1000:g} um has no model bin "
                              f"(the {device.type} bins cover {wmin / 1000:g} to {wmax / 1000:g} um)")
        if not lmin <= device.l <= lmax:
            raise DesignError(f"{device.name}: length {device.l / 1000:g} um has no model bin "
                              f"(the {device.type} bins cover {lmin / 1000:g} to {lmax / 1000:g} um)")
        tp.mos_geometry(tech, device.kind, device.w, device.l)
    elif device.kind == "res":
        tp.res_geometry(tech, device.w, device.l)
    elif device.kind == "cap":
        if device.w != device.l:
            raise DesignError(f"{device.name}: MIM units are square, not {device.w / 1000:g} x {device.l / 1000:g} um")
        capacitor.cap_geometry(tech, device.w, device.l)


def _device_units(device):
    if device.kind == "res":
        inner = [f"{device.name}_n{k}" for k in range(1, device.nf)]
        nodes = [device.nets["p"]] + inner + [device.nets["n"]]
        units = []
        for k in range(device.nf):
            first, second = nodes[k], nodes[k + 1]
            # alternate the segments so that every inner node stays on one side
            nets = {"top": first, "bot": second} if k % 2 == 0 else {"bot": first, "top": second}
            units.append(Unit(device.name, "res", device.w, device.l, nets))
        return units
    if device.kind == "cap":
        nets = {"top": device.nets["c0"], "bot": device.nets["c1"]}
        return [Unit(device.name, "cap", device.w, device.l, dict(nets)) for _ in range(device.nf)]
    nets = {"s0": device.nets["s"], "d": device.nets["d"], "s1": device.nets["s"], "g": device.nets["g"]}
    return [Unit(device.name, device.kind, device.w, device.l, dict(nets)) for _ in range(device.nf // 2)]


def _dummy(unit, rail):
    return Unit(None, unit.kind, unit.w, unit.l, {t: rail for t in unit.nets})


def _unit_box_width(tech, unit):
    if unit.kind == "res":
        return tp.res_geometry(tech, unit.w, unit.l)["box_width"]
    if unit.kind == "cap":
        return capacitor.cap_geometry(tech, unit.w, unit.l)["box_width"]
    return tp.mos_geometry(tech, unit.kind, unit.w, unit.l)["box_width"]


def _unit_height(tech, unit):
    if unit.kind == "res":
        return tp.res_geometry(tech, unit.w, unit.l)["height"]
    if unit.kind == "cap":
        return capacitor.cap_geometry(tech, unit.w, unit.l)["box_height"]
    return unit.w


def _unit_terminals(tech, unit):
    """(terminal, side, x, y, layer) in the unit's own frame."""
    if unit.kind == "res":
        g = tp.res_geometry(tech, unit.w, unit.l)
        cx = g["box_width"] // 2
        return [("bot", "bot", cx, g["anchors"]["bot"], "met1"), ("top", "top", cx, g["anchors"]["top"], "met1")]
    if unit.kind == "cap":
        g = capacitor.cap_geometry(tech, unit.w, unit.l)
        return [(t, "bot", x, y, "met3") for t, (x, y) in g["anchors"].items()]
    g = tp.mos_geometry(tech, unit.kind, unit.w, unit.l)
    out = [(t, "bot", tp.UNIT_MARGIN + cx, 0, "met1") for t, cx in g["columns"].items()]
    gx = tp.UNIT_MARGIN + (g["gates"][0][0] + g["gates"][1][1]) // 2
    out.append(("g", "top", gx - gx % 5, g["gate_anchor"], "met1"))
    return out


def _order(row, units):
    """Resistor segments stay in chains; transistors and capacitors go in common-centroid order."""
    if row.kind == "res":
        return [unit for device in row.devices for unit in units[device.name]]
    order = common_centroid([(d.name, len(units[d.name])) for d in row.devices])
    taken = {name: 0 for name in units}
    placed = []
    for name in order:
        placed.append(units[name][taken[name]])
        taken[name] += 1
    return placed


def _plan_row(tech, row):
    units = {d.name: _device_units(d) for d in row.devices}
    placed = _order(row, units)
    if row.kind == "cap":
        row.units = placed
    else:
        row.units = [_dummy(placed[0], row.rail)] + placed + [_dummy(placed[-1], row.rail)]

    x = 0
    for unit in row.units:
        unit.x = x
        x += _unit_box_width(tech, unit)
        for terminal, side, tx, ty, layer in _unit_terminals(tech, unit):
            row.terminals.append(Terminal(unit.nets[terminal], side, unit.x + tx, ty, layer))
    row.width = x

    if row.kind == "cap":
        height = max(_unit_height(tech, u) for u in row.units)
        row.ring_inner = None
        row.outer = [0, 0, row.width, height]
        return
    if row.kind == "res":
        bottom = -RING_CLEARANCE_RES
        top = max(tp.res_geometry(tech, u.w, u.l)["height"] for u in row.units) + RING_CLEARANCE_RES
    else:
        bottom = -tech.rule("poly_endcap") - RING_CLEARANCE_MOS
        top = max(tp.mos_geometry(tech, u.kind, u.w, u.l)["npc_top"] for u in row.units) + RING_CLEARANCE_MOS
    row.ring_inner = [-RING_CLEARANCE_X, bottom, row.width + RING_CLEARANCE_X, top]

    # the ring reaches both track pools through its left side
    t = tech.rule("tap_width")
    side_x = row.ring_inner[0] - t // 2
    side_x -= side_x % 5
    row.terminals.append(Terminal(row.rail, "bot", side_x, bottom))
    row.terminals.append(Terminal(row.rail, "top", side_x, top))

    grow = t + (tech.rule("nwell_ntap_enclosure") if row.ring_kind == "ntap" else 0)
    row.outer = [row.ring_inner[0] - grow, bottom - grow, row.ring_inner[2] + grow, top + grow]


def _block_row(instance, block):
    """A placed cell: its pins rise on met4 to its top edge and land there on met3."""
    record, ports = block["record"], block["record"]["ports"]
    if len(ports) != len(instance.nets):
        raise DesignError(f"instance {instance.name} gives {len(instance.nets)} nets to {instance.cell}, "
                          f"which has {len(ports)} ports")
    x0, y0, x1, y1 = block["bbox"]
    row = Row(name=instance.name, kind="block", rail=None, devices=[], block=dict(block))
    row.width = x1 - x0
    row.outer = [0, 0, x1 - x0, y1 - y0 + BLOCK_CLEARANCE]
    row.block["origin"] = (-x0, -y0)
    row.block["nets"] = dict(zip(ports, instance.nets))
    row.block["risers"] = []
    for port, net in zip(ports, instance.nets):
        box = [round(v * 1000) for v in record["trunks"][port]]
        x = (box[0] + box[2]) // 2 - x0
        row.block["risers"].append((net, x, box[3] - y0))
        row.terminals.append(Terminal(net, "top", x, y1 - y0 + BLOCK_CLEARANCE // 2, "met3"))
    xs = sorted(x for _, x, _ in row.block["risers"])
    if any(b - a < grids.TRUNK_PITCH for a, b in zip(xs, xs[1:])):
        raise DesignError(f"{instance.cell} has two pins closer than {grids.TRUNK_PITCH / 1000:g} um in x, "
                          "so their met4 risers would touch")
    return row


# FLOORPLAN

def _shelves(rows, limit, fixed=()):
    """Placed cells first, each on a shelf of its own, then the rest first-fit into shelves no wider
    than limit, tallest first, and every capacitor row on the last shelf. Trunks on met3 then never
    cross a placed cell or a capacitor plate, because both only meet the pool between them and the rest.
    The shelves that the design fixes come after the first-fit ones, their groups in the given order."""
    blocks = [Shelf(rows=[r], width=r.outer[2] - r.outer[0]) for r in rows if r.kind == "block"]
    caps = [r for r in rows if r.kind == "cap"]
    placed = {group for shelf in fixed for group in shelf}
    rest = [r for r in rows if r.kind not in ("block", "cap") and r.devices[0].group not in placed]
    shelves = _first_fit(rest, limit)
    for groups in fixed:
        members = [r for group in groups for r in rows if r.kind not in ("block", "cap") and r.devices[0].group == group]
        width = sum(r.outer[2] - r.outer[0] for r in members) + ROW_GAP * (len(members) - 1)
        shelves.append(Shelf(rows=members, width=width))
    if caps:
        shelves.append(Shelf(rows=caps, width=sum(r.outer[2] - r.outer[0] for r in caps) + ROW_GAP * (len(caps) - 1)))
    return blocks + shelves


def _first_fit(rows, limit):
    size = {id(r): (r.outer[2] - r.outer[0], r.outer[3] - r.outer[1]) for r in rows}
    shelves = []
    for row in sorted(rows, key=lambda r: -size[id(r)][1]):
        width = size[id(row)][0]
        for shelf in shelves:
            if shelf.width + ROW_GAP + width <= limit:
                shelf.rows.append(row)
                shelf.width += ROW_GAP + width
                break
        else:
            shelves.append(Shelf(rows=[row], width=width))
    return shelves


def _shelf_limits(rows):
    widest = max(r.outer[2] - r.outer[0] for r in rows if r.kind not in ("block", "cap"))
    step = max(SHELF_STEP, widest // SHELF_TRIALS)
    return list(range(widest, 2 * widest + 1, step))


def _pack(intervals, apart=None):
    """Left-edge track assignment; returns tracks as lists of (net, x0, x1). Nets that apart pairs
    never run on neighbouring tracks where they overlap."""
    apart = apart or {}
    tracks = []

    def beside(k, net, x0, x1):
        partners = apart.get(net, ())
        return any(other in partners and a - TRACK_GAP < x1 and x0 < b + TRACK_GAP
                   for j in (k - 1, k + 1) if 0 <= j < len(tracks) for other, a, b in tracks[j])

    for net, x0, x1 in sorted(intervals, key=lambda item: (item[1], item[2], item[0])):
        for k, track in enumerate(tracks):
            if (not track or x0 - track[-1][2] >= TRACK_GAP) and not beside(k, net, x0, x1):
                track.append((net, x0, x1))
                break
        else:
            if beside(len(tracks), net, x0, x1):
                tracks.append([])
            tracks.append([(net, x0, x1)])
    return tracks


def _trunk_nets(design, shelves):
    pools = {}
    rails = {}
    for s, shelf in enumerate(shelves):
        for side in SIDES:
            for term in shelf.terminals[side]:
                pools.setdefault(term.net, set()).add(pool_index(s, side))
        rails[s] = {row.rail for row in shelf.rows}
    nets = list(design.ports)
    for net in sorted(pools):
        if net in nets:
            continue
        found = sorted(pools[net])
        one_shelf = found[-1] // 2 == found[0] // 2
        joined_by_ring = one_shelf and net in rails[found[0] // 2]
        if len(found) > 1 and not joined_by_ring:
            nets.append(net)
    return nets, pools


def _place_trunks(trunk_nets, pools, terminals_x, cell_width, spare_pool, stubs=(), apart=None):
    """Choose a met3 column for every trunk, near the middle of its net, clear of every met3 stub
    (net, x, pool) in the pools that it reaches, its own net's too, because a near miss breaks met3.2."""
    columns = {}
    chosen = {}
    ranges = {}
    count = max(1, cell_width // grids.TRUNK_PITCH)
    for net in sorted(trunk_nets, key=lambda n: -len(terminals_x.get(n, []))):
        xs = sorted(terminals_x.get(net, []))
        want = xs[len(xs) // 2] if xs else 0
        found = sorted(pools.get(net, {spare_pool}))
        lo, hi = found[0], found[-1]
        candidates = sorted(range(count + len(trunk_nets)),
                            key=lambda k: (k >= count, abs(grids.TRUNK_PITCH * k + grids.TRUNK_PITCH // 2 - want)))
        for k in candidates:
            x = grids.TRUNK_PITCH * k + grids.TRUNK_PITCH // 2
            if any(abs(x - v) < VIA_STACK_CLEARANCE for v in xs):
                continue
            # the end of a trunk in the next pool down comes within a track pitch of a stub too
            if any(lo - 1 <= pool <= hi + 1 and abs(x - v) < MET3_CLEARANCE for _, v, pool in stubs):
                continue
            if any(other in (apart or {}).get(net, ()) and abs(x - v) < APART_COLUMNS * grids.TRUNK_PITCH
                   and not (h < lo or hi < l) for other, (v, l, h) in ranges.items()):
                continue
            if any(not (h + 1 < lo or hi + 1 < l) for l, h in columns.get(k, [])):
                continue
            columns.setdefault(k, []).append((lo, hi))
            chosen[net] = x
            ranges[net] = (x, lo, hi)
            break
    return chosen


def _apart(design):
    return {net: set(design.quiet) - {net} for net in design.quiet}


def _floorplan(design, rows, limit):
    """Shelves, trunk columns, track pools and row offsets for one shelf width."""
    shelves = _shelves(rows, limit, design.shelves)

    # x placement, rows side by side in each shelf
    pitch = grids.PLACE_PITCH
    for s, shelf in enumerate(shelves):
        x = 0
        for row in shelf.rows:
            row.shelf = s
            row.dx = -(-(x - row.outer[0]) // pitch) * pitch
            x = row.dx + row.outer[2] + ROW_GAP
            for term in row.terminals:
                shelf.terminals[term.side].append(Terminal(term.net, term.side, term.x + row.dx, term.y, term.layer))
    cell_width = max(row.dx + row.outer[2] for row in rows)

    # trunks, then tracks
    trunk_nets, pools = _trunk_nets(design, shelves)
    terminals_x = {}
    for shelf in shelves:
        for side in SIDES:
            for term in shelf.terminals[side]:
                terminals_x.setdefault(term.net, []).append(term.x)
    stubs = [(term.net, term.x, pool_index(s, side)) for s, shelf in enumerate(shelves) for side in SIDES
             for term in shelf.terminals[side] if term.layer == "met3"]
    trunk_x = _place_trunks(trunk_nets, pools, terminals_x, cell_width, pool_index(len(shelves), "bot"), stubs,
                            _apart(design))
    for shelf in shelves:
        for side in SIDES:
            spans = {}
            for term in shelf.terminals[side]:
                span = spans.setdefault(term.net, [term.x, term.x])
                span[0], span[1] = min(span[0], term.x), max(span[1], term.x)
            for net, span in spans.items():
                if net in trunk_x:
                    span[0], span[1] = min(span[0], trunk_x[net]), max(span[1], trunk_x[net])
            shelf.tracks[side] = _pack([(net, span[0], span[1]) for net, span in spans.items()], _apart(design))

    # y placement, one pool of tracks under and over every shelf
    y = 0
    step = grids.TRACK_PITCH
    for shelf in shelves:
        nbot, ntop = len(shelf.tracks["bot"]), len(shelf.tracks["top"])
        outer_bottom = y + step // 2 + max(nbot - 1, 0) * step + TRACK_CLEARANCE
        device_y = outer_bottom - min(row.outer[1] for row in shelf.rows)
        device_y = -(-device_y // pitch) * pitch
        for row in shelf.rows:
            row.dy = device_y
        outer_top = device_y + max(row.outer[3] for row in shelf.rows)
        nearest_bot = device_y + min(row.outer[1] for row in shelf.rows) - TRACK_CLEARANCE
        shelf.track_y = {
            "bot": [nearest_bot - k * step for k in range(nbot)],
            "top": [outer_top + TRACK_CLEARANCE + k * step for k in range(ntop)],
        }
        y = outer_top + TRACK_CLEARANCE + max(ntop - 1, 0) * step + step // 2
    cell_top = y

    width = max([cell_width] + [x + grids.TRUNK_WIDTH // 2 for x in trunk_x.values()])
    return {"shelves": shelves, "trunk_x": trunk_x, "width": width, "top": cell_top}


# BUILD

def build(design, tech, blocks=None):
    """Place and route a design; returns the laygo2 Design and a summary. blocks maps the cell of
    each [[instance]] to its record, gds path and box."""
    if not design.devices:
        raise DesignError(f"{design.name} has no devices")
    for device in design.devices:
        check_device(tech, device)
    rows = _rows(design)
    for row in rows:
        _plan_row(tech, row)
    for instance in design.instances:
        if not blocks or instance.cell not in blocks:
            raise DesignError(f"instance {instance.name}: no layout of {instance.cell} to place (lay it out first)")
        rows.append(_block_row(instance, blocks[instance.cell]))

    # the shelf width that gives the least area, the narrower one on a tie
    best = None
    for limit in _shelf_limits(rows):
        plan = _floorplan(design, rows, limit)
        area = plan["width"] * plan["top"]
        if best is None or area < best[0]:
            best = (area, limit)
    plan = _floorplan(design, rows, best[1])
    shelves, trunk_x, cell_width, cell_top = plan["shelves"], plan["trunk_x"], plan["width"], plan["top"]
    pitch = grids.PLACE_PITCH

    dsn = Design(name=design.name, libname=tp.LIBNAME)
    library = tp.template_library(tech)
    place = grids.placement_grid()

    # DEVICES
    for row in rows:
        if row.kind == "block":
            _draw_risers(dsn, tech, row)
            continue
        instances = []
        for unit in row.units:
            template = library["res_segment" if unit.kind == "res" else f"{unit.kind}_unit"]
            instances.append(template.generate(params={"w": unit.w, "l": unit.l}))
        x0, y0 = row.dx + row.units[0].x, row.dy
        dsn.place(inst=instances, grid=place, mn=[x0 // pitch, y0 // pitch])
        if row.kind == "cap":
            continue

        first, last = row.dx, row.dx + row.width
        if row.kind == "res":
            height = max(tp.res_geometry(tech, u.w, u.l)["height"] for u in row.units)
            for element in tp.res_implants(tech, first + tp.RES_GAP // 2, row.dy,
                                           last - tp.RES_GAP // 2, row.dy + height):
                dsn.append(element)
        else:
            e = tech.rule("implant_enclosure")
            implant = "nsdm" if row.kind == "nfet" else "psdm"
            wmax = max(u.w for u in row.units)
            dsn.append(tp.rect(implant, first + tp.UNIT_MARGIN - e, row.dy - e,
                               last - tp.UNIT_MARGIN + e, row.dy + wmax + e))

        inner = [row.ring_inner[0] + row.dx, row.ring_inner[1] + row.dy,
                 row.ring_inner[2] + row.dx, row.ring_inner[3] + row.dy]
        dsn.append(library[f"{row.ring_kind}_ring"].generate(params={"inner": inner}))
        row.ring = inner

    # SHELF ROUTING
    for s, shelf in enumerate(shelves):
        track_of = {}
        for side in SIDES:
            for k, track in enumerate(shelf.tracks[side]):
                for net, x0, x1 in track:
                    track_of[(side, net)] = (shelf.track_y[side][k], x0, x1)
        terms = [t for side in SIDES for t in shelf.terminals[side]]
        if not terms:
            continue
        xs = [t.x for t in terms] + [x for (_, x0, x1) in track_of.values() for x in (x0, x1)]
        ys = [t.y + shelf.rows[0].dy for t in terms] + [v for side in SIDES for v in shelf.track_y[side]]
        grid = grids.row_grid(f"shelf{s}", xs, ys, library["via1"])
        gx, gy = grid.vgrid, grid.hgrid

        for term in terms:
            ty = track_of[(term.side, term.net)][0]
            y = term.y + shelf.rows[0].dy
            if term.layer == "met3":
                _met3_stub(dsn, tech, term.x, y, ty)
                continue
            i = grids.index(gx, term.x)
            dsn.route(grid=grid, mn=[[i, grids.index(gy, y)], [i, grids.index(gy, ty)]], via_tag=[False, True])
        for (side, net), (ty, x0, x1) in track_of.items():
            if x1 > x0:
                j = grids.index(gy, ty)
                dsn.route(grid=grid, mn=[[grids.index(gx, x0), j], [grids.index(gx, x1), j]])

    # TRUNKS AND PORTS
    track_ys = {}
    for shelf in shelves:
        for side in SIDES:
            for k, track in enumerate(shelf.tracks[side]):
                for net, _, _ in track:
                    track_ys.setdefault(net, []).append(shelf.track_y[side][k])
    spare_y = cell_top + grids.TRUNK_STUB + TRACK_CLEARANCE     # for a port that no device uses
    all_y = sorted({v for ys in track_ys.values() for v in ys} | {spare_y})
    grid = grids.trunk_grid(list(trunk_x.values()), all_y, library["via2"])
    trunks = {}
    for net, x in trunk_x.items():
        i = grids.index(grid.vgrid, x)
        ys = sorted(track_ys.get(net, [spare_y]))
        dsn.route(grid=grid, mn=[[i, grids.index(grid.hgrid, ys[0])], [i, grids.index(grid.hgrid, ys[-1])]])
        if net in track_ys:
            for v in ys:
                dsn.via(grid=grid, mn=[i, grids.index(grid.hgrid, v)])
        half = grids.TRUNK_WIDTH // 2
        reach = grids.TRUNK_STUB if ys[0] == ys[-1] else 0
        trunks[net] = [x - half, ys[0] - reach, x + half, ys[-1] + reach]

    for net in design.ports:
        x0, y0, x1, y1 = trunks[net]
        dsn.append(Pin(xy=[[x0, y0], [x1, y1]], layer=["met3", "pin"], name=net, netname=net))

    summary = {
        "cell": design.name,
        "width_um": round(max([cell_width] + [t[2] for t in trunks.values()]) / 1000, 3),
        "height_um": round(max([cell_top] + [t[3] for t in trunks.values()]) / 1000, 3),
        "shelves": [[row.name for row in shelf.rows] for shelf in shelves],
        "mirrors": list(design.mirrors),
        "rows": [_row_summary(row, tech) for row in rows if row.kind != "block"],
        "instances": [{"name": row.name, "cell": row.block["record"]["cell"], "gds": str(row.block["gds"]),
                       "origin_um": [round((row.dx + row.block["origin"][0]) / 1000, 3),
                                     round((row.dy + row.block["origin"][1]) / 1000, 3)],
                       "nets": row.block["nets"]}
                      for row in rows if row.kind == "block"],
        "trunks": {net: [round(v / 1000, 3) for v in box] for net, box in trunks.items()},
        "ports": list(design.ports),
    }
    if design.input is not None:
        device = next(d for d in design.devices if d.name == design.input["device"])
        summary["input"] = dict(design.input, drain=device.nets["d"], source=device.nets["s"])
    return dsn, summary


def _met3_stub(dsn, tech, x, y, track_y):
    """A met3 stub from a pad straight to its track, with a via2 onto the track."""
    half = grids.TRUNK_WIDTH // 2
    low, high = sorted((y, track_y))
    dsn.append(tp.rect("met3", x - half, low - half, x + half, high + half))
    dsn.append(tp.via2(tech, xy=(x, track_y)))


def _draw_risers(dsn, tech, row):
    """met4 from each pin of a placed cell up past its top edge, then via3 down onto the met3 stub."""
    via3 = tech.rule("via3")
    half = grids.TRUNK_WIDTH // 2
    landing = row.dy + row.outer[3] - BLOCK_CLEARANCE // 2
    for net, x, pin_top in row.block["risers"]:
        x += row.dx
        low = row.dy + pin_top - half
        for y in (low, landing):
            dsn.append(tp.rect("via3", x - via3 // 2, y - via3 // 2, x + via3 // 2, y + via3 // 2))
        dsn.append(tp.rect("met4", x - half, low - half, x + half, landing + half))
        dsn.append(tp.rect("met3", x - half, landing - half, x + half, landing + half))


def _row_summary(row, tech):
    order = [u.owner if u.owner is not None else "dummy" for u in row.units]
    ring = None
    if row.ring is not None:
        ring = {"kind": row.ring_kind, "net": row.rail,
                "inner_box_um": [round(v / 1000, 3) for v in row.ring],
                "tap_width_um": tech.rule("tap_width") / 1000}
    placements = []
    for unit in row.units:
        x0, y0 = row.dx + unit.x, row.dy
        box = [x0, y0, x0 + _unit_box_width(tech, unit), y0 + _unit_height(tech, unit)]
        mos = unit.kind in MOS
        placements.append({"owner": unit.owner, "box_um": [round(v / 1000, 3) for v in box],
                           "fingers": 2 if mos else 0})
    terminals = [{"net": term.net, "x_um": round((term.x + row.dx) / 1000, 3), "y_um": round((term.y + row.dy) / 1000, 3),
                  "layer": term.layer} for term in row.terminals]
    return {
        "group": row.name,
        "kind": row.kind,
        "shelf": row.shelf,
        "devices": [d.name for d in row.devices],
        "units": order,
        "placements": placements,
        "dummies": {"count": order.count("dummy"),
                    "positions": [k for k, name in enumerate(order) if name == "dummy"],
                    "net": row.rail},
        "guard_ring": ring,
        "terminals": terminals,
    }
