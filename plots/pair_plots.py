#!/usr/bin/env python3
# ============================================================================
# pair_plots.py: receiver current read plots and error table
# ============================================================================
# The pair bench and the read comparison measure. This script only draws and
# tabulates what they wrote, and stops on a missing or garbled file before
# any picture is written.

import argparse
import csv
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from plots import CORNER_COLOURS, PlotError, pyplot, read_curve  # noqa: E402

WAVE_COLUMNS = ["time", "v(pad)", "v(pad_b)", "v(xdut.ret)", "v(t0)", "v(t1)", "v(t2)", "v(t3)",
                "v(clk)"]

# Read windows of benches/pair.spice, register B on t0 to t3 in turn
FIRST_WRITE_S = 7.0e-6
SLOT_S        = 1.2e-6
CURRENTS_UA   = [5, 20, 50, 100]

METHODS = {"pair_read_pair": "pair, pad B less pad A",
           "pair_read_two_reads": "two reads of pad B"}
WHERE = re.compile(r"^(\w+) i_read=([0-9.]+)u, 3sigma of (\d+) samples$")


# ---------------------------------------------------------------- reading

def read_wave(path):
    wave = read_curve(path, WAVE_COLUMNS)
    end = FIRST_WRITE_S + len(CURRENTS_UA) * SLOT_S
    if wave["time"][-1] < end:
        raise PlotError(f"{path}: ends at {wave['time'][-1]:.3g} s, before the last read at {end:.3g} s")
    return wave


def read_errors(path, corners):
    """The bound of mean plus or minus 3 sigma farther from zero, by method, corner and current."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    bounds = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: expected the columns row, where and value")
        for number, record in enumerate(reader, start=2):
            if record["row"] not in METHODS:
                continue
            match = WHERE.match(record["where"] or "")
            if not match:
                raise PlotError(f"{path}:{number}: unreadable place {record['where']!r}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: not a number in {record['value']!r}")
            key = (record["row"], match.group(1), float(match.group(2)))
            bounds.setdefault(key, []).append(value)
    errors = {}
    for method in METHODS:
        for corner in corners:
            for current in CURRENTS_UA:
                values = bounds.get((method, corner, float(current)))
                if values is None:
                    raise PlotError(f"{path}: no {method} at {corner}, {current} uA")
                if len(values) != 2:
                    raise PlotError(f"{path}: {len(values)} bounds of {method} at {corner}, {current} uA")
                errors[(method, corner, current)] = max(values, key=abs)
    return errors


def read_window(wave, index):
    """Samples of the second half of read index (t0 = 0), where the pads have settled."""
    start = FIRST_WRITE_S + (index + 0.5) * SLOT_S
    return [position for position, time in enumerate(wave["time"])
            if start <= time <= start + 0.5 * SLOT_S]


def pair_difference(wave):
    return [pad_b - pad_a for pad_a, pad_b in zip(wave["v(pad)"], wave["v(pad_b)"])]


# ---------------------------------------------------------------- table

def error_table(errors, corners):
    lines = ["| Current (uA) | Method | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for current in CURRENTS_UA:
        for method, name in METHODS.items():
            cells = [f"{abs(errors[(method, corner, current)]):.2f}" for corner in corners]
            lines.append(f"| {current} | {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# ---------------------------------------------------------------- drawing

def wave_plot(wave, output, caption):
    plt = pyplot()
    figure, (level_axis, difference_axis) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.2), dpi=100)
    start = FIRST_WRITE_S - 0.4e-6
    end = FIRST_WRITE_S + len(CURRENTS_UA) * SLOT_S
    shown = [position for position, time in enumerate(wave["time"]) if start <= time <= end]
    times = [1e6 * wave["time"][position] for position in shown]
    level_axis.plot(times, [wave["v(pad)"][position] for position in shown], label="pad A")
    level_axis.plot(times, [wave["v(pad_b)"][position] for position in shown], label="pad B")
    level_axis.plot(times, [wave["v(xdut.ret)"][position] for position in shown], color="grey",
                    linestyle=":", label="ret")
    difference = pair_difference(wave)
    difference_axis.plot(times, [difference[position] for position in shown],
                         color="tab:purple", linewidth=0.9, label="pad B less pad A")
    for index, current in enumerate(CURRENTS_UA):
        window = read_window(wave, index)
        top = wave[f"v(t{index})"]
        difference_axis.plot([1e6 * wave["time"][position] for position in window],
                             [top[position] - wave["v(xdut.ret)"][position] for position in window],
                             color="black", linestyle="--", linewidth=0.8,
                             label="V(t_k) less V(ret)" if index == 0 else None)
        level_axis.annotate(f"t{index}, {current} uA", (1e6 * (FIRST_WRITE_S + (index + 0.5) * SLOT_S), 0.3),
                            ha="center", fontsize=7)
    level_axis.set_ylabel("pad (V)")
    level_axis.set_ylim(0, 3.3)
    difference_axis.set_ylim(-0.1, 1.1)
    difference_axis.set_ylabel("difference (V), dashed over\nthe second half of each read")
    difference_axis.set_xlabel("time (us), register B written every 1.2 us from 7 us")
    for axis in (level_axis, difference_axis):
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper right")
    level_axis.set_title(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def error_plot(errors, corners, output, caption):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    styles = {"pair_read_pair": "-", "pair_read_two_reads": "--"}
    for method, name in METHODS.items():
        for corner in corners:
            axis.plot(CURRENTS_UA, [abs(errors[(method, corner, current)]) for current in CURRENTS_UA],
                      color=CORNER_COLOURS.get(corner), linestyle=styles[method], marker="o",
                      markersize=3, label=f"{name}, {corner}")
    axis.set_xscale("log")
    axis.set_ylim(0, 4)
    axis.set_xticks(CURRENTS_UA)
    axis.set_xticklabels([str(current) for current in CURRENTS_UA])
    axis.set_xlabel("receiver current (uA)")
    axis.set_ylabel("|mean| + 3 sigma of the error (mV)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="GOATS receiver current read plots")
    parser.add_argument("--wave", required=True, help="pair.txt of a pair bench run")
    parser.add_argument("--wave-caption", required=True)
    parser.add_argument("--wave-output", required=True)
    parser.add_argument("--errors", required=True, help="values.csv of the read comparison run")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--errors-caption", required=True)
    parser.add_argument("--errors-output", required=True)
    args = parser.parse_args(argv)
    try:
        wave = read_wave(pathlib.Path(args.wave))
        errors = read_errors(pathlib.Path(args.errors), args.corners)
    except PlotError as error:
        print(f"pair_plots: {error}", file=sys.stderr)
        return 1
    print(error_table(errors, args.corners))
    wave_plot(wave, args.wave_output, args.wave_caption)
    error_plot(errors, args.corners, args.errors_output, args.errors_caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
