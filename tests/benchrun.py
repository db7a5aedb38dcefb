import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from dumpling_bias.errors import DesignError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

_FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)
_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|unable to open|no such command|"
                    r"undefined parameter|too (few|many) parameters|could not find|singular matrix|timestep too small|"
                    r"is not available")


def deck(bench, netlist, temp=27.0, params=None):
    """The bench as sign-off would run it, with the ideal netlist in place of the cells."""
    try:
        lines = Path(bench).read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{bench}: can't be read ({error})") from None
    body = [line for line in lines[1:] if not line.strip().lower().startswith(".include")]
    if len(body) == len(lines) - 1:
        raise DesignError(f"{bench}: no include of the cells to replace")
    if not Path(netlist).is_file():
        raise DesignError(f"{netlist}: netlist not found")
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise DesignError(f"{bench}: no .end line")

    # Sign-off writes its parameters both ahead of the deck and after it, and the last one counts.
    cards = [f".param {name}={value}" for name, value in (params or {}).items()]
    body[ends[-1]:ends[-1]] = cards
    return "\n".join([lines[0], ".param vdd=1.8", f".temp {temp:g}", *cards, f'.include "{Path(netlist).resolve()}"',
                      *body]) + "\n"


def parse(text, names):
    """Printed figures by name. Every name must be printed once, as a finite number."""
    values = {}
    for line in text.split("\n"):
        match = _FIGURE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in values:
            raise DesignError(f"{name} is printed more than once")
        try:
            values[name] = float(match[2])
        except ValueError:
            raise DesignError(f"{name} is not a number ('{match[2]}')") from None
        if not math.isfinite(values[name]):
            raise DesignError(f"{name} is not finite ({match[2]})")
    missing = [name for name in names if name not in values]
    if missing:
        raise DesignError(f"ngspice printed no value for {', '.join(missing)}")
    return values


def ngspice(text, folder):
    program = shutil.which("ngspice")
    if program is None:
        raise DesignError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)

    # No start-up file, as under sign-off.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DesignError(f"ngspice failed in {folder} ({error})") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = [line.strip() for line in log.split("\n") if _ERROR.search(line)]
    if done.returncode != 0 or found:
        raise DesignError(f"ngspice failed in {folder}: {found[0] if found else f'exit code {done.returncode}'}")
    return log


def run_bench(bench, netlist, names, folder, temp=27.0, params=None):
    return parse(ngspice(deck(bench, netlist, temp, params), folder), names)


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)
