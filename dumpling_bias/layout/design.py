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
}
TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"), "res": ("p", "n")}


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
class CellDesign:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    source: str = ""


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
    if kind != "res" and nf % 2:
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
    if kind != "pfet" and nets.get("b", SUBSTRATE) != SUBSTRATE:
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
    return CellDesign(name=name, ports=list(ports), devices=devices, source=source)


def load(path):
    return parse(design_file.read(path), str(path))
