#!/usr/bin/env python3
# ============================================================================
# plots.py: GOATS datasheet plots from the plot decks' curves
# ============================================================================
# The decks measure. This script only draws what they wrote, and stops on a
# missing or garbled curve file before any picture is written.

import argparse
import pathlib
import sys

LOOP_COLUMNS = ["frequency", "gain_db", "phase_deg", "level", "margin_deg", "crossing_hz"]


class PlotError(Exception):
    pass


def read_curve(path, columns):
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != columns:
        raise PlotError(f"{path}: expected the columns {' '.join(columns)}")
    data = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise PlotError(f"{path}:{number}: {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in {line!r}")
        for name, value in zip(columns, values):
            data[name].append(value)
    if len(data[columns[0]]) < 2:
        raise PlotError(f"{path}: no curve")
    return data


def loop_plot(paths, output, caption):
    # matplotlib is imported here, so the reader's tests run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = sorted((read_curve(path, LOOP_COLUMNS) for path in paths),
                    key=lambda curve: curve["level"][0])
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.2), dpi=100)
    for curve in curves:
        label = (f"input at {100 * curve['level'][0]:.0f}% of VDD, "
                 f"{curve['crossing_hz'][0] / 1e6:.1f} MHz, {curve['margin_deg'][0]:.1f} deg")
        gain_axis.semilogx(curve["frequency"], curve["gain_db"], label=label)
        phase_axis.semilogx(curve["frequency"], curve["phase_deg"])
    gain_axis.axhline(0, color="grey", linewidth=0.6)
    phase_axis.axhline(-180, color="grey", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_xlim(1, 1e9)
    gain_axis.set_ylim(-60, 120)
    phase_axis.set_ylim(-270, 10)
    gain_axis.grid(True, which="both", linewidth=0.3)
    phase_axis.grid(True, which="both", linewidth=0.3)
    gain_axis.legend(fontsize=8, title="unity-gain frequency, phase margin", title_fontsize=8)
    gain_axis.set_title(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="GOATS datasheet plots")
    parser.add_argument("--loop", nargs="+", required=True, help="loop_curve.txt of each input level")
    parser.add_argument("--loop-caption", required=True)
    parser.add_argument("--loop-output", required=True)
    args = parser.parse_args(argv)
    try:
        loop_plot([pathlib.Path(path) for path in args.loop], args.loop_output, args.loop_caption)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
