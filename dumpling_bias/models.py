import re
from pathlib import Path

from . import spec
from .errors import DesignError

KIT = "sky130A"
LIBRARY = Path("libs.tech/combined/sky130.lib.spice")

# ngspice start-up file of every run
INIT = (
    "set num_threads=1",
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
)


def library():
    path = spec.pdk_root() / KIT / LIBRARY
    if not path.is_file():
        raise DesignError(f"{path}: model library of {KIT} not found")
    return path


def section(path, name, depth=0):
    """The dot cards of one .lib section, includes with whole paths and nested sections written out."""
    if depth > 8:
        raise DesignError(f"{path}: sections nest too deep at '{name}'")
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: model library can't be read ({error})") from None
    match = re.search(rf"^\.lib\s+{re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if match is None:
        raise DesignError(f"{path}: no section '{name}'")

    cards = []
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            if len(words) != 3:
                raise DesignError(f"{path}: can't read '{line.strip()}' in section {name}")
            cards += section(Path(path).parent / words[1], words[2], depth + 1)
        elif keyword == ".include":
            if len(words) != 2:
                raise DesignError(f"{path}: can't read '{line.strip()}' in section {name}")
            cards.append(f".include {Path(path).parent / words[1]}")
        elif keyword.startswith("."):
            cards.append(line.strip())
    return cards


def cards(corner):
    """Model cards of a corner, the passive corner swapped in where it is not typical."""
    if corner.process not in spec.PROCESSES:
        raise DesignError(f"corner {corner.name}: unknown process '{corner.process}'")
    for part in (corner.res, corner.cap):
        if part not in ("typ", "low", "high"):
            raise DesignError(f"corner {corner.name}: unknown passive corner '{part}'")
    if (corner.res == "typ") != (corner.cap == "typ"):
        raise DesignError(f"corner {corner.name}: the kit moves res and cap together, so give both as low or high")

    lines = section(library(), corner.process)

    # The kit pairs its passive corners with typical transistors only, so the
    # nominal res/cap files of the process section are replaced by name.
    if corner.res != "typ":
        text = "\n".join(lines)
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise DesignError(f"section {corner.process} of {library()} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
        lines = text.split("\n")

    for line in lines:
        if line.lower().startswith(".include "):
            path = Path(line.split(None, 1)[1])
            if not path.is_file():
                raise DesignError(f"corner {corner.name}: model file {path} not found")
    return lines


def header(corner):
    """ngspice lines that load the models of a corner and set its temperature and supply."""
    lines = cards(corner)
    lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def init():
    return "\n".join(INIT) + "\n"
