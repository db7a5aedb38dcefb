import argparse
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import design_file
from .errors import DesignError

MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
TERMINALS = {**dict.fromkeys(MODELS, 4), "sky130_fd_pr__res_high_po_0p69": 3, "sky130_fd_pr__res_high_po_1p41": 3,
             "sky130_fd_pr__cap_mim_m3_1": 2}  # the kit devices in the channel's extraction
COUNTS = {2: "two", 3: "three", 4: "four"}
CARDS = (".subckt", ".ends", ".global")
AREAS = ("ad", "pd", "as", "ps")  # Magic's order
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
KEYS = {"w", "l", "nf", "m", *AREAS}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?", re.I)


@dataclass
class Statement:
    number: int  # first line, from 1
    lines: list = field(default_factory=list)  # as read, with comments inside a continuation
    text: str = ""

    @property
    def comment(self):
        return not self.text.strip() or self.text.lstrip().startswith("*")


@dataclass
class Element:
    where: str  # line and name, for messages
    name: str
    nets: list
    model: str  # empty for C and R
    parameters: list


@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    areas: dict

    def key(self, scope):
        return (scope, self.model.lower(), self.l, self.w, self.gate.lower(), self.bulk.lower(),
                frozenset((self.drain.lower(), self.source.lower())))

    def orientation(self):
        return self.drain.lower(), self.source.lower()


# READING
def number(text):
    match = _NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def statements(text):
    """Physical lines gathered into statements, with each + line joined to the statement it continues."""
    result = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("+"):
            owner = next((index for index in range(len(result) - 1, -1, -1) if not result[index].comment), None)
            if owner is None:
                raise DesignError(f"line {line_number}: continuation line with no statement before it")

            # Comments between a statement and its continuation belong to the statement, as in ngspice.
            for stray in result[owner + 1:]:
                result[owner].lines.extend(stray.lines)
            del result[owner + 1:]
            result[owner].lines.append(line)
            result[owner].text += " " + line.lstrip()[1:].strip()
        else:
            result.append(Statement(line_number, [line], line.strip()))
    return result


def element(statement):
    """The device on a line, or None for a comment or a card. Any other statement fails, because a line that
    the merge passes on unread may hold a transistor that it never merges or a net that it never sees."""
    if statement.comment:
        return None
    words = re.sub(r"\s*=\s*", "=", statement.text).split()
    where = f"line {statement.number} ({words[0]})"
    kind = words[0][0].lower()
    if kind == ".":
        if words[0].lower() not in CARDS:
            raise DesignError(f"{where}: signoff extract writes no such card")
        return None
    if kind not in "xcr":
        raise DesignError(f"{where}: signoff extract writes X, C and R lines only")

    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, parameters = words[1:first], words[first:]
    for word in parameters:
        key, _, value = word.partition("=")
        if not key or not value:
            raise DesignError(f"{where}: can't read '{word}' as a parameter")

    # Wiring
    if kind in "cr":
        if len(positional) != 3 or parameters:
            raise DesignError(f"{where}: expected two nets and a value")
        try:
            number(positional[2])
        except ValueError:
            raise DesignError(f"{where}: {positional[2]} is no number with a known unit") from None
        return Element(where, words[0], positional[:2], "", [])

    # Kit devices
    if not positional:
        raise DesignError(f"{where}: no terminals and no model")
    place = next((index for index, word in enumerate(positional) if word.lower() in TERMINALS), None)
    if place is None:
        raise DesignError(f"{where}: {positional[-1]} is no kit device that signoff extract writes")
    nets, model, loose = positional[:place], positional[place], positional[place + 1:]
    if loose:
        raise DesignError(f"{where}: can't read '{loose[0]}' as a parameter")
    count = TERMINALS[model.lower()]
    if len(nets) != count:
        raise DesignError(f"{where}: expected {COUNTS[count]} terminals and then the model")
    return Element(where, words[0], nets, model, parameters)


def finger(part):
    """The transistor of a device, or None for a comment, a card or another device."""
    if part is None or part.model.lower() not in MODELS:
        return None
    where = part.where

    values = {}
    for token in part.parameters:
        key, _, value = token.partition("=")
        key = key.lower()
        if key not in KEYS:
            raise DesignError(f"{where}: parameter {key} is not one that fingers can be merged on")
        if key in values:
            raise DesignError(f"{where}: {key} is given twice")
        try:
            values[key] = number(value)
        except ValueError:
            raise DesignError(f"{where}: {key}={value} is no number with a known unit") from None

    missing = [key for key in ("w", "l", *AREAS) if key not in values]
    if missing:
        raise DesignError(f"{where}: no {', '.join(missing)}")

    # Magic writes one line per finger, so nf or m above 1 means that another tool wrote the line and its w and
    # areas may already cover several fingers.
    for key in ("nf", "m"):
        if values.get(key, 1.0) != 1.0:
            raise DesignError(f"{where}: {key}={values[key]:g}, but every input line must be a single finger")

    drain, gate, source, bulk = part.nets
    return Finger(part.name, drain, gate, source, bulk, part.model, values["w"], values["l"],
                  {key: values[key] for key in AREAS})


def read(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: can't be read ({error})") from None
    if not text.strip():
        raise DesignError(f"{path}: empty")
    try:
        result = statements(text)
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None
    if not any(item.text.lower().startswith(".subckt") for item in result):
        raise DesignError(f"{path}: no .subckt")
    return result


# MERGING
def value(amount):
    return f"{amount:.10g}"


def merged(group):
    """One instance for parallel fingers, in the orientation that most of them have."""
    counts = Counter(item.orientation() for item in group)
    orientation = max(counts, key=counts.get)  # first seen on a tie
    first = group[0]
    drain, source = next((item.drain, item.source) for item in group if item.orientation() == orientation)

    sums = dict.fromkeys(AREAS, 0.0)
    for item in group:
        same = item.orientation() == orientation
        for key in AREAS:
            sums[key if same else SWAPPED[key]] += item.areas[key]

    areas = " ".join(f"{key}={value(sums[key])}" for key in AREAS)
    return (f"{first.name} {drain} {first.gate} {source} {first.bulk} {first.model} {areas} "
            f"w={value(sum(item.w for item in group))} l={value(first.l)} nf={len(group)}")


def merge(items):
    """The merged netlist's lines and the counts of the summary."""
    groups = {}
    scopes = []
    place = {}
    serial = 0
    for index, item in enumerate(items):
        if item.comment:
            continue
        head = item.text.split()[0].lower()
        if head == ".subckt":
            serial += 1
            scopes.append(serial)
        elif head == ".ends":
            if not scopes:
                raise DesignError(f"line {item.number}: .ends with no .subckt open")
            scopes.pop()
        device = finger(element(item))
        if device is not None:
            groups.setdefault(device.key(tuple(scopes)), []).append(device)
            place[index] = device.key(tuple(scopes))
    if scopes:
        raise DesignError("a .subckt has no .ends")
    if not groups:
        raise DesignError("no transistor")

    lines = []
    written = set()
    capacitors = 0
    for index, item in enumerate(items):
        key = place.get(index)
        if key is None:
            capacitors += not item.comment and item.text[:1] in "cC"
            lines.extend(item.lines)
            continue
        group = groups[key]
        inner = [line for line in item.lines[1:] if not line.lstrip().startswith("+")]
        if len(group) == 1:
            lines.extend(item.lines)
        elif key not in written:
            written.add(key)
            lines.append(merged(group))
            lines.extend(inner)
        else:
            lines.extend(inner)
    fingers = sum(len(group) for group in groups.values())
    return lines, fingers, len(groups), capacitors


# COUPLING
def grounded(lines, signal, ground="vss"):
    """Every coupling capacitor but those between two signal nets goes to ground on both sides.
    Lines are single statements; returns the lines and the count of couplings moved."""
    supplies = {"vdd", "vss", "0"}
    signal = {net.lower() for net in signal}
    spelling = {}
    moved = {}
    out = []
    count = 0
    for line in lines:
        fields = line.split()
        if not fields or fields[0][:1] not in "cC" or line.lstrip().startswith("*"):
            if fields and fields[0].lower() == ".ends" and moved:
                out += [f"Cground{k} {spelling[net]} {ground} {value(amount)}"
                        for k, (net, amount) in enumerate(sorted(moved.items()))]
                moved = {}
            out.append(line)
            continue
        if len(fields) < 4:
            raise DesignError(f"capacitor line {line!r} has no value")
        a, b = fields[1], fields[2]
        if a.lower() in supplies or b.lower() in supplies or (a.lower() in signal and b.lower() in signal):
            out.append(line)
            continue
        try:
            amount = number(fields[3])
        except ValueError:
            raise DesignError(f"capacitor line {line!r} has an unreadable value") from None
        for net in (a, b):
            spelling.setdefault(net.lower(), net)
            moved[net.lower()] = moved.get(net.lower(), 0.0) + amount
        count += 1
    if moved:
        raise DesignError("coupling capacitors after the last .ends")
    return out, count


def missing(items, signal):
    """The signal nets that no device of the netlist is on."""
    held = {net.lower() for item in items if (part := element(item)) for net in part.nets}
    return sorted({net.lower() for net in signal} - held)


def signal_nets(path):
    data = design_file.read(path)
    nets = data.get("layout", {}).get("signal") if isinstance(data.get("layout"), dict) else None
    if not isinstance(nets, list) or not nets or not all(isinstance(n, str) and n for n in nets):
        raise DesignError(f"{path}: [layout] has no list of signal nets")
    return set(nets)


# COMMAND
def run(source, target, signal=None):
    items = read(source)
    try:
        lines, fingers, instances, capacitors = merge(items)
        moved = 0
        if signal is not None:
            if absent := missing(items, signal):
                raise DesignError(f"no device is on the signal net{'s' * (len(absent) > 1)} {', '.join(absent)}")
            lines, moved = grounded(lines, signal)
    except DesignError as error:
        raise DesignError(f"{source}: {error}") from None
    target = Path(target)
    partial = target.with_name(target.name + ".partial")
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text("\n".join(lines) + "\n")
        os.replace(partial, target)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise DesignError(f"{target}: can't be written ({error})") from None
    return fingers, instances, capacitors, moved


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.pex",
                                     description="merge the parallel fingers of a netlist from signoff extract")
    parser.add_argument("source", metavar="IN", help="flat netlist, build/extracted/CELL.spice")
    parser.add_argument("target", metavar="OUT", help="merged netlist")
    parser.add_argument("--design", help="design file whose [layout] signal nets keep their couplings; "
                                         "every other coupling goes to ground")
    args = parser.parse_args(argv)
    try:
        signal = signal_nets(args.design) if args.design else None
        fingers, instances, capacitors, moved = run(args.source, args.target, signal)
    except DesignError as error:
        print(f"pex: {error}", file=sys.stderr)

        # Remove an older merged netlist, so that nothing downstream simulates one that no longer matches its input.
        target = Path(args.target)
        if target.is_file() and not (Path(args.source).exists() and target.samefile(args.source)):
            target.unlink()
        return 1
    print(f"pex: {fingers} fingers in, {instances} instances out, {capacitors} capacitors, "
          f"{moved} couplings moved to ground")
    return 0


if __name__ == "__main__":
    sys.exit(main())
