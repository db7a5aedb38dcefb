import json
import time
from pathlib import Path

import gdspy

from dumpling_bias.design_file import read as read_design
from dumpling_bias.errors import DesignError
from dumpling_bias.layout import design as design_file
from dumpling_bias.layout import tech as technology
from dumpling_bias.layout.export import write_gds
from dumpling_bias.layout.generator import build

ROOT = Path(__file__).resolve().parents[2]


def load_block(out_dir, cell):
    """The layout of a cell placed whole: its record, its GDS and its box in nm."""
    gds, record = Path(out_dir) / f"{cell}.gds", Path(out_dir) / f"{cell}.layout.json"
    if not gds.is_file() or not record.is_file():
        raise DesignError(f"no layout of {cell} in {out_dir} to place (lay it out first)")
    try:
        data = json.loads(record.read_text())
        ports, trunks = data["ports"], data["trunks"]
    except (ValueError, KeyError) as error:
        raise DesignError(f"{record} cannot be read: {error}") from None
    if any(port not in trunks for port in ports):
        raise DesignError(f"{record} has a port without a trunk")
    library = gdspy.GdsLibrary(infile=str(gds))
    if cell not in library.cells:
        raise DesignError(f"{gds} has no cell {cell}")
    (x0, y0), (x1, y1) = library.cells[cell].get_bounding_box()
    bbox = [int(round(v * 1000 / 5)) * 5 for v in (x0, y0, x1, y1)]
    return {"record": data, "gds": gds, "bbox": bbox}


def build_layout(design_path, out_dir=None, cell_name=None, kit=technology.KIT):
    """Lay out one cell from its design file; writes CELL.gds and CELL.layout.json."""
    start = time.perf_counter()
    tech = technology.load(kit)
    out_dir = Path(out_dir) if out_dir is not None else ROOT / "build" / "gds"

    # a design that stops the generator leaves no layout behind
    data = read_design(design_path)
    name = data.get("cell", {}).get("name") if isinstance(data.get("cell"), dict) else None
    for stale in {cell_name, name} - {None}:
        if isinstance(stale, str) and stale.isidentifier():
            for path in (out_dir / f"{stale}.gds", out_dir / f"{stale}.layout.json"):
                path.unlink(missing_ok=True)

    cell = design_file.parse(data, str(design_path))
    if cell_name is not None and cell.name != cell_name:
        raise DesignError(f"{design_path} describes {cell.name}, not {cell_name}")
    gds_path, report = out_dir / f"{cell.name}.gds", out_dir / f"{cell.name}.layout.json"

    blocks = {instance.cell: load_block(out_dir, instance.cell) for instance in cell.instances}
    dsn, summary = build(cell, tech, blocks)
    gds = write_gds(dsn, tech, gds_path, out_dir / ".laygo2", summary["instances"])

    # The placement frame and the drawn shapes differ by a few tenths of a micron at the edges, so the
    # size that a user places is the GDS bounding box.
    (x0, y0), (x1, y1) = gdspy.GdsLibrary(infile=str(gds)).cells[cell.name].get_bounding_box()
    summary["bbox_um"] = [round(float(v), 3) for v in (x0, y0, x1, y1)]
    summary["design"] = str(design_path)
    summary["seconds"] = round(time.perf_counter() - start, 2)
    report.write_text(json.dumps(summary, indent=2) + "\n")
    return gds, summary
