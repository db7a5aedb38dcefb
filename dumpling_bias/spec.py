import os
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import DesignError

SPEC_PATH = Path("signoff/pad_channel.limits.toml")
KITS = {"sky130": "sky130A"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Spec:
    kit: str
    corners: tuple
    rows: tuple
    path: Path

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        known = ", ".join(corner.name for corner in self.corners)
        raise DesignError(f"unknown corner '{name}' (the specification has {known})")

    def row(self, name):
        for row in self.rows:
            if row.get("name") == name:
                return row
        raise DesignError(f"{self.path}: no row named '{name}'")


def load(path=SPEC_PATH):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: specification not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not a readable TOML file ({error})") from None

    kit = data.get("kit")
    if kit not in KITS:
        raise DesignError(f"{path}: unknown kit '{kit}' (this tool knows {', '.join(KITS)})")

    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(name=str(entry["name"]), process=str(entry["process"]), vdd=float(entry["vdd"]),
                            temp=float(entry["temp"]), res=str(entry.get("res", "typ")), cap=str(entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise DesignError(f"{path}: corner entry {entry!r} is incomplete or garbled ({error})") from None
        if corner.process not in PROCESSES:
            raise DesignError(f"{path}: corner {corner.name} has unknown process '{corner.process}'")
        if corner.res not in ("typ", "low", "high") or corner.cap not in ("typ", "low", "high"):
            raise DesignError(f"{path}: corner {corner.name} has unknown passive corner '{corner.res}/{corner.cap}'")
        corners.append(corner)
    if not corners:
        raise DesignError(f"{path}: the specification lists no corner")

    rows = tuple(data.get("spec", []))
    return Spec(kit=kit, corners=tuple(corners), rows=rows, path=path)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        raise DesignError("PDK_ROOT is not set or is not a folder")
    return Path(root)


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise DesignError("ngspice not found on PATH")
    return path
