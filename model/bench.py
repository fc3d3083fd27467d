#!/usr/bin/env python3
# ============================================================================
# bench.py: model parameters from the transistors, and agreement
# ============================================================================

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
LOAD_OHM = 1000.0
LOAD_PF = 10.34              # 10 pF, 0.3 pF of pad metal, 40 fF of route

# Tap step timing in tap.spice
WRITE_TIME = 400e-9
READ_TIME = 1.2e-6

# Large step timing in step.spice
RISE_TIME = 100e-9
FALL_TIME = 1.6e-6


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
    scale, (inputs, pads) = measure.read_table(os.path.join(folder, "dc.txt"), 2)
    gain, offset, lowest, highest = measure.transfer(inputs, pads, supply)
    if abs(inputs[-1] - supply) > 1e-6 * supply:
        raise BenchError(f"DC sweep ends at {inputs[-1]:.6g} V, short of VDD")
    return {
        "offset_mv": 1e3 * offset,
        "gain": gain,
        "swing_low_v": lowest,
        "headroom_high_v": supply - highest,
    }


def loop_part(folder):
    result = {}
    for level in (10, 50, 90):
        frequencies, (gain_db, phase_deg) = measure.read_table(
            os.path.join(folder, f"loop_{level}.txt"), 2)
        frequency, margin = measure.unity_gain(frequencies, gain_db, phase_deg)
        result[f"ugf_{level}_mhz"] = frequency / 1e6
        result[f"pm_{level}_deg"] = margin
    return result


def bus_part(folder, log_text):
    result = {}
    for name in ("r_tg_10_ohm", "r_tg_50_ohm", "r_tg_90_ohm",
                 "r_tap10_ohm", "r_tap50_ohm", "r_tap90_ohm"):
        result[name] = printed(log_text, name)
    # The bus pole is taken at the 90% level, where the tap step ends.
    frequencies, (gain_db,) = measure.read_table(os.path.join(folder, "bus_90.txt"), 1)
    corner = measure.corner_frequency(frequencies, gain_db)
    result["c_bus_pf"] = 1e12 / (2 * 3.141592653589793 * corner * (SOURCE_OHM + result["r_tg_90_ohm"]))
    result["r_sense_ohm"] = SOURCE_OHM
    return result


def step_part(folder, supply):
    times, (_, _, pads) = measure.read_table(os.path.join(folder, "step.txt"), 3)
    result = {}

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

    result["sr_rise_vus"] = rise_both / 1e6
    result["sr_rise_single_vus"] = rise_single / 1e6
    result["split_rise_v"] = split_rise
    result["sr_fall_vus"] = -fall_both / 1e6
    result["sr_fall_single_vus"] = -fall_single / 1e6
    result["split_fall_v"] = split_fall

    # slow tail of the rising step, and its settling
    final_time = FALL_TIME - 10e-9
    step = measure.value_at(times, pads, final_time) - measure.value_at(times, pads, RISE_TIME)
    _, tau = measure.tail_fit(times, pads, RISE_TIME, final_time, 1e-3 * abs(step))
    result["tail_ns"] = tau * 1e9
    settle = measure.settling(times, pads, RISE_TIME, RISE_TIME, final_time, RISE_TIME)
    return result, settle


def tap_part(folder, supply, logic_supply):
    times, vectors = measure.read_table(os.path.join(folder, "tap.txt"), 9)
    clock, select5, select7, on5, on7, _, pads, tap10, tap90 = vectors
    edge = measure.crossing(times, clock, 0.5 * logic_supply, WRITE_TIME - 50e-9, True)
    off_start = measure.crossing(times, select5, 0.5 * logic_supply, edge, False)
    off_end = measure.crossing(times, on5, 0.5 * supply, off_start, False)
    on_start = measure.crossing(times, select7, 0.5 * logic_supply, edge, True)
    on_end = measure.crossing(times, on7, 0.5 * supply, on_start, True)
    settle = measure.settling(times, pads, edge, WRITE_TIME - 10e-9,
                              WRITE_TIME + READ_TIME - 10e-9, WRITE_TIME - 50e-9)
    initial_error = measure.value_at(times, pads, WRITE_TIME - 10e-9) - measure.value_at(times, tap10, WRITE_TIME - 10e-9)
    if abs(initial_error) > 0.012:
        raise BenchError(f"pad is {1e3 * initial_error:.1f} mV from the 10% tap before the step")
    return {
        "t_on_ns": 1e9 * (on_end - on_start),
        "t_off_ns": 1e9 * (off_end - off_start),
    }, {
        "settle_ns": 1e9 * settle,
        "tap10_v": measure.value_at(times, tap10, WRITE_TIME - 10e-9),
        "tap90_v": measure.value_at(times, tap90, WRITE_TIME + READ_TIME - 10e-9),
    }


# ---------------------------------------------------------------- model

PARAMETER_ORDER = [
    "t_on_ns", "t_off_ns",
    "r_sense_ohm", "r_tap10_ohm", "r_tap50_ohm", "r_tap90_ohm",
    "r_tg_10_ohm", "r_tg_50_ohm", "r_tg_90_ohm", "c_bus_pf",
    "offset_mv", "gain", "swing_low_v", "headroom_high_v",
    "ugf_10_mhz", "ugf_50_mhz", "ugf_90_mhz", "pm_10_deg", "pm_50_deg", "pm_90_deg",
    "sr_rise_vus", "sr_rise_single_vus", "split_rise_v",
    "sr_fall_vus", "sr_fall_single_vus", "split_fall_v",
    "tail_fraction", "tail_ns",
    "r_load_ohm", "c_load_pf",
]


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


def run_model(folder, binary, parameter_path, arguments):
    """Runs a model testbench and returns its 0.1% settling time (s) from its edge."""
    trace = os.path.join(folder, "model_trace.txt")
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
    times, _, pads, edge = measure.read_trace(trace)
    return measure.settling(times, pads, edge, edge - 10e-9, edge + READ_TIME - 10e-9, edge - 40e-9)


def fit_tail(folder, parameters, corner, supply, target):
    """Slow-tail amplitude at which the model's large step settles with the transistors'.

    The model's settling time grows with the amplitude, so it is bisected
    between 0 and 5% of the step. With no tail the model may already settle
    later than the transistors, and the amplitude is then 0.
    """
    binary = compile_model(folder, "large_step")
    path = os.path.join(folder, "parameters_fit.txt")

    def settle(fraction):
        write_parameters(path, dict(parameters, tail_fraction=fraction), corner)
        return run_model(folder, binary, path, {"vdd": supply})

    low, high = 0.0, 0.05
    if settle(low) >= target:
        return low
    if settle(high) < target:
        raise BenchError(f"model large step settles under {1e9 * target:.1f} ns with the largest tail")
    while high - low > 1e-5:
        middle = 0.5 * (low + high)
        if settle(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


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

    parameters = {"r_load_ohm": LOAD_OHM, "c_load_pf": LOAD_PF}

    run_ngspice("dc", header, netlist, folder, ["dc.txt"])
    parameters.update(dc_part(folder, supply))

    run_ngspice("loop", header, netlist, folder, ["loop_10.txt", "loop_50.txt", "loop_90.txt"])
    parameters.update(loop_part(folder))

    bus_log = run_ngspice("bus", header, netlist, folder, ["bus_90.txt"])
    parameters.update(bus_part(folder, bus_log))

    run_ngspice("step", header, netlist, folder, ["step.txt"])
    slew, step_settle = step_part(folder, supply)
    parameters.update(slew)

    run_ngspice("tap", header, netlist, folder, ["tap.txt"])
    delays, transistors = tap_part(folder, supply, logic_supply)
    parameters.update(delays)

    parameters["tail_fraction"] = fit_tail(folder, parameters, corner, supply, step_settle)

    parameter_path = os.path.join(folder, "parameters.txt")
    write_parameters(parameter_path, parameters, corner)
    model_settle = 1e9 * run_model(folder, compile_model(folder, "tap_step"), parameter_path,
                                   {"vdd": supply, "tap10": transistors["tap10_v"],
                                    "tap90": transistors["tap90_v"]})

    error = 100.0 * (model_settle - transistors["settle_ns"]) / transistors["settle_ns"]
    print(f"settle_error_pct = {error:.4g}")
    print(f"transistor_settle_ns = {transistors['settle_ns']:.6g}")
    print(f"model_settle_ns = {model_settle:.6g}")
    print(f"step_settle_ns = {1e9 * step_settle:.6g}")
    for name in PARAMETER_ORDER:
        print(f"{name} = {parameters[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)
