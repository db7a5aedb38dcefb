import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import models, spec, tables
from .bias_check import parse
from .errors import DesignError

# Corners that the specification's ranges allow but does not list.
CROSSINGS = (
    spec.Corner("ss_cold_low_supply", "ss", 1.62, -40, "high", "high"),
    spec.Corner("ff_hot_low_supply", "ff", 1.62, 85, "low", "low"),
    spec.Corner("ss_low_passives", "ss", 1.8, 27, "low", "low"),
    spec.Corner("ff_high_passives", "ff", 1.8, 27, "high", "high"),
)
RAMPS = ("1u", "100u")
STARTUP = Path("benches/startup.sp")
NETLIST = Path("cells/bias_gen.spice")
LIMITS = (0.98, 1.02)


def deck(corner, ramp, netlist=NETLIST, bench=STARTUP):
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise DesignError(f"{bench}: can't be read ({error})") from None
    title, body = text.split("\n", 1)
    if not Path(netlist).is_file():
        raise DesignError(f"{netlist}: netlist not found")
    body = body.replace('.include "cells/bias_gen.spice"', f'.include "{Path(netlist).resolve()}"')
    if str(Path(netlist).resolve()) not in body:
        raise DesignError(f"{bench}: no include of cells/bias_gen.spice to replace")
    return f"{title}\n{models.header(corner)}.param ramp={ramp}\n{body}"


def run(corner, ramp, folder, netlist=NETLIST):
    text = tables.run(deck(corner, ramp, netlist), Path(folder) / f"{corner.name}_{ramp}", "startup")
    return parse(text, ["settled_ratio", "iref_end"])


def verdict(ratio, limits=LIMITS):
    return limits[0] <= ratio <= limits[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.crossings",
                                     description="start-up of bias_gen at the crossings outside the corner list")
    parser.add_argument("--netlist", default=str(NETLIST), help="schematic, or the extracted netlist of signoff extract")
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args(argv)
    cases = [(corner, ramp) for corner in CROSSINGS for ramp in RAMPS]
    try:
        with ThreadPoolExecutor(max_workers=tables.jobs_from()) as pool:
            results = list(pool.map(lambda case: run(*case, args.out, args.netlist), cases))
    except DesignError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    missed = 0
    for (corner, ramp), values in zip(cases, results):
        ok = verdict(values["settled_ratio"])
        missed += not ok
        print(f"{corner.name:<20} ramp {ramp:>4}  settled_ratio {values['settled_ratio']:.5f}  "
              f"i_ref {values['iref_end'] * 1e6:6.2f} uA  {'met' if ok else 'MISS'}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
