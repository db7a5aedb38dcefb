import json
import time
from pathlib import Path

from dumpling_bias.errors import DesignError
from dumpling_bias.layout import design as design_file
from dumpling_bias.layout import tech as technology
from dumpling_bias.layout.export import write_gds
from dumpling_bias.layout.generator import build

ROOT = Path(__file__).resolve().parents[2]


def build_layout(design_path, out_dir=None, cell_name=None, kit=technology.KIT):
    """Lay out one cell from its design file; writes CELL.gds and CELL.layout.json."""
    start = time.perf_counter()
    tech = technology.load(kit)
    cell = design_file.load(design_path)
    if cell_name is not None and cell.name != cell_name:
        raise DesignError(f"{design_path} describes {cell.name}, not {cell_name}")
    out_dir = Path(out_dir) if out_dir is not None else ROOT / "build" / "gds"

    dsn, summary = build(cell, tech)
    gds = write_gds(dsn, tech, out_dir / f"{cell.name}.gds", out_dir / ".laygo2")
    summary["design"] = str(design_path)
    summary["seconds"] = round(time.perf_counter() - start, 2)
    report = out_dir / f"{cell.name}.layout.json"
    report.write_text(json.dumps(summary, indent=2) + "\n")
    return gds, summary
