#!/usr/bin/env python3
# ============================================================================
# bench.py: model parameters from the transistors, and agreement
# ============================================================================

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")

# Bench constants, as the decks are written
SOURCE_OHM = 1000.0
LOAD_OHM   = 1000.0
LOAD_PF    = 10.34           # 10 pF, 0.3 pF of pad metal, 40 fF of route

# Tap step timing in tap.spice
WRITE_TIME = 400e-9
READ_TIME  = 1.2e-6

# Large step timing in step.spice
RISE_TIME  = 100e-9
FALL_TIME  = 1.6e-6
STEP_END   = 3.1e-6

# Pair entry in pair.spice: the write as in tap.spice, TG 8 released one read later
RELEASE_TIME = WRITE_TIME + READ_TIME

# Parameter names of path A and path B
PATHS = ("", "b_")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- decks

def write_deck(name, header, netlist, folder):
    """Copies a deck into the run folder on signoff's header and cells."""
    with open(os.path.join(DECKS, name + ".spice")) as handle:
        lines = handle.read().splitlines()
    result = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)\s*$", line)
        if match:
            path = os.path.expandvars(match.group(1))
            if "$" in path:
                raise BenchError(f"{name}.spice: unset variable in {line}")
            if not os.path.isabs(path):
                path = os.path.join(ROOT, path)
            line = f".include {path}"
        result.append(line)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(result) + "\n")
    return path


def run_ngspice(name, header, netlist, folder, outputs):
    """Runs one deck and checks that it finished and wrote its tables."""
    deck = write_deck(name, header, netlist, folder)
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log_text = handle.read()
    problems = [line for line in log_text.splitlines()
                if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
                or "timestep too small" in line or "simulation(s) aborted" in line]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {result.returncode}"
        raise BenchError(f"ngspice {name}: {detail} (see {log_path})")
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            raise BenchError(f"ngspice {name}: {output} not written (see {log_path})")
    return log_text


def printed(log_text, name):
    """A figure that a deck echoes as name = number."""
    found = re.findall(rf"^{name} = (\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None


# ---------------------------------------------------------------- block measures

def dc_part(folder, supply):
    scale, (inputs, *pads) = measure.read_table(os.path.join(folder, "dc.txt"), 1 + len(PATHS))
    if abs(inputs[-1] - supply) > 1e-6 * supply:
        raise BenchError(f"DC sweep ends at {inputs[-1]:.6g} V, short of VDD")
    result = {}
    for path, outputs in zip(PATHS, pads):
        gain, offset, lowest, highest = measure.transfer(inputs, outputs, supply)
        result[path + "offset_mv"] = 1e3 * offset
        result[path + "gain"] = gain
        result[path + "swing_low_v"] = lowest
        result[path + "headroom_high_v"] = supply - highest
    return result


def loop_part(folder):
    result = {}
    for level in (10, 50, 90):
        frequencies, vectors = measure.read_table(os.path.join(folder, f"loop_{level}.txt"),
                                                  2 * len(PATHS))
        for index, path in enumerate(PATHS):
            gain_db, phase_deg = vectors[2 * index:2 * index + 2]
            frequency, margin = measure.unity_gain(frequencies, gain_db, phase_deg)
            result[f"{path}ugf_{level}_mhz"] = frequency / 1e6
            result[f"{path}pm_{level}_deg"] = margin
    return result


def by_level(level, at_10, at_50, at_90):
    """A figure taken at 10%, 50% and 90% of VDD at a level between, as the model joins them."""
    fraction = min(max(level, 0.1), 0.9)
    if fraction < 0.5:
        return at_10 + (at_50 - at_10) * (fraction - 0.1) / 0.4
    return at_50 + (at_90 - at_50) * (fraction - 0.5) / 0.4


def bus_part(folder, log_text, supply):
    result = {}
    for name in ("r_tg_10_ohm", "r_tg_50_ohm", "r_tg_90_ohm",
                 "r_tap10_ohm", "r_tap50_ohm", "r_tap90_ohm", "r_top_ohm", "r_return_ohm"):
        result[name] = printed(log_text, name)
    # Bus A's pole is taken at the 90% level, where the tap step ends.
    frequencies, (gain_db,) = measure.read_table(os.path.join(folder, "bus_90.txt"), 1)
    corner = measure.corner_frequency(frequencies, gain_db)
    result["c_bus_pf"] = 1e12 / (2 * math.pi * corner * (SOURCE_OHM + result["r_tg_90_ohm"]))
    # Bus B's pole is taken from t0 itself at the pair's level, through the TG alone.
    frequencies, (gain_db,) = measure.read_table(os.path.join(folder, "bus_b.txt"), 1)
    corner = measure.corner_frequency(frequencies, gain_db)
    channel_ohm = by_level(printed(log_text, "t0_v") / supply, result["r_tg_10_ohm"],
                           result["r_tg_50_ohm"], result["r_tg_90_ohm"])
    result["b_c_bus_pf"] = 1e12 / (2 * math.pi * corner * channel_ohm)
    result["r_sense_ohm"] = SOURCE_OHM
    return result


def step_part(folder, supply):
    """Slew, split levels and slow tails of each path's large step, and the settling of its
    rise, keyed by the tail amplitude that is fitted to it."""
    times, (_, *signals) = measure.read_table(os.path.join(folder, "step.txt"), 1 + 2 * len(PATHS))
    result, settles = {}, {}
    for index, path in enumerate(PATHS):
        pads = signals[2 * index + 1]

        # rising: both pairs low down, the NMOS pair alone near the top
        rise_both = measure.slew_rate(times, pads, RISE_TIME, 0.2 * supply, 0.45 * supply)
        rise_single = measure.slew_rate(times, pads, RISE_TIME, 0.72 * supply, 0.79 * supply)
        split_rise = measure.split_level(times, pads, RISE_TIME, 0.45 * supply, 0.75 * supply,
                                         rise_both, rise_single, 5e-9)

        # falling: both pairs high up, the PMOS pair alone near the bottom
        fall_both = measure.slew_rate(times, pads, FALL_TIME, 0.8 * supply, 0.55 * supply)
        fall_single = measure.slew_rate(times, pads, FALL_TIME, 0.26 * supply, 0.18 * supply)
        split_fall = measure.split_level(times, pads, FALL_TIME, 0.25 * supply, 0.55 * supply,
                                         fall_both, fall_single, 5e-9)

        result[path + "sr_rise_vus"] = rise_both / 1e6
        result[path + "sr_rise_single_vus"] = rise_single / 1e6
        result[path + "split_rise_v"] = split_rise
        result[path + "sr_fall_vus"] = -fall_both / 1e6
        result[path + "sr_fall_single_vus"] = -fall_single / 1e6
        result[path + "split_fall_v"] = split_fall

        # slow tail of the rising step, and its settling
        # At slow the rise rings through the band and its tail stays under 2%
        # of it, too small to fit, so the fall's time constant stands in.
        final_time = FALL_TIME - 10e-9
        step = measure.value_at(times, pads, final_time) - measure.value_at(times, pads, RISE_TIME)
        try:
            _, tau = measure.tail_fit(times, pads, RISE_TIME, final_time, 1e-3 * abs(step))
        except measure.ShortTail:
            tau = None
        settles[path + "tail_fraction"] = measure.settling(times, pads, RISE_TIME, RISE_TIME,
                                                           final_time, RISE_TIME)

        # slow tail of the falling step, as measured
        # The model's tail after a step S is -a S exp(-t / tail_ns), so the
        # fitted amplitude A gives a = -A / S.
        final_time = STEP_END - 10e-9
        step = measure.value_at(times, pads, final_time) - measure.value_at(times, pads, FALL_TIME)
        amplitude, fall_tau = measure.tail_fit(times, pads, FALL_TIME, final_time, 1e-3 * abs(step))
        result[path + "tail_fall_fraction"] = -amplitude / step
        result[path + "tail_ns"] = (fall_tau if tau is None else tau) * 1e9
    return result, settles


def delay(times, select, switch, logic_supply, supply, start, rising):
    """Select-path delay from a select's midpoint to its switch's gate at VDD/2."""
    begin = measure.crossing(times, select, 0.5 * logic_supply, start, rising)
    return begin, measure.crossing(times, switch, 0.5 * supply, begin, rising) - begin


def tap_part(folder, supply, logic_supply):
    times, vectors = measure.read_table(os.path.join(folder, "tap.txt"), 9)
    clock, select5, select7, on5, on7, _, pads, tap10, tap90 = vectors
    edge = measure.crossing(times, clock, 0.5 * logic_supply, WRITE_TIME - 50e-9, True)
    _, t_off = delay(times, select5, on5, logic_supply, supply, edge, False)
    _, t_on = delay(times, select7, on7, logic_supply, supply, edge, True)
    settle = measure.settling(times, pads, edge, WRITE_TIME - 10e-9,
                              WRITE_TIME + READ_TIME - 10e-9, WRITE_TIME - 50e-9)
    # A reference that the operating point left off shows here, as the pad
    # then misses the tap it was reading.
    initial_error = (measure.value_at(times, pads, WRITE_TIME - 10e-9)
                     - measure.value_at(times, tap10, WRITE_TIME - 10e-9))
    if abs(initial_error) > 0.012:
        raise BenchError(f"pad is {1e3 * initial_error:.1f} mV from the 10% tap before the step")
    return {
        "t_on_ns": 1e9 * t_on,
        "t_off_ns": 1e9 * t_off,
    }, {
        "settle_ns": 1e9 * settle,
        "tap10_v": measure.value_at(times, tap10, WRITE_TIME - 10e-9),
        "tap90_v": measure.value_at(times, tap90, WRITE_TIME + READ_TIME - 10e-9),
    }


def pair_part(folder, supply, logic_supply):
    """Pair entry on the transistors: path B's and TG 8's delays, settling and the model's inputs."""
    times, vectors = measure.read_table(os.path.join(folder, "pair.txt"), 15)
    (clock, select_b7, select_b0, select_ret, on_b7, on_b0, on_ret,
     pads, pads_b, top0, top1, top2, top3, ret, tap90) = vectors
    edge = measure.crossing(times, clock, 0.5 * logic_supply, WRITE_TIME - 50e-9, True)
    fall, t_off_b = delay(times, select_b7, on_b7, logic_supply, supply, edge, False)
    rise, t_on_b = delay(times, select_b0, on_b0, logic_supply, supply, edge, True)
    _, t_on_ret = delay(times, select_ret, on_ret, logic_supply, supply, edge, True)
    _, t_off_ret = delay(times, select_ret, on_ret, logic_supply, supply, RELEASE_TIME - 50e-9, False)

    before, final_time = WRITE_TIME - 10e-9, RELEASE_TIME - 10e-9
    inputs = {name: measure.value_at(times, vector, final_time)
              for name, vector in (("t0", top0), ("t1", top1), ("t2", top2), ("t3", top3), ("ret", ret))}
    inputs["tap90"] = measure.value_at(times, tap90, before)

    # A channel left open or crossed shows here, as a pad then misses its node.
    reads = (("pad A on sense0", pads, 0.9 * supply, before),
             ("pad B on the 90% tap", pads_b, inputs["tap90"], before),
             ("pad A on ret", pads, inputs["ret"], final_time),
             ("pad B on t0", pads_b, inputs["t0"], final_time))
    for name, vector, node, when in reads:
        error = measure.value_at(times, vector, when) - node
        if abs(error) > 0.012:
            raise BenchError(f"{name} is {1e3 * error:.1f} mV from its node")

    settle = measure.pair_settling(times, pads, pads_b, edge, final_time, WRITE_TIME - 40e-9)
    return {
        "b_t_on_ns": 1e9 * t_on_b,
        "b_t_off_ns": 1e9 * t_off_b,
        "t_on_ret_ns": 1e9 * t_on_ret,
        "t_off_ret_ns": 1e9 * t_off_ret,
    }, {
        "settle_ns": 1e9 * settle,
        "fall_ns": 1e9 * (fall - edge),
        "rise_ns": 1e9 * (rise - edge),
        **inputs,
    }


# ---------------------------------------------------------------- model

PATH_PARAMETERS = [
    "t_on_ns", "t_off_ns", "c_bus_pf",
    "offset_mv", "gain", "swing_low_v", "headroom_high_v",
    "ugf_10_mhz", "ugf_50_mhz", "ugf_90_mhz", "pm_10_deg", "pm_50_deg", "pm_90_deg",
    "sr_rise_vus", "sr_rise_single_vus", "split_rise_v",
    "sr_fall_vus", "sr_fall_single_vus", "split_fall_v",
    "tail_fraction", "tail_fall_fraction", "tail_ns",
    "r_load_ohm", "c_load_pf",
]

SHARED_PARAMETERS = [
    "r_sense_ohm", "r_tap10_ohm", "r_tap50_ohm", "r_tap90_ohm",
    "r_tg_10_ohm", "r_tg_50_ohm", "r_tg_90_ohm", "r_top_ohm", "r_return_ohm",
    "t_on_ret_ns", "t_off_ret_ns",
]

PARAMETER_ORDER = SHARED_PARAMETERS + [path + name for path in PATHS for name in PATH_PARAMETERS]


def write_parameters(path, parameters, corner):
    with open(path, "w") as handle:
        handle.write(f"# goats_model parameters at corner {corner}, written by model/bench.py\n")
        for name in PARAMETER_ORDER:
            handle.write(f"{name} = {parameters[name]:.9g}\n")


def compile_model(folder, bench):
    binary = os.path.join(folder, bench + ".vvp")
    sources = [os.path.join(ROOT, "model", bench + ".sv"), os.path.join(ROOT, "model", "goats_model.sv")]
    if bench == "tap_step":
        sources.append(os.path.join(ROOT, "rtl", "goats_ctrl.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog {bench}: {result.stderr.strip()}")
    return binary


def run_model(folder, binary, parameter_path, arguments, signals, trace_name="model_trace.txt"):
    """Runs a model testbench and returns its trace: times (s), `signals` vectors and its edge (s)."""
    trace = os.path.join(folder, trace_name)
    if os.path.exists(trace):
        os.remove(trace)
    result = subprocess.run(["vvp", "-n", binary, f"+parameters={parameter_path}", f"+trace={trace}"]
                            + [f"+{name}={value}" for name, value in arguments.items()],
                            cwd=folder, capture_output=True, text=True)
    output = (result.stdout + result.stderr).strip()
    with open(os.path.join(folder, "model.log"), "a") as log:
        log.write(output + "\n")
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise BenchError(f"vvp: {output}")
    return measure.read_trace_columns(trace, signals)


def fit_tail(folder, parameters, corner, supply, targets):
    """Slow-tail amplitude after a rise at which the model's large step settles with the transistors'.

    targets gives the transistors' settling time of each path's rise, keyed
    by its tail parameter. The model's settling time grows with the
    amplitude, so each is bisected between 0 and 5% of the step, both paths in
    the same runs since they do not interact. With no tail a path may already
    settle later than the transistors, and its amplitude is then 0. Path B
    takes the step on t0, whose source is the step deck's 1 kOhm in these runs.
    """
    binary = compile_model(folder, "large_step")
    path = os.path.join(folder, "parameters_fit.txt")

    def settle(fractions):
        write_parameters(path, dict(parameters, r_top_ohm=SOURCE_OHM, **fractions), corner)
        times, (_, pads, _, pads_b), edge = run_model(folder, binary, path, {"vdd": supply}, 4,
                                                      "fit_trace.txt")
        return {name + "tail_fraction": measure.settling(times, vector, edge, edge - 10e-9,
                                                         edge + READ_TIME - 10e-9, edge - 40e-9)
                for name, vector in zip(PATHS, (pads, pads_b))}

    low = {name: 0.0 for name in targets}
    high = {name: 0.05 for name in targets}
    at_low, at_high = settle(low), settle(high)
    for name in targets:
        if at_low[name] >= targets[name]:
            high[name] = 0.0
        elif at_high[name] < targets[name]:
            raise BenchError(f"model large step settles under {1e9 * targets[name]:.1f} ns "
                             f"with the largest {name}")
    while max(high[name] - low[name] for name in targets) > 1e-5:
        middle = {name: 0.5 * (low[name] + high[name]) for name in targets}
        at_middle = settle(middle)
        for name in targets:
            if at_middle[name] < targets[name]:
                low[name] = middle[name]
            else:
                high[name] = middle[name]
    return {name: 0.5 * (low[name] + high[name]) for name in targets}


def error_pct(model, transistors):
    """Signed error of the model against the transistors, in percent of the transistors."""
    if transistors <= 0.0:
        raise BenchError(f"transistor settling time {transistors:.6g} ns is not positive")
    return 100.0 * (model - transistors) / transistors


# ---------------------------------------------------------------- main

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    supply = float(environment("SIGNOFF_VDD"))
    logic_supply = float(environment("SIGNOFF_VDDL"))

    parameters = {}
    for path in PATHS:
        parameters[path + "r_load_ohm"] = LOAD_OHM
        parameters[path + "c_load_pf"] = LOAD_PF

    run_ngspice("dc", header, netlist, folder, ["dc.txt"])
    parameters.update(dc_part(folder, supply))

    run_ngspice("loop", header, netlist, folder, ["loop_10.txt", "loop_50.txt", "loop_90.txt"])
    parameters.update(loop_part(folder))

    bus_log = run_ngspice("bus", header, netlist, folder, ["bus_90.txt", "bus_b.txt"])
    parameters.update(bus_part(folder, bus_log, supply))

    # t0 and ret over the full range of one current, for the pair linearity
    run_ngspice("isense", header, netlist, folder, ["isense.txt"])

    run_ngspice("step", header, netlist, folder, ["step.txt"])
    slew, step_settles = step_part(folder, supply)
    parameters.update(slew)

    run_ngspice("tap", header, netlist, folder, ["tap.txt"])
    delays, transistors = tap_part(folder, supply, logic_supply)
    parameters.update(delays)

    run_ngspice("pair", header, netlist, folder, ["pair.txt"])
    delays, pair_transistors = pair_part(folder, supply, logic_supply)
    parameters.update(delays)

    parameters.update(fit_tail(folder, parameters, corner, supply, step_settles))

    parameter_path = os.path.join(folder, "parameters.txt")
    write_parameters(parameter_path, parameters, corner)
    times, (_, pads), edge = run_model(folder, compile_model(folder, "tap_step"), parameter_path,
                                       {"vdd": supply, "tap10": transistors["tap10_v"],
                                        "tap90": transistors["tap90_v"]}, 2)
    model_settle = 1e9 * measure.settling(times, pads, edge, edge - 10e-9, edge + READ_TIME - 10e-9,
                                          edge - 40e-9)
    times, (_, pads, _, pads_b), edge = run_model(
        folder, compile_model(folder, "pair_step"), parameter_path,
        dict(vdd=supply, **{name: pair_transistors[name] for name in
                            ("tap90", "t0", "t1", "t2", "t3", "ret", "fall_ns", "rise_ns")}), 4,
        "pair_trace.txt")
    pair_settle = 1e9 * measure.pair_settling(times, pads, pads_b, edge, edge + READ_TIME - 10e-9,
                                              edge - 40e-9)

    print(f"settle_error_pct = {error_pct(model_settle, transistors['settle_ns']):.4g}")
    print(f"transistor_settle_ns = {transistors['settle_ns']:.6g}")
    print(f"model_settle_ns = {model_settle:.6g}")
    print(f"pair_settle_error_pct = {error_pct(pair_settle, pair_transistors['settle_ns']):.4g}")
    print(f"pair_settle_transistor_ns = {pair_transistors['settle_ns']:.6g}")
    print(f"pair_settle_model_ns = {pair_settle:.6g}")
    for path in PATHS:
        print(f"{path}step_settle_ns = {1e9 * step_settles[path + 'tail_fraction']:.6g}")
    for name in PARAMETER_ORDER:
        print(f"{name} = {parameters[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)
