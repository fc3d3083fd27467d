#!/usr/bin/env python3
# ============================================================================
# linearity.py: full-range DC sweeps of the model at each corner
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
PAIR_STEP = 1e-6             # receiver current step of the pair sweep (A)
PAIR_CURRENTS = (5e-6, 20e-6, 50e-6, 100e-6)   # the pair bench's reads
PAIR_HOLD_NS = 500.0         # as PAIR_HOLD_NS in linearity.sv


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


def read_rows(path, columns, least):
    """Rows of `columns` numbers a line, at least `least` of them."""
    rows = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        try:
            values = tuple(float(field) for field in line.split())
            if len(values) != columns:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line") from None
        rows.append(values)
    if len(rows) < least:
        raise MeasureError(f"{path}: {len(rows)} points")
    return rows


def read_sweep(path):
    rows = read_rows(path, 2, 100)
    return [row[0] for row in rows], [row[1] for row in rows]


def pair_inputs(currents, tops, returns, supply, step):
    """The pair sweep's inputs from the isense table, every `step` of current from zero
    up to where t0 or ret leaves the readable range.

    Returns rows of (current, t0, ret). A table that starts above zero
    current, or ends before t0 or ret leaves the range, fails.
    """
    if currents[0] != 0.0:
        raise MeasureError(f"isense table starts at {currents[0]:.4g} A, not at zero current")
    readable = supply - READABLE_HEADROOM
    rows = []
    count = 0
    while count * step <= currents[-1]:
        current = count * step
        top = measure.value_at(currents, tops, current)
        ret = measure.value_at(currents, returns, current)
        if top > readable or ret > readable:
            if len(rows) < 10:
                raise MeasureError(f"t0 leaves the readable range at {1e6 * current:.1f} uA")
            return rows
        rows.append((current, top, ret))
        count += 1
    raise MeasureError(f"isense table ends at {1e6 * currents[-1]:.1f} uA with t0 still readable")


def read_pair_sweep(path):
    """Rows of current, t0, ret, pad A and pad B from the model's pair sweep."""
    return read_rows(path, 5, 10)


def pair_error(rows):
    """Error of the pair read, (pad B - pad A) - (t0 - ret), over the sweep.

    Returns the worst signed error, the worst departure of the read from
    its own least-squares line, and the error at each of PAIR_CURRENTS
    inside the sweep (None beyond its end), all in V.
    """
    currents = [row[0] for row in rows]
    differences = [row[1] - row[2] for row in rows]
    reads = [row[4] - row[3] for row in rows]
    errors = [read - difference for read, difference in zip(reads, differences)]
    inl, _, _ = best_fit_error(differences, reads, min(differences), max(differences))
    at_currents = [measure.value_at(currents, errors, current) if current <= currents[-1] else None
                   for current in PAIR_CURRENTS]
    return measure.worst(errors), inl, at_currents


def shown(level):
    return "none" if level is None else f"{level:.3f}"


def start(binary, parameters, supply, sweep, extra):
    if os.path.exists(sweep):
        os.remove(sweep)
    return subprocess.Popen(["vvp", "-n", binary, f"+parameters={parameters}", f"+vdd={supply}",
                             f"+sweep={sweep}"] + extra,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def run_all(jobs, limit):
    """Runs (name, arguments) jobs of vvp, at most limit at a time; stops on the first failure."""
    waiting, running = list(jobs), []
    while waiting or running:
        while waiting and len(running) < limit:
            name, arguments = waiting.pop(0)
            running.append((name, start(*arguments)))
        name, process = running.pop(0)
        output, _ = process.communicate()
        if process.returncode != 0 or "FATAL" in output:
            for _, other in running:
                other.kill()
            raise MeasureError(f"vvp {name}: {output.strip()}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--jobs", type=int, default=2, help="model runs side by side")
    parser.add_argument("corners", nargs="+", help="CORNER=RUN_FOLDER of the model bench")
    arguments = parser.parse_args()

    binary = os.path.join(arguments.build, "linearity.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "model", "linearity.sv"),
                    os.path.join(ROOT, "model", "goats_model.sv")], check=True)

    # path A and the pair at each corner
    corners, jobs = [], []
    for entry in arguments.corners:
        corner, folder = entry.split("=", 1)
        parameters = os.path.join(folder, "parameters.txt")
        if not os.path.exists(parameters):
            raise MeasureError(f"{parameters} is missing")
        supply = measure.header_parameter(folder, "vdd")
        currents, (tops, returns) = measure.read_table(os.path.join(folder, "isense.txt"), 2)
        inputs = pair_inputs(currents, tops, returns, supply, PAIR_STEP)
        inputs_path = os.path.join(arguments.build, f"linearity_pair_inputs_{corner}.txt")
        with open(inputs_path, "w") as handle:
            handle.writelines(f"{current:.9g} {top:.9f} {ret:.9f}\n" for current, top, ret in inputs)
        sweep = os.path.join(arguments.build, f"linearity_{corner}.txt")
        pair_sweep = os.path.join(arguments.build, f"linearity_pair_{corner}.txt")
        corners.append((corner, supply, sweep, pair_sweep))
        jobs.append((f"path A at {corner}", (binary, parameters, supply, sweep, [])))
        jobs.append((f"pair at {corner}", (binary, parameters, supply, pair_sweep,
                                           [f"+inputs={inputs_path}"])))
    run_all(jobs, arguments.jobs)

    rows, pair_rows = [], []
    for corner, supply, sweep, pair_sweep in corners:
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

        swept = read_pair_sweep(pair_sweep)
        worst, pair_inl, at_currents = pair_error(swept)
        pair_rows.append((corner, supply, swept[-1], 1e6 * worst, 1e6 * pair_inl,
                          [None if error is None else 1e6 * error for error in at_currents]))

    with open(arguments.output, "w") as handle:
        handle.write("# Model DC linearity\n\n")
        handle.write("This file is generated by `make linearity` (model/linearity.py) and is not edited by\n"
                     "hand. Every figure comes from the real-number model into 10 pF parallel 1 kOhm, with\n"
                     "the parameters that the model bench wrote at each corner in\n"
                     f"`{arguments.command}`.\n\n")
        handle.write("## 1 Path A\n\n")
        handle.write("Path A is swept from 0 V to VDD in 1 mV steps on one channel. Integral nonlinearity is\n"
                     "the largest departure from the least-squares line over the readable range, 0 V to\n"
                     "VDD - 0.25 V, and again from 10 mV up, clear of the low clip. Gain error is\n"
                     "abs(1 - slope) x 100 between 10% and 90% of VDD, and offset is the pad less the input at\n"
                     "50%. A clipping point is the input beyond which the pad leaves the line by more than\n"
                     "1 mV, given with the pad's limit at that end. The following table gives the results.\n\n")
        handle.write("| Corner | VDD (V) | Readable to (V) | INL (uV) | INL from 10 mV (uV) | Gain error (%) "
                     "| Offset (mV) | Low clip, input (V) | Lowest pad (V) | High clip, input (V) "
                     "| Highest pad (V) |\n")
        handle.write("|---|---|---|---|---|---|---|---|---|---|---|\n")
        for (corner, supply, readable, inl, inl_clear, gain_error, offset,
             clip_low, lowest, clip_high, highest) in rows:
            handle.write(f"| {corner} | {supply:.2f} | {readable:.2f} | {inl:+.1f} | {inl_clear:+.2f} "
                         f"| {gain_error:.5f} | {offset:+.4f} | {shown(clip_low)} | {lowest:.4f} "
                         f"| {shown(clip_high)} | {highest:.4f} |\n")
        handle.write("\n## 2 Pair\n\n")
        handle.write("The pair reads t0 on pad B and ret on pad A through TG 8. One receiver current into t0\n"
                     f"is stepped by {1e6 * PAIR_STEP:.0f} uA from zero up to where t0, the higher end, "
                     "reaches the end of\n"
                     "the readable range at VDD - 0.25 V, and t0 and ret follow the transistor sweep of\n"
                     "goats_isense that the model bench made at the corner, so both ends move. Each step\n"
                     f"is held {PAIR_HOLD_NS:.0f} ns before the pads are read. The error is (pad B - pad A) "
                     "less (t0 - ret),\n"
                     "worst signed over the sweep and at the pair bench's four currents, and the INL is the\n"
                     "worst departure of pad B - pad A from its own least-squares line against t0 - ret.\n"
                     "The following table gives the results.\n\n")
        handle.write("| Corner | VDD (V) | Last current (uA) | t0 there (V) | ret there (V) | Worst error (uV) "
                     "| INL (uV) | Error at 5 uA (uV) | at 20 uA | at 50 uA | at 100 uA |\n")
        handle.write("|---|---|---|---|---|---|---|---|---|---|---|\n")
        for corner, supply, last, worst, pair_inl, at_currents in pair_rows:
            errors = " | ".join("beyond" if error is None else f"{error:+.2f}" for error in at_currents)
            handle.write(f"| {corner} | {supply:.2f} | {1e6 * last[0]:.0f} | {last[1]:.3f} | {last[2]:.3f} "
                         f"| {worst:+.2f} | {pair_inl:+.2f} | {errors} |\n")
    for (corner, supply, readable, inl, inl_clear, gain_error, offset,
         clip_low, lowest, clip_high, highest) in rows:
        print(f"{corner}: inl_uv = {inl:+.3f} inl_from_10mv_uv = {inl_clear:+.3f} "
              f"gain_error_pct = {gain_error:.5f} offset_mv = {offset:+.4f} "
              f"clip_low_v = {shown(clip_low)} clip_high_v = {shown(clip_high)}")
    for corner, supply, last, worst, pair_inl, at_currents in pair_rows:
        print(f"{corner}: pair_last_ua = {1e6 * last[0]:.0f} pair_error_uv = {worst:+.3f} "
              f"pair_inl_uv = {pair_inl:+.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.CalledProcessError, OSError) as failure:
        print(f"linearity: {failure}", file=sys.stderr)
        sys.exit(1)
