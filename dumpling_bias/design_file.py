import math
import os
import tomllib
from pathlib import Path

from .errors import DesignError


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise DesignError(f"refusing to write a non-finite number ({value})")
        return f"{value:.6g}" if ("e" in f"{value:.6g}" or "." in f"{value:.6g}") else f"{value:.6g}.0"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + "}"
    raise DesignError(f"cannot write {type(value).__name__} to a design file")


def _table(lines, name, table):
    plain = {key: value for key, value in table.items() if not isinstance(value, dict) or key in ("nets",)}
    nested = {key: value for key, value in table.items() if key not in plain}
    if plain or not nested:
        lines.append(f"[{name}]")
        lines += [f"{key} = {_value(value)}" for key, value in plain.items()]
        lines.append("")
    for key, value in nested.items():
        _table(lines, f"{name}.{key}", value)


def dumps(design, header=""):
    lines = [f"# {line}" for line in header.splitlines()]
    if lines:
        lines.append("")
    for name, value in design.items():
        if isinstance(value, list):
            for entry in value:
                lines.append(f"[[{name}]]")
                lines += [f"{key} = {_value(item)}" for key, item in entry.items()]
                lines.append("")
        elif isinstance(value, dict):
            _table(lines, name, value)
        else:
            raise DesignError(f"top-level key {name} must be a table or a list of tables")
    return "\n".join(lines).rstrip() + "\n"


def write_design(path, design, header=""):
    """Writes the whole file or nothing, so a failed run leaves the committed design as it was."""
    text = dumps(design, header)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, path)
    return path


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} not found (run make size)")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"garbled design file {path}: not valid TOML ({error})") from None
