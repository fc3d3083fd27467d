#!/usr/bin/env python3
# ============================================================================
# bandwidth_levels.py: GOATS bandwidth against input level, by corner
# ============================================================================
# The deck measures each bandwidth. This script takes the -3 dB crossing
# again from the curve that the deck wrote beside it, stops on any
# disagreement or broken file, then prints the table and draws the plot.

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "plots"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import plots    # noqa: E402
from measure import MeasureError  # noqa: E402
from plots import PlotError       # noqa: E402

CURVE_COLUMNS = ["frequency", "gain_db", "level", "f3db_hz"]

# The deck interpolates its measure on the same points, so both agree far
# inside this.
AGREEMENT = 0.01


# ---------------------------------------------------------------- reading

def constant(curve, name, path):
    values = curve[name]
    if any(value != values[0] for value in values):
        raise PlotError(f"{path}: column {name} is not one value")
    return values[0]


def read_level(path):
    """One input level's bandwidth, taken from its curve and held to the deck's."""
    path = pathlib.Path(path)
    curve = plots.read_curve(path, CURVE_COLUMNS)
    level = constant(curve, "level", path)
    printed = constant(curve, "f3db_hz", path)
    try:
        found = measure.crossing(curve["frequency"], curve["gain_db"], -3.0, 0.0, False)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}")
    if not printed > 0 or abs(found - printed) > AGREEMENT * printed:
        raise PlotError(f"{path}: the curve falls through -3 dB at {found:.4g} Hz, "
                        f"but the deck printed {printed:.4g} Hz")
    return {"level": level, "f3db_hz": found}


def read_corner(corner, paths):
    points = sorted((read_level(path) for path in paths), key=lambda point: point["level"])
    if len(points) < 2:
        raise PlotError(f"{corner}: fewer than two input levels")
    for before, after in zip(points, points[1:]):
        if before["level"] == after["level"]:
            raise PlotError(f"{corner}: two curves at input level {before['level']}")
    return {"corner": corner, "points": points}


# ---------------------------------------------------------------- output

def table(corners):
    levels = sorted({point["level"] for corner in corners for point in corner["points"]})
    lines = ["| Input (% of VDD) | " + " | ".join(corner["corner"] for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for level in levels:
        cells = []
        for corner in corners:
            found = [point for point in corner["points"] if point["level"] == level]
            cells.append(f"{found[0]['f3db_hz'] / 1e6:.1f}" if found else "")
        lines.append(f"| {100 * level:.0f} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def draw(corners, output, caption, floor_hz, stretch_hz):
    plt = plots.pyplot()
    figure, axis = plt.subplots(figsize=(7.2, 4), dpi=100)
    for corner in corners:
        levels = [100 * point["level"] for point in corner["points"]]
        bandwidths = [point["f3db_hz"] / 1e6 for point in corner["points"]]
        axis.plot(levels, bandwidths, marker="o", markersize=4, linewidth=1,
                  color=plots.CORNER_COLOURS.get(corner["corner"]), label=corner["corner"])
    axis.axhline(floor_hz / 1e6, color="black", linestyle="--", linewidth=0.8,
                 label=f"{floor_hz / 1e6:.0f} MHz")
    axis.axhline(stretch_hz / 1e6, color="grey", linestyle=":", linewidth=0.8,
                 label=f"{stretch_hz / 1e6:.0f} MHz, stretch")
    axis.set_xlim(0, 100)
    axis.set_ylim(0, None)
    axis.set_xlabel("input level (% of VDD)")
    axis.set_ylabel("-3 dB bandwidth (MHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(caption, fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="GOATS bandwidth against input level")
    parser.add_argument("--runs", nargs="+", action="append", required=True, metavar="CORNER FILE",
                        help="a corner and the bandwidth_curve.txt of each of its levels; may repeat")
    parser.add_argument("--caption", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--floor-mhz", type=float, default=15.0)
    parser.add_argument("--stretch-mhz", type=float, default=25.0)
    args = parser.parse_args(argv)
    try:
        corners = []
        for run in args.runs:
            if len(run) < 2:
                raise PlotError(f"--runs {' '.join(run)}: a corner and its files")
            if any(run[0] == corner["corner"] for corner in corners):
                raise PlotError(f"--runs: corner {run[0]} given twice")
            corners.append(read_corner(run[0], run[1:]))
    except PlotError as error:
        print(f"bandwidth_levels: {error}", file=sys.stderr)
        return 1
    print(table(corners))
    draw(corners, args.output, args.caption, 1e6 * args.floor_mhz, 1e6 * args.stretch_mhz)
    return 0


if __name__ == "__main__":
    sys.exit(main())
