import argparse
import sys

from dumpling_bias.errors import DesignError
from dumpling_bias.layout import ROOT, build_layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.layout",
                                     description="Lay out a cell from design/CELL.toml into build/gds/CELL.gds.")
    parser.add_argument("cell")
    parser.add_argument("--design", help="design file (default design/CELL.toml)")
    parser.add_argument("--out", help="output folder (default build/gds)")
    args = parser.parse_args(argv)

    design = args.design or ROOT / "design" / f"{args.cell}.toml"
    try:
        gds, summary = build_layout(design, args.out, cell_name=args.cell)
    except DesignError as err:
        print(f"layout: {err}", file=sys.stderr)
        return 2
    x0, y0, x1, y1 = summary["bbox_um"]
    print(f"{gds}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):,.0f} um^2 (GDS bounding box), "
          f"{len(summary['rows'])} rows, {summary['seconds']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
