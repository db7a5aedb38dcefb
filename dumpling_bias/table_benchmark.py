import argparse
import json
import sys
import time
from pathlib import Path

from . import models, spec, tables
from .errors import DesignError

SAMPLES = 20
SAMPLE_CORNER = "tt"


def sample_points():
    """Fixed bias points spread over the devices, sizes and the grid."""
    devices = list(tables.DEVICES.values())
    found = []
    for k in range(SAMPLES):
        device = devices[k % len(devices)]
        w = device.widths[k % len(device.widths)]
        l = device.lengths[k % len(device.lengths)]
        found.append((device.name, w, l, round(0.4 + 0.07 * k, 4), round(0.1 + 0.085 * k, 4)))
    return found


def last_build(root, corners):
    """Wall time, .dc points and .noise points of the last build if every corner comes from it and it is newer than its inputs."""
    sources = [Path(tables.__file__), Path(models.__file__)]
    metas = []
    for corner in corners:
        path = Path(root) / corner.name / "meta.json"
        try:
            meta = json.loads(path.read_text())
            tables.load(root, corner.name)
        except (OSError, ValueError, DesignError):
            return None
        if path.stat().st_mtime < max(source.stat().st_mtime for source in sources):
            return None
        metas.append(meta)

    expected = tables.planned_layout()
    if any(meta.get("build", {}).get("id") != metas[0].get("build", {}).get("id") for meta in metas):
        return None
    if any(meta[part] != expected[part] for meta in metas for part in ("grid", "devices", "resistors", "noise")):
        return None
    if any(meta["ngspice"] != tables.version() or meta["corner"] != tables.describe(corner) for meta, corner in zip(metas, corners)):
        return None
    wall = max(meta["build"]["finished"] for meta in metas) - min(meta["build"]["started"] for meta in metas)
    return wall, sum(meta["points"] for meta in metas), sum(meta["noise_points"] for meta in metas)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.table_benchmark",
                                     description="Compare the one-run table build with one ngspice start per bias point.")
    parser.add_argument("--root", default="build/tables")
    parser.add_argument("--spec", default=str(spec.SPEC_PATH))
    parser.add_argument("--jobs", type=int, help="corners at a time for a new build (default: JOBS or the core count)")
    parser.add_argument("--rebuild", action="store_true", help="build the tables even when the last build is fresh")
    options = parser.parse_args(argv)

    try:
        specification = spec.load(options.spec)
        corners = list(specification.corners)
        sample_corner = specification.corner(SAMPLE_CORNER)
        found = None if options.rebuild else last_build(options.root, corners)
        if found is None:
            tables.build(corners, options.root, options.jobs)
            found = last_build(options.root, corners)
            if found is None:
                raise DesignError(f"the build in {options.root} left no complete set of tables")
        wall, points, noise_points = found

        # One .op per start, run one after the other on one core
        table = tables.load(options.root, SAMPLE_CORNER)
        seconds, deviations = [], {"id": 0.0, "gm": 0.0}
        for k, (device, w, l, vgs, vds) in enumerate(sample_points()):
            started = time.perf_counter()
            values = tables.simulate_point(sample_corner, device, w, l, vgs, vds, Path(options.root, "runs", "benchmark", f"point{k:02d}"))
            seconds.append(time.perf_counter() - started)
            expected = table.lookup(device, w, l, vgs, vds)
            for key in deviations:
                deviations[key] = max(deviations[key], abs(expected[f"{key}_w"] * w / values[key] - 1))
    except DesignError as error:
        print(f"table_benchmark: {error}", file=sys.stderr)
        return 1

    start = sum(seconds) / len(seconds)
    extrapolated = start * (points + noise_points)
    lines = [
        f"tables build, {len(corners)} corners: {wall:.1f} s wall",
        f"bias points in the build: {points} on the .dc grid, {noise_points} on the .noise grid",
        f"one ngspice start per point: {start:.3f} s (mean of {len(seconds)} .op runs at {SAMPLE_CORNER}, {min(seconds):.3f} to {max(seconds):.3f} s)",
        f"one start per point for the whole build: {extrapolated:.0f} s ({extrapolated / 3600:.1f} h)",
        f"ratio to the build: {extrapolated / wall:.0f}",
        f"largest table deviation over the sample: I_D {100 * deviations['id']:.2f} %, gm {100 * deviations['gm']:.2f} %",
    ]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    Path(options.root, "benchmark.txt").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
