# ============================================================================
# measure.py: waveform measures of the model bench
# ============================================================================
import math
import os
import re


class MeasureError(Exception):
    pass


class ShortTail(MeasureError):
    """The error after a step leaves too few points of one sign to fit a tail."""


# ---------------------------------------------------------------- tables

def read_table(path, signals):
    """Reads a wrdata file of `signals` real vectors into (scale, [vector, ...])."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    scale = []
    vectors = [[] for _ in range(signals)]
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 2 * signals:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * signals}")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        scale.append(values[0])
        for index in range(signals):
            vectors[index].append(values[2 * index + 1])
    if len(scale) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: scale does not rise")
    return scale, vectors


def read_trace(path):
    """Reads the model's trace: rows of time (ns), bus and pad, and the edge a step is timed from."""
    times, (bus, pad), edge = read_trace_columns(path, 2)
    return times, bus, pad, edge


def read_trace_columns(path, signals):
    """Reads a model trace: rows of time (ns) and `signals` voltages, and the edge a step is timed from.

    Returns (times in s, [vector, ...], edge in s).
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    times, vectors, edge = [], [[] for _ in range(signals)], None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "edge" and len(fields) == 2:
                edge = float(fields[1]) * 1e-9
                continue
            if len(fields) != signals + 1:
                raise ValueError
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not a number")
        times.append(values[0] * 1e-9)
        for index in range(signals):
            vectors[index].append(values[index + 1])
    if edge is None:
        raise MeasureError(f"{path}: no edge")
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return times, vectors, edge


def header_parameter(folder, name):
    """A .param of signoff's header in a run folder, such as vdd or vddl."""
    path = os.path.join(folder, "header.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    match = re.search(rf"^\.param {name}=(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise MeasureError(f"{path}: no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise MeasureError(f"{path}: {name}={match.group(1)} is not a number") from None


# ---------------------------------------------------------------- time domain

def value_at(times, values, when):
    """Linear interpolation of values at time when, inside the table."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:.4g} s outside the table")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    return values[low] + (values[high] - values[low]) * (when - times[low]) / span


def crossing(times, values, level, start, rising):
    """First time after start at which values pass level in the given direction."""
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing of {level:.4g} after {start:.4g} s")


def settled_time(times, values, final, band, final_time, search):
    """Time at which values enter the band around final for the last time,
    searched from time search to final_time."""
    last = None
    for index, when in enumerate(times):
        if search <= when <= final_time and abs(values[index] - final) > band:
            last = index
    if last is None:
        raise MeasureError("pad never outside the band after the search start")
    if last + 1 >= len(times):
        raise MeasureError("pad still outside the band at the end of the table")
    outside = abs(values[last] - final) / band
    inside = abs(values[last + 1] - final) / band
    share = (outside - 1.0) / (outside - inside)
    return times[last] + share * (times[last + 1] - times[last])


def settling(times, values, edge, initial_time, final_time, search):
    """0.1% settling time from edge, as the system bench takes it.

    The step runs from the value at initial_time to the value at final_time,
    and the pad is settled after the last time it leaves a band of 0.1% of
    that step around the final value, searched from time search on.
    """
    initial = value_at(times, values, initial_time)
    final = value_at(times, values, final_time)
    band = 1e-3 * abs(final - initial)
    if band == 0.0:
        raise MeasureError("step of zero size")
    return settled_time(times, values, final, band, final_time, search) - edge


def pair_settling(times, first, second, edge, final_time, search):
    """0.1% settling time of a pair read from edge, as the pair bench takes it.

    Each pad is held within 0.1% of its own value at final_time, a far
    narrower band than 0.1% of its step, and the later pad gives the time.
    """
    settled = []
    for values in (first, second):
        final = value_at(times, values, final_time)
        if final == 0.0:
            raise MeasureError("pad ends at 0 V, where 0.1% of its value is no band")
        settled.append(settled_time(times, values, final, 1e-3 * abs(final), final_time, search))
    return max(settled) - edge


def slew_rate(times, values, start, first, second):
    """Mean slope from the pad's pass of level first to its pass of level second,
    after start (V/s, signed)."""
    rising = second > first
    begin = crossing(times, values, first, start, rising)
    end = crossing(times, values, second, begin, rising)
    return (second - first) / (end - begin)


def split_level(times, values, start, low, high, rate_both, rate_single, window):
    """Pad level between low and high where the local slope first falls to the
    mean of the two slew rates.

    The local slope is taken over window seconds. Where it never falls that far
    inside the band, the hand-over between the pairs merges with the approach
    to the final value, and the far end of the band is returned.
    """
    rising = rate_both > 0
    threshold = 0.5 * (abs(rate_both) + abs(rate_single))
    begin = crossing(times, values, low if rising else high, start, rising)
    end = crossing(times, values, high if rising else low, begin, rising)
    when = begin
    while when + window <= end:
        slope = abs(value_at(times, values, when + window) - value_at(times, values, when)) / window
        if slope < threshold:
            return value_at(times, values, when + 0.5 * window)
        when += 0.25 * window
    return high if rising else low


def tail_fit(times, values, step_time, final_time, band):
    """Slow tail after a step, fitted as amplitude x exp(-(t - step_time) / tau).

    The fit takes the error from 50 ns after the last time it exceeds half
    the band until it falls under a hundredth of the band, on the log of its
    magnitude. The steered-tail core's rise leaves its linear settling within
    50 ns and its tail under a hundredth of the band within 150 ns, so a later
    start finds no tail. Returns (amplitude in V at step_time, tau in s).
    """
    final = value_at(times, values, final_time)
    last_large = None
    for index, when in enumerate(times):
        if step_time <= when <= final_time and abs(values[index] - final) > 0.5 * band:
            last_large = when
    if last_large is None:
        raise MeasureError("no step found before the tail")
    begin = last_large + 50e-9
    points = []
    sign = None
    for index, when in enumerate(times):
        if not begin <= when <= final_time:
            continue
        error = values[index] - final
        if abs(error) < 0.01 * band:
            break
        if sign is None:
            sign = math.copysign(1.0, error)
        if math.copysign(1.0, error) != sign:
            break
        points.append((when - step_time, math.log(abs(error))))
    if len(points) < 5 or points[-1][0] - points[0][0] < 50e-9:
        raise ShortTail("tail too short to fit")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    if slope >= 0:
        raise MeasureError("tail does not decay")
    intercept = mean_y - slope * mean_x
    return sign * math.exp(intercept), -1.0 / slope


# ---------------------------------------------------------------- frequency domain

def unity_gain(frequencies, gain_db, phase_deg):
    """Unity-gain frequency (Hz) and phase margin (deg) at the first fall through 0 dB."""
    for index in range(1, len(frequencies)):
        if gain_db[index - 1] > 0.0 >= gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            frequency = math.exp(low + share * (high - low))
            phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
            return frequency, 180.0 + phase
    raise MeasureError("loop gain never falls through 0 dB")


def corner_frequency(frequencies, gain_db):
    """First frequency (Hz) at which the gain is 3 dB under its low-frequency value."""
    target = gain_db[0] - 3.0
    for index in range(1, len(frequencies)):
        if gain_db[index - 1] > target >= gain_db[index]:
            share = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            return math.exp(low + share * (high - low))
    raise MeasureError("gain never falls 3 dB")


# ---------------------------------------------------------------- DC transfer

def transfer(inputs, outputs, supply):
    """Gain (slope from 10% to 90%), offset at 50% (V), lowest and highest output (V)."""
    low = value_at(inputs, outputs, 0.1 * supply)
    high = value_at(inputs, outputs, 0.9 * supply)
    gain = (high - low) / (0.8 * supply)
    offset = value_at(inputs, outputs, 0.5 * supply) - 0.5 * supply
    return gain, offset, min(outputs), max(outputs)


def worst(values):
    """The value of largest magnitude, signed."""
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)
