#!/usr/bin/env python3
# ============================================================================
# plots.py: GOATS datasheet plots from the decks' and model's curves
# ============================================================================
# The decks and the model bench measure. This script only draws what they
# wrote, and stops on a missing or garbled file before any picture is written.

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench      # noqa: E402
import linearity  # noqa: E402
import measure    # noqa: E402
from measure import MeasureError  # noqa: E402

LOOP_COLUMNS = ["frequency", "gain_db", "phase_deg", "level", "margin_deg", "crossing_hz"]
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}

# The bench prints its settling times to six digits.
PRINTED_TOLERANCE_NS = 0.01


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- reading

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


def read_supplies(folder):
    """VDD and VDDL of a model bench run, from signoff's header."""
    try:
        return [measure.header_parameter(str(folder), name) for name in ("vdd", "vddl")]
    except MeasureError as error:
        raise PlotError(str(error))


def read_linearity(corner, sweep, folder):
    """The sweep's departure from the least-squares line of the readable range."""
    supply, _ = read_supplies(folder)
    try:
        inputs, outputs = linearity.read_sweep(str(sweep))
        if abs(inputs[-1] - supply) > 1.5e-3:
            raise PlotError(f"{sweep}: sweep ends at {inputs[-1]} V, not at VDD = {supply} V")
        inl, slope, intercept = linearity.best_fit_error(
            inputs, outputs, 0.0, supply - linearity.READABLE_HEADROOM)
    except MeasureError as error:
        raise PlotError(str(error))
    errors = [y - (slope * x + intercept) for x, y in zip(inputs, outputs)]
    return {"corner": corner, "supply": supply, "inputs": inputs, "errors": errors, "inl": inl}


def step_from_edge(times, pads, edge, initial_time, final_time, search):
    """A step's trace from its edge, its final value, 0.1% band and settling time."""
    initial = measure.value_at(times, pads, initial_time)
    final = measure.value_at(times, pads, final_time)
    return {
        "times_ns": [1e9 * (when - edge) for when in times],
        "pads": pads,
        "final": final,
        "band": 1e-3 * abs(final - initial),
        "settle_ns": 1e9 * measure.settling(times, pads, edge, initial_time, final_time, search),
    }


def read_tap(corner, folder):
    """The tap step of one model bench run, on the transistors and on the model.

    Both are timed as the bench times them, and each settling time must agree
    with the one the bench printed, so a trace left over from another step
    cannot pass for the tap step.
    """
    _, logic_supply = read_supplies(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log}: missing")
    try:
        times, vectors = measure.read_table(str(folder / "tap.txt"), 9)
        clock, pads = vectors[0], vectors[6]
        edge = measure.crossing(times, clock, 0.5 * logic_supply, bench.WRITE_TIME - 50e-9, True)
        transistors = step_from_edge(times, pads, edge, bench.WRITE_TIME - 10e-9,
                                     bench.WRITE_TIME + bench.READ_TIME - 10e-9,
                                     bench.WRITE_TIME - 50e-9)

        times, _, pads, edge = measure.read_trace(str(folder / "model_trace.txt"))
        model = step_from_edge(times, pads, edge, edge - 10e-9,
                               edge + bench.READ_TIME - 10e-9, edge - 40e-9)

        log_text = log.read_text()
        printed = {"transistors": bench.printed(log_text, "transistor_settle_ns"),
                   "model": bench.printed(log_text, "model_settle_ns")}
    except (MeasureError, bench.BenchError) as error:
        raise PlotError(f"{folder}: {error}")
    for name, step in (("transistors", transistors), ("model", model)):
        if abs(step["settle_ns"] - printed[name]) > PRINTED_TOLERANCE_NS:
            raise PlotError(f"{folder}: {name} settle at {step['settle_ns']:.3f} ns here, "
                            f"but the bench printed {printed[name]:.3f} ns")
    return {"corner": corner, "transistors": transistors, "model": model}


# ---------------------------------------------------------------- drawing

def pyplot():
    # matplotlib is imported here, so the reader's tests run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def loop_plot(curves, output, caption):
    plt = pyplot()
    curves = sorted(curves, key=lambda curve: curve["level"][0])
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


def linearity_plot(sweeps, output, caption):
    plt = pyplot()
    figure, (full_axis, rail_axis) = plt.subplots(1, 2, sharey=True, figsize=(8, 4.4), dpi=100,
                                                  gridspec_kw={"width_ratios": [3, 1]})
    for sweep in sweeps:
        colour = CORNER_COLOURS.get(sweep["corner"])
        label = (f"{sweep['corner']}, VDD {sweep['supply']:.2f} V, "
                 f"INL to VDD - 0.25 V {1e6 * sweep['inl']:+.1f} uV")
        errors = [1e6 * error for error in sweep["errors"]]
        full_axis.plot(sweep["inputs"], errors, color=colour, linewidth=0.9, label=label)
        full_axis.axvline(sweep["supply"] - linearity.READABLE_HEADROOM, color=colour,
                          linestyle=":", linewidth=0.8)
        rail_axis.plot([1e3 * value for value in sweep["inputs"]], errors, color=colour,
                       linewidth=0.9, marker=".", markersize=3)
    full_axis.set_yscale("symlog", linthresh=1.0)
    full_axis.set_xlim(0, max(sweep["supply"] for sweep in sweeps))
    rail_axis.set_xlim(0, 20)
    full_axis.set_xlabel("input (V), dotted: end of the readable range into 1 kOhm")
    rail_axis.set_xlabel("input near 0 V (mV)")
    full_axis.set_ylabel("pad less best-fit line (uV)")
    for axis in (full_axis, rail_axis):
        axis.grid(True, which="major", linewidth=0.3)
    full_axis.legend(fontsize=8, loc="lower left")
    figure.suptitle(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def tap_plot(steps, output, caption):
    plt = pyplot()
    figure, axes = plt.subplots(2, len(steps), sharex=True, squeeze=False,
                                figsize=(3.4 * len(steps) + 0.4, 5.6), dpi=88)
    styles = {"transistors": ("black", "-"), "model": ("tab:orange", "--")}
    for column, step in enumerate(steps):
        level_axis, error_axis = axes[0][column], axes[1][column]
        band = step["transistors"]["band"]
        error_axis.axhspan(-1e3 * band, 1e3 * band, color="0.88")
        for name in ("transistors", "model"):
            trace = step[name]
            colour, line = styles[name]
            level_axis.plot(trace["times_ns"], trace["pads"], color=colour, linestyle=line,
                            linewidth=0.9, label=name)
            error_axis.plot(trace["times_ns"], [1e3 * (pad - trace["final"]) for pad in trace["pads"]],
                            color=colour, linestyle=line, linewidth=0.9,
                            label=f"{name}, {trace['settle_ns']:.1f} ns")
            for axis in (level_axis, error_axis):
                axis.axvline(trace["settle_ns"], color=colour, linestyle=":", linewidth=0.9)
        level_axis.set_title(f"{step['corner']}", fontsize=9)
        error_axis.set_xlim(-100, 1100)
        error_axis.set_ylim(-8 * 1e3 * band, 8 * 1e3 * band)
        error_axis.set_xlabel("time from the select clock edge (ns)")
        level_axis.grid(True, linewidth=0.3)
        error_axis.grid(True, linewidth=0.3)
        error_axis.legend(fontsize=7, title="0.1% settling", title_fontsize=7, loc="upper right")
    axes[0][0].set_ylabel("pad (V)")
    axes[1][0].set_ylabel("pad less final value (mV),\nshaded: 0.1% band")
    axes[0][0].legend(fontsize=7, loc="lower right")
    figure.suptitle(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="GOATS datasheet plots")
    parser.add_argument("--loop", nargs="+", required=True, help="loop_curve.txt of each input level")
    parser.add_argument("--loop-caption", required=True)
    parser.add_argument("--loop-output", required=True)
    parser.add_argument("--model", required=True,
                        help="folder of the model runs and the linearity sweeps (make linearity)")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--model-command", required=True, help="the command that made the model runs")
    parser.add_argument("--linearity-caption", required=True)
    parser.add_argument("--linearity-output", required=True)
    parser.add_argument("--tap-caption", required=True)
    parser.add_argument("--tap-output", required=True)
    args = parser.parse_args(argv)
    model = pathlib.Path(args.model)
    try:
        curves = [read_curve(pathlib.Path(path), LOOP_COLUMNS) for path in args.loop]
        sweeps, steps = [], []
        for corner in args.corners:
            folder = model / "spec" / "model" / corner
            sweeps.append(read_linearity(corner, model / f"linearity_{corner}.txt", folder))
            steps.append(read_tap(corner, folder))
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    loop_plot(curves, args.loop_output, args.loop_caption)
    linearity_plot(sweeps, args.linearity_output, f"{args.linearity_caption}\n{args.model_command}")
    tap_plot(steps, args.tap_output, f"{args.tap_caption}\n{args.model_command}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
