from dataclasses import dataclass, field

from dumpling_bias import design_file
from dumpling_bias.errors import DesignError

SUBSTRATE = "vss"

# design type -> (template kind, fixed body width in um or None)
DEVICE_TYPES = {
    "nfet_01v8": ("nfet", None),
    "pfet_01v8": ("pfet", None),
    "res_high_po_1p41": ("res", 1.41),
    "res_high_po_0p69": ("res", 0.69),
    "cap_mim_m3_1": ("cap", None),
}
TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"), "res": ("p", "n"), "cap": ("c0", "c1")}
MOS = ("nfet", "pfet")


@dataclass
class Device:
    name: str
    type: str
    kind: str
    w: int              # nm
    l: int              # nm
    nf: int
    nets: dict
    group: str


@dataclass
class Instance:
    name: str
    cell: str
    nets: list


@dataclass
class CellDesign:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    source: str = ""
    mirrors: list = field(default_factory=list)     # groups drawn in common-centroid order
    input: dict | None = None                       # device, net and group inside the guard ring
    quiet: list = field(default_factory=list)       # signal nets kept off tracks and columns beside each other
    shelves: list = field(default_factory=list)     # groups of each shelf, left to right, bottom shelf first
    instances: list = field(default_factory=list)   # cells placed whole


def _nm(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{what} must be a number, not {value!r}")
    if value <= 0:
        raise DesignError(f"{what} must be positive, not {value}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % 5:
        raise DesignError(f"{what} = {value} um is off the 5 nm grid")
    return nm


def _device(entry, index, source):
    where = f"{source}: device {index + 1}"
    if not isinstance(entry, dict):
        raise DesignError(f"{where} is not a table")
    for key in ("name", "type", "w", "l", "nf", "nets"):
        if key not in entry:
            raise DesignError(f"{where} has no {key}")
    name = entry["name"]
    if not isinstance(name, str) or not name.isidentifier():
        raise DesignError(f"{where} has a bad name {name!r}")
    where = f"{source}: device {name}"

    dtype = entry["type"]
    if dtype not in DEVICE_TYPES:
        known = ", ".join(DEVICE_TYPES)
        raise DesignError(f"{where} has unknown type {dtype!r} (known: {known})")
    kind, fixed_width = DEVICE_TYPES[dtype]

    w = _nm(entry["w"], f"{where} w")
    l = _nm(entry["l"], f"{where} l")
    if fixed_width is not None and w != round(fixed_width * 1000):
        raise DesignError(f"{where} is {dtype} but w = {entry['w']} um")

    nf = entry["nf"]
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise DesignError(f"{where} nf must be a positive integer, not {nf!r}")
    if kind in MOS and nf % 2:
        raise DesignError(f"{where} nf = {nf} is odd; a MOS unit is two fingers sharing the drain")

    nets = entry["nets"]
    allowed = {frozenset(TERMINALS[kind])}
    if kind == "res":
        allowed.add(frozenset(TERMINALS[kind] + ("b",)))
    if not isinstance(nets, dict) or frozenset(nets) not in allowed:
        raise DesignError(f"{where} nets must name exactly {', '.join(TERMINALS[kind])}"
                          + (" and may name b" if kind == "res" else ""))
    for terminal, net in nets.items():
        if not isinstance(net, str) or not net:
            raise DesignError(f"{where} net of {terminal} is not a name")
    if kind in ("nfet", "res") and nets.get("b", SUBSTRATE) != SUBSTRATE:
        raise DesignError(f"{where} has bulk {nets['b']}; every {kind} sits in the p substrate, which is {SUBSTRATE}")

    group = entry.get("group", name)
    if not isinstance(group, str) or not group:
        raise DesignError(f"{where} has a bad group {group!r}")
    return Device(name=name, type=dtype, kind=kind, w=w, l=l, nf=nf, nets=dict(nets), group=group)


def parse(data, source="design"):
    if not isinstance(data, dict) or not isinstance(data.get("cell"), dict):
        raise DesignError(f"{source} has no [cell] table")
    cell = data["cell"]
    name, ports = cell.get("name"), cell.get("ports")
    if not isinstance(name, str) or not name.isidentifier():
        raise DesignError(f"{source}: [cell] name is missing or bad")
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and p for p in ports):
        raise DesignError(f"{source}: [cell] ports must be a list of names")
    if len(set(ports)) != len(ports):
        raise DesignError(f"{source}: [cell] ports repeat a name")
    if SUBSTRATE not in ports:
        raise DesignError(f"{source}: [cell] ports have no {SUBSTRATE}, which every p tap is tied to")

    entries = data.get("device")
    if not isinstance(entries, list) or not entries:
        raise DesignError(f"{source} has no [[device]] entries")
    devices = [_device(entry, k, source) for k, entry in enumerate(entries)]

    names = [d.name for d in devices]
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise DesignError(f"{source}: device names repeat: {', '.join(repeated)}")
    kinds = {}
    for device in devices:
        kinds.setdefault(device.group, set()).add(device.kind)
    for group, found in kinds.items():
        if len(found) > 1:
            raise DesignError(f"{source}: group {group} mixes {', '.join(sorted(found))}")
    cell_design = CellDesign(name=name, ports=list(ports), devices=devices, source=source,
                             instances=_instances(data.get("instance", []), source))
    _layout(cell_design, data.get("layout", {}), source)
    return cell_design


def _instances(entries, source):
    if not isinstance(entries, list):
        raise DesignError(f"{source}: [[instance]] must be a list of tables")
    found = []
    for k, entry in enumerate(entries):
        if not isinstance(entry, dict) or not all(key in entry for key in ("name", "cell", "nets")):
            raise DesignError(f"{source}: instance {k + 1} needs name, cell and nets")
        name, cell, nets = entry["name"], entry["cell"], entry["nets"]
        if not isinstance(name, str) or not name.isidentifier() or not isinstance(cell, str) or not cell.isidentifier():
            raise DesignError(f"{source}: instance {k + 1} has a bad name or cell")
        if not isinstance(nets, list) or not nets or not all(isinstance(n, str) and n for n in nets):
            raise DesignError(f"{source}: instance {name} nets must be a list of names")
        found.append(Instance(name=name, cell=cell, nets=list(nets)))
    return found


def _layout(cell_design, layout, source):
    if not isinstance(layout, dict):
        raise DesignError(f"{source}: [layout] must be a table")
    groups = {}
    for device in cell_design.devices:
        groups.setdefault(device.group, []).append(device)

    mirrors = layout.get("mirrors", [])
    if not isinstance(mirrors, list) or not all(isinstance(g, str) for g in mirrors):
        raise DesignError(f"{source}: [layout] mirrors must be a list of group names")
    for group in mirrors:
        if group not in groups:
            raise DesignError(f"{source}: mirror {group} names no group of devices")
        members = groups[group]
        if members[0].kind not in MOS:
            raise DesignError(f"{source}: mirror {group} holds {members[0].kind} devices, not transistors")
        # a unit is two fingers, and only one device can take the middle slot of the row
        odd = [d for d in members if (d.nf // 2) % 2]
        if len(odd) > 1:
            listed = ", ".join(f"{d.name} (nf = {d.nf})" for d in odd)
            raise DesignError(f"{source}: mirror {group} has an odd count of two-finger units in {listed}; a "
                              "common-centroid row centres only one of them, so the others need nf in multiples of 4")
    cell_design.mirrors = list(mirrors)

    nets = {net for device in cell_design.devices for net in device.nets.values()}
    quiet = layout.get("quiet", [])
    if not isinstance(quiet, list) or not all(isinstance(n, str) for n in quiet):
        raise DesignError(f"{source}: [layout] quiet must be a list of nets")
    missing = [n for n in quiet if n not in nets]
    if missing:
        raise DesignError(f"{source}: quiet names {', '.join(missing)}, which no device uses")
    cell_design.quiet = list(quiet)

    shelves = layout.get("shelves", [])
    if not isinstance(shelves, list) or not all(isinstance(shelf, list) and shelf and
                                                all(isinstance(g, str) for g in shelf) for shelf in shelves):
        raise DesignError(f"{source}: [layout] shelves must be a list of lists of group names")
    seen = set()
    for shelf in shelves:
        for group in shelf:
            if group not in groups:
                raise DesignError(f"{source}: shelf group {group} names no group of devices")
            if group in seen:
                raise DesignError(f"{source}: group {group} is on two shelves")
            if groups[group][0].kind == "cap":
                raise DesignError(f"{source}: shelf group {group} holds capacitors, which take the last shelf")
            seen.add(group)
    cell_design.shelves = [list(shelf) for shelf in shelves]

    entry = layout.get("input")
    if entry is None:
        return
    if not isinstance(entry, dict) or set(entry) != {"device", "net", "group"}:
        raise DesignError(f"{source}: [layout.input] must give device, net and group")
    device = next((d for d in cell_design.devices if d.name == entry["device"]), None)
    if device is None or device.kind not in MOS:
        raise DesignError(f"{source}: input device {entry['device']!r} is no transistor of the design")
    if device.group != entry["group"]:
        raise DesignError(f"{source}: input device {device.name} is in group {device.group}, not {entry['group']}")
    if entry["net"] not in device.nets.values():
        raise DesignError(f"{source}: input net {entry['net']!r} is not a net of {device.name}")
    cell_design.input = dict(entry)


def load(path):
    return parse(design_file.read(path), str(path))
