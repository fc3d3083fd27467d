#!/usr/bin/env python3
# ============================================================================
# linearity.py: full-range DC sweep of the model at each corner
# ============================================================================

import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
READABLE_HEADROOM = 0.25     # readable range into 1 kOhm ends at VDD - 0.25 V
CLIP_LIMIT = 1e-3            # departure from the best-fit line that marks clipping
CLEAR_OF_RAIL = 10e-3        # second INL figure starts this far above 0 V


def best_fit_error(inputs, outputs, low, high):
    """Worst signed departure from the least-squares line over low to high, with the line."""
    points = [(x, y) for x, y in zip(inputs, outputs) if low <= x <= high]
    if len(points) < 3:
        raise MeasureError("fewer than three points in the readable range")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    intercept = mean_y - slope * mean_x
    return measure.worst([y - (slope * x + intercept) for x, y in points]), slope, intercept


def clipping(inputs, outputs, slope, intercept, limit):
    """Inputs beyond which the output leaves the line by more than limit, low and high end.

    An end where the output never leaves the line gives None.
    """
    middle = 0.5 * (inputs[0] + inputs[-1])
    low, high = None, None
    for x, y in zip(inputs, outputs):
        departed = abs(y - (slope * x + intercept)) > limit
        if departed and x < middle:
            low = x
        if departed and x > middle and high is None:
            high = x
    return low, high


def read_sweep(path):
    inputs, outputs = [], []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        try:
            x, y = (float(field) for field in line.split())
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line") from None
        inputs.append(x)
        outputs.append(y)
    if len(inputs) < 100:
        raise MeasureError(f"{path}: {len(inputs)} points")
    return inputs, outputs


def shown(level):
    return "none" if level is None else f"{level:.3f}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("corners", nargs="+", help="CORNER=RUN_FOLDER of the model bench")
    arguments = parser.parse_args()

    binary = os.path.join(arguments.build, "linearity.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "model", "linearity.sv"),
                    os.path.join(ROOT, "model", "goats_model.sv")], check=True)

    # one vvp a corner, side by side
    runs = []
    for entry in arguments.corners:
        corner, folder = entry.split("=", 1)
        parameters = os.path.join(folder, "parameters.txt")
        if not os.path.exists(parameters):
            raise MeasureError(f"{parameters} is missing")
        supply = measure.header_parameter(folder, "vdd")
        sweep = os.path.join(arguments.build, f"linearity_{corner}.txt")
        if os.path.exists(sweep):
            os.remove(sweep)
        process = subprocess.Popen(["vvp", "-n", binary, f"+parameters={parameters}",
                                    f"+vdd={supply}", f"+sweep={sweep}"],
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        runs.append((corner, supply, sweep, process))

    rows = []
    for corner, supply, sweep, process in runs:
        output, _ = process.communicate()
        if process.returncode != 0 or "FATAL" in output:
            raise MeasureError(f"vvp at {corner}: {output.strip()}")
        inputs, outputs = read_sweep(sweep)
        if abs(inputs[-1] - supply) > 1.5e-3:
            raise MeasureError(f"sweep at {corner} ends at {inputs[-1]} V, not at VDD")
        readable = supply - READABLE_HEADROOM
        inl, slope, intercept = best_fit_error(inputs, outputs, 0.0, readable)
        inl_clear, _, _ = best_fit_error(inputs, outputs, CLEAR_OF_RAIL, readable)
        gain, offset, lowest, highest = measure.transfer(inputs, outputs, supply)
        clip_low, clip_high = clipping(inputs, outputs, slope, intercept, CLIP_LIMIT)
        rows.append((corner, supply, readable, 1e6 * inl, 1e6 * inl_clear, 100 * abs(1 - gain),
                     1e3 * offset, clip_low, lowest, clip_high, highest))

    with open(arguments.output, "w") as handle:
        handle.write("# Model DC linearity\n\n")
        handle.write("This file is generated by `make linearity` (model/linearity.py) and is not edited by\n"
                     "hand. Every figure comes from the real-number model, swept from 0 V to VDD in 1 mV\n"
                     "steps into 10 pF parallel 1 kOhm, with the parameters that the model bench wrote at\n"
                     f"each corner in `{arguments.command}`.\n\n")
        handle.write("Integral nonlinearity is the largest departure from the least-squares line over the\n"
                     "readable range, 0 V to VDD - 0.25 V, and again from 10 mV up, clear of the low clip.\n"
                     "Gain error is abs(1 - slope) x 100 between 10% and 90% of VDD, and offset is the pad\n"
                     "less the input at 50%. A clipping point is the input beyond which the pad leaves the\n"
                     "line by more than 1 mV, given with the pad's limit at that end. The following table\n"
                     "gives the results.\n\n")
        handle.write("| Corner | VDD (V) | Readable to (V) | INL (uV) | INL from 10 mV (uV) | Gain error (%) "
                     "| Offset (mV) | Low clip, input (V) | Lowest pad (V) | High clip, input (V) "
                     "| Highest pad (V) |\n")
        handle.write("|---|---|---|---|---|---|---|---|---|---|---|\n")
        for (corner, supply, readable, inl, inl_clear, gain_error, offset,
             clip_low, lowest, clip_high, highest) in rows:
            handle.write(f"| {corner} | {supply:.2f} | {readable:.2f} | {inl:+.1f} | {inl_clear:+.2f} "
                         f"| {gain_error:.5f} | {offset:+.4f} | {shown(clip_low)} | {lowest:.4f} "
                         f"| {shown(clip_high)} | {highest:.4f} |\n")
    for (corner, supply, readable, inl, inl_clear, gain_error, offset,
         clip_low, lowest, clip_high, highest) in rows:
        print(f"{corner}: inl_uv = {inl:+.3f} inl_from_10mv_uv = {inl_clear:+.3f} "
              f"gain_error_pct = {gain_error:.5f} offset_mv = {offset:+.4f} "
              f"clip_low_v = {shown(clip_low)} clip_high_v = {shown(clip_high)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.CalledProcessError, OSError) as failure:
        print(f"linearity: {failure}", file=sys.stderr)
        sys.exit(1)
