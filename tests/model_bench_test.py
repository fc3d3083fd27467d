# ============================================================================
# model_bench_test.py: known answers for the model bench's measures
# ============================================================================

import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench      # noqa: E402
import linearity  # noqa: E402
import measure    # noqa: E402
from measure import MeasureError  # noqa: E402


def first_order_step(edge, tau, start, stop, initial=0.5, final=2.5, step=0.2e-9):
    times, values = [], []
    when = 0.0
    while when <= stop:
        if when < start:
            value = initial
        else:
            value = final + (initial - final) * math.exp(-(when - start) / tau)
        times.append(when)
        values.append(value)
        when += step
    return times, values


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Settling(unittest.TestCase):

    def test_first_order_rising(self):
        # 0.1% of a first-order step is reached after tau ln(1000), here 69.08 ns
        # after the step, which starts 200 ns after the edge.
        times, values = first_order_step(0.0, 10e-9, 200e-9, 1.5e-6)
        settle = measure.settling(times, values, 0.0, 150e-9, 1.4e-6, 100e-9)
        self.assertAlmostEqual(settle * 1e9, 200 + 10 * math.log(1000), delta=0.2)

    def test_first_order_falling(self):
        times, values = first_order_step(0.0, 20e-9, 200e-9, 1.5e-6, initial=2.5, final=0.5)
        settle = measure.settling(times, values, 50e-9, 150e-9, 1.4e-6, 100e-9)
        self.assertAlmostEqual(settle * 1e9, 150 + 20 * math.log(1000), delta=0.3)

    def test_step_never_settles(self):
        times, values = first_order_step(0.0, 300e-9, 200e-9, 1.0e-6)
        with self.assertRaises(MeasureError):
            measure.settling(times, values, 0.0, 150e-9, 1.0e-6 - 1e-12, 100e-9)

    def test_flat_trace_fails(self):
        times = [index * 1e-9 for index in range(1000)]
        with self.assertRaises(MeasureError):
            measure.settling(times, [1.0] * 1000, 0.0, 10e-9, 900e-9, 0.0)


class PairSettling(unittest.TestCase):
    """Each pad within 0.1% of its own final value, the later pad counting."""

    def pads(self, tau_a, tau_b):
        # pad A falls from 2.97 V to ret at 0.7 V, pad B from 2.97 V to t0 at
        # 0.75 V, both starting 200 ns after the edge at 0
        times, pad_a = first_order_step(0.0, tau_a, 200e-9, 1.5e-6, initial=2.97, final=0.7)
        _, pad_b = first_order_step(0.0, tau_b, 200e-9, 1.5e-6, initial=2.97, final=0.75)
        return times, pad_a, pad_b

    def expected_ns(self, tau_ns, final):
        # the error 2.27 V exp(-t / tau) enters the band 0.001 x final
        return 200 + tau_ns * math.log((2.97 - final) / (1e-3 * final))

    def test_pad_a_later(self):
        times, pad_a, pad_b = self.pads(20e-9, 10e-9)
        settle = measure.pair_settling(times, pad_a, pad_b, 0.0, 1.4e-6, 100e-9)
        self.assertAlmostEqual(settle * 1e9, self.expected_ns(20, 0.7), delta=0.3)

    def test_pad_b_later(self):
        times, pad_a, pad_b = self.pads(10e-9, 20e-9)
        settle = measure.pair_settling(times, pad_a, pad_b, 0.0, 1.4e-6, 100e-9)
        self.assertAlmostEqual(settle * 1e9, self.expected_ns(20, 0.75), delta=0.3)
        swapped = measure.pair_settling(times, pad_b, pad_a, 0.0, 1.4e-6, 100e-9)
        self.assertAlmostEqual(swapped, settle, places=12)

    def test_band_is_of_the_final_value(self):
        # 0.1% of the step would be 2.27 mV and give 200 + 20 ln(1000) = 338 ns,
        # the pair's band of 0.7 mV gives 200 + 20 ln(3243) = 362 ns.
        times, pad_a, pad_b = self.pads(20e-9, 1e-9)
        settle = measure.pair_settling(times, pad_a, pad_b, 50e-9, 1.4e-6, 100e-9)
        self.assertAlmostEqual(settle * 1e9, self.expected_ns(20, 0.7) - 50, delta=0.3)
        self.assertGreater(settle * 1e9, 300.0)

    def test_pad_at_zero_fails(self):
        times, pad_a, _ = self.pads(20e-9, 10e-9)
        with self.assertRaises(MeasureError):
            measure.pair_settling(times, pad_a, [0.0] * len(times), 0.0, 1.4e-6, 100e-9)

    def test_pad_never_settles_fails(self):
        times, pad_a, pad_b = self.pads(20e-9, 400e-9)
        with self.assertRaises(MeasureError):
            measure.pair_settling(times, pad_a, pad_b, 0.0, 1.5e-6 - 1e-12, 100e-9)

    def test_flat_pad_fails(self):
        times, pad_a, _ = self.pads(20e-9, 10e-9)
        with self.assertRaises(MeasureError):
            measure.pair_settling(times, pad_a, [0.75] * len(times), 0.0, 1.4e-6, 100e-9)


class StepTails(unittest.TestCase):
    """Tail amplitudes of the large step of both paths, from a written step table."""

    def pad(self, when, supply, rise_tail, fall_tail):
        # 30 V/us ramps, then an exponential tail of 120 ns referred to the step
        low, high, rate, tau = 0.1 * supply, 0.9 * supply, 30e6, 120e-9
        ramp = (high - low) / rate
        if when < bench.RISE_TIME:
            return low
        if when < bench.FALL_TIME:
            age = when - bench.RISE_TIME
            return low + rate * age if age < ramp else high + rise_tail * math.exp(-age / tau)
        age = when - bench.FALL_TIME
        return high - rate * age if age < ramp else low + fall_tail * math.exp(-age / tau)

    def test_fall_fraction_of_each_path(self):
        supply, folder = 3.3, tempfile.mkdtemp()
        rows = []
        for index in range(int(bench.STEP_END / 0.5e-9) + 1):
            when = index * 0.5e-9
            pad_a = self.pad(when, supply, -3e-3, 2.9e-3)
            pad_b = self.pad(when, supply, -3e-3, 1.0e-3)
            values = (0.0, pad_a, pad_a, pad_b, pad_b)
            rows.append(" ".join(f"{when:.6e} {value:.9f}" for value in values))
        write(folder, "step.txt", "\n".join(rows) + "\n")
        result, settles = bench.step_part(folder, supply)
        # a = -A / S with S = -2.64 V: 2.9 mV gives 0.001098, 1.0 mV gives 0.000379
        self.assertAlmostEqual(result["tail_fall_fraction"], 2.9e-3 / 2.64, delta=2e-5)
        self.assertAlmostEqual(result["b_tail_fall_fraction"], 1.0e-3 / 2.64, delta=2e-5)
        self.assertAlmostEqual(result["tail_ns"], 120.0, delta=2.0)
        self.assertAlmostEqual(result["sr_rise_vus"], 30.0, delta=0.1)
        self.assertAlmostEqual(result["b_sr_fall_vus"], 30.0, delta=0.1)
        self.assertEqual(sorted(settles), ["b_tail_fraction", "tail_fraction"])

    def test_missing_path_fails(self):
        folder = tempfile.mkdtemp()
        write(folder, "step.txt", "".join(f"{index}e-9 0.1 {index}e-9 0.2 {index}e-9 0.3\n"
                                          for index in range(10)))
        with self.assertRaises(MeasureError):
            bench.step_part(folder, 3.3)


class SelectDelay(unittest.TestCase):

    def ramps(self, select_mid, switch_mid, rising):
        times = [index * 10e-12 for index in range(2000)]

        def ramp(middle, top, width):
            values = []
            for when in times:
                share = min(max((when - middle) / width + 0.5, 0.0), 1.0)
                values.append(top * (share if rising else 1.0 - share))
            return values
        return times, ramp(select_mid, 1.2, 100e-12), ramp(switch_mid, 3.3, 400e-12)

    def test_rising(self):
        times, select, switch = self.ramps(2e-9, 2.8e-9, True)
        begin, delay = bench.delay(times, select, switch, 1.2, 3.3, 1e-9, True)
        self.assertAlmostEqual(begin * 1e9, 2.0, delta=1e-3)
        self.assertAlmostEqual(delay * 1e9, 0.8, delta=1e-3)

    def test_falling(self):
        times, select, switch = self.ramps(2e-9, 6.1e-9, False)
        _, delay = bench.delay(times, select, switch, 1.2, 3.3, 1e-9, False)
        self.assertAlmostEqual(delay * 1e9, 4.1, delta=1e-3)

    def test_wrong_direction_fails(self):
        times, select, switch = self.ramps(2e-9, 2.8e-9, True)
        with self.assertRaises(MeasureError):
            bench.delay(times, select, switch, 1.2, 3.3, 1e-9, False)


class Levels(unittest.TestCase):

    def test_by_level(self):
        self.assertAlmostEqual(bench.by_level(0.3, 500.0, 1300.0, 13000.0), 900.0, places=9)
        self.assertAlmostEqual(bench.by_level(0.7, 500.0, 1300.0, 13000.0), 7150.0, places=9)
        self.assertEqual(bench.by_level(0.02, 500.0, 1300.0, 13000.0), 500.0)
        self.assertEqual(bench.by_level(0.97, 500.0, 1300.0, 13000.0), 13000.0)

    def test_error_pct(self):
        self.assertAlmostEqual(bench.error_pct(330.0, 300.0), 10.0, places=9)
        self.assertAlmostEqual(bench.error_pct(270.0, 300.0), -10.0, places=9)
        with self.assertRaises(bench.BenchError):
            bench.error_pct(270.0, 0.0)


class Slew(unittest.TestCase):

    def ramp(self, rate):
        times = [index * 1e-9 for index in range(400)]
        values = [1.0 + rate * max(0.0, when - 50e-9) for when in times]
        return times, values

    def test_rising_rate(self):
        times, values = self.ramp(20e6)
        self.assertAlmostEqual(measure.slew_rate(times, values, 0.0, 1.5, 3.0) / 1e6, 20.0, places=6)

    def test_falling_rate_keeps_sign(self):
        times, values = self.ramp(-15e6)
        self.assertAlmostEqual(measure.slew_rate(times, values, 0.0, 0.5, -2.0) / 1e6, -15.0, places=6)

    def test_split_between_two_rates(self):
        # 30 V/us up to 2.0 V, then 15 V/us
        times = [index * 0.1e-9 for index in range(2000)]
        values = []
        for when in times:
            climb = 0.5 + 30e6 * when
            values.append(climb if climb < 2.0 else 2.0 + 15e6 * (when - 1.5 / 30e6))
        split = measure.split_level(times, values, 0.0, 1.0, 2.5, 30e6, 15e6, 5e-9)
        self.assertAlmostEqual(split, 2.0, delta=0.04)


class Tail(unittest.TestCase):

    @staticmethod
    def step(tail, tail_tau):
        """2 V step at 100 ns with a fast part (5 ns) and a slow tail."""
        times, values = [], []
        for index in range(30000):
            when = index * 0.1e-9
            if when < 100e-9:
                value = 0.0
            else:
                age = when - 100e-9
                value = 2.0 - 2.0 * math.exp(-age / 5e-9) + tail * math.exp(-age / tail_tau)
            times.append(when)
            values.append(value)
        return times, values

    def test_amplitude_and_time_constant(self):
        # slow tail of -2 mV, 120 ns
        times, values = self.step(-2e-3, 120e-9)
        amplitude, tau = measure.tail_fit(times, values, 100e-9, 2.9e-6, 2e-3)
        self.assertAlmostEqual(amplitude * 1e3, -2.0, delta=0.02)
        self.assertAlmostEqual(tau * 1e9, 120.0, delta=1.0)

    def test_short_tail(self):
        # slow tail of -0.2 mV and 80 ns, under a hundredth of the 2 mV band
        # 184 ns after the step
        times, values = self.step(-0.2e-3, 80e-9)
        amplitude, tau = measure.tail_fit(times, values, 100e-9, 2.9e-6, 2e-3)
        self.assertAlmostEqual(amplitude * 1e3, -0.2, delta=0.01)
        self.assertAlmostEqual(tau * 1e9, 80.0, delta=2.0)

    def test_no_tail(self):
        # a single 5 ns pole leaves nothing to fit
        times, values = self.step(0.0, 120e-9)
        with self.assertRaises(measure.ShortTail):
            measure.tail_fit(times, values, 100e-9, 2.9e-6, 2e-3)

    def test_no_step(self):
        # a flat line is a missing step, not a short tail
        times = [index * 1e-9 for index in range(3000)]
        values = [1.0] * len(times)
        with self.assertRaises(measure.MeasureError) as caught:
            measure.tail_fit(times, values, 100e-9, 2.9e-6, 2e-3)
        self.assertNotIsInstance(caught.exception, measure.ShortTail)


class Loop(unittest.TestCase):

    def one_pole(self, gain, pole):
        frequencies, gain_db, phase_deg = [], [], []
        for index in range(401):
            frequency = 10 ** (2 + index * 0.02)
            response = gain / complex(1.0, frequency / pole)
            frequencies.append(frequency)
            gain_db.append(20 * math.log10(abs(response)))
            phase_deg.append(math.degrees(math.atan2(response.imag, response.real)))
        return frequencies, gain_db, phase_deg

    def test_one_pole_unity_gain(self):
        # 60 dB at DC with a pole at 10 kHz crosses unity near 10 MHz with 90.06 degrees
        frequency, margin = measure.unity_gain(*self.one_pole(1000.0, 1e4))
        self.assertAlmostEqual(frequency / 1e6, 1e4 * math.sqrt(1000.0 ** 2 - 1) / 1e6, delta=0.01)
        self.assertAlmostEqual(margin, 180 - math.degrees(math.atan(frequency / 1e4)), delta=0.05)
        self.assertAlmostEqual(margin, 90.06, delta=0.05)

    def test_two_poles_margin(self):
        frequencies, gain_db, phase_deg = [], [], []
        for index in range(401):
            frequency = 10 ** (2 + index * 0.02)
            response = 1e4 / (complex(1.0, frequency / 1e3) * complex(1.0, frequency / 20e6))
            frequencies.append(frequency)
            gain_db.append(20 * math.log10(abs(response)))
            phase_deg.append(math.degrees(math.atan2(response.imag, response.real))
                             - (360.0 if response.imag > 0 else 0.0))
        frequency, margin = measure.unity_gain(frequencies, gain_db, phase_deg)
        expected = 180 - math.degrees(math.atan(frequency / 1e3)) - math.degrees(math.atan(frequency / 20e6))
        self.assertAlmostEqual(margin, expected, delta=0.3)
        self.assertLess(margin, 75.0)

    def test_no_crossing_fails(self):
        frequencies, gain_db, phase_deg = self.one_pole(1000.0, 1e4)
        with self.assertRaises(MeasureError):
            measure.unity_gain(frequencies[:100], [value + 200 for value in gain_db[:100]], phase_deg[:100])

    def test_corner_frequency(self):
        frequencies, gain_db, _ = self.one_pole(1.0, 5e6)
        self.assertAlmostEqual(measure.corner_frequency(frequencies, gain_db) / 1e6, 5.0, delta=0.02)


class Transfer(unittest.TestCase):

    def test_line_with_clipping(self):
        supply = 3.0
        inputs = [index * 0.01 for index in range(301)]
        outputs = [min(2.9, 0.998 * value + 2e-3) for value in inputs]
        gain, offset, lowest, highest = measure.transfer(inputs, outputs, supply)
        self.assertAlmostEqual(gain, 0.998, places=9)
        self.assertAlmostEqual(offset * 1e3, 2.0 - 0.002 * 1.5 * 1e3, places=6)
        self.assertAlmostEqual(lowest, 2e-3, places=9)
        self.assertAlmostEqual(highest, 2.9, places=9)

    def test_worst_in_both_orders(self):
        self.assertEqual(measure.worst([1.0, -3.0, 2.0]), -3.0)
        self.assertEqual(measure.worst([2.0, -3.0, 1.0]), -3.0)
        self.assertEqual(measure.worst([-1.0, 3.0]), 3.0)
        self.assertEqual(measure.worst([3.0, -1.0]), 3.0)


class Linearity(unittest.TestCase):

    def test_bow_against_best_fit(self):
        # A parabolic bow of 1 mV peak over 0 to 2 V has an INL of half that
        # against its best-fit line at the middle and the ends.
        inputs = [index * 1e-3 for index in range(2001)]
        outputs = [value + 1e-3 * (1 - (value - 1.0) ** 2) for value in inputs]
        inl, slope, intercept = linearity.best_fit_error(inputs, outputs, 0.0, 2.0)
        self.assertAlmostEqual(abs(inl) * 1e3, 2.0 / 3.0, delta=0.01)
        self.assertAlmostEqual(slope, 1.0, places=6)

    def test_clipping_points(self):
        inputs = [index * 1e-3 for index in range(3301)]
        outputs = [min(max(value, 0.05), 3.2) for value in inputs]
        low, high = linearity.clipping(inputs, outputs, 1.0, 0.0, 1e-3)
        self.assertAlmostEqual(low, 0.049, delta=2e-3)
        self.assertAlmostEqual(high, 3.201, delta=2e-3)

    def test_no_clipping(self):
        inputs = [index * 1e-3 for index in range(1001)]
        self.assertEqual(linearity.clipping(inputs, list(inputs), 1.0, 0.0, 1e-3), (None, None))


class PairLinearity(unittest.TestCase):

    def isense(self):
        # ret rises as 0.1 V per decade above 1 uA, t0 sits 10 kOhm above it
        currents = [index * 1e-6 for index in range(401)]
        returns = [0.0 if current == 0.0 else max(0.0, 0.6 + 0.1 * math.log10(current / 1e-4))
                   for current in currents]
        tops = [ret + 1e4 * current for ret, current in zip(returns, currents)]
        return currents, tops, returns

    def test_inputs_end_at_the_readable_range(self):
        # t0 reaches 3.3 - 0.25 V between 241 and 242 uA, where ret is 0.64 V
        currents, tops, returns = self.isense()
        rows = linearity.pair_inputs(currents, tops, returns, 3.3, 1e-6)
        self.assertEqual(rows[0], (0.0, 0.0, 0.0))
        self.assertAlmostEqual(rows[-1][0] * 1e6, 241.0, delta=1e-6)
        self.assertLessEqual(rows[-1][1], 3.05)
        self.assertAlmostEqual(rows[5][1], 0.6 + 0.1 * math.log10(0.05) + 0.05, places=9)

    def test_inputs_never_leave_the_range_fails(self):
        currents, tops, returns = self.isense()
        with self.assertRaises(MeasureError):
            linearity.pair_inputs(currents[:100], tops[:100], returns[:100], 3.3, 1e-6)

    def test_inputs_not_from_zero_fail(self):
        currents, tops, returns = self.isense()
        with self.assertRaises(MeasureError):
            linearity.pair_inputs(currents[1:], tops[1:], returns[1:], 3.3, 1e-6)

    def rows(self, offset_a, offset_b, gain_b=1.0):
        rows = []
        for index in range(81):
            current = index * 1e-6
            ret = 0.4 + 1e3 * current
            top = ret + 1e4 * current
            rows.append((current, top, ret, ret + offset_a, gain_b * top + offset_b))
        return rows

    def test_pair_error_of_offsets(self):
        # pad B 2 mV high and pad A 0.5 mV high read 1.5 mV high throughout
        worst, inl, at_currents = linearity.pair_error(self.rows(0.5e-3, 2e-3))
        self.assertAlmostEqual(worst * 1e3, 1.5, places=9)
        self.assertAlmostEqual(inl * 1e6, 0.0, delta=1e-3)
        self.assertAlmostEqual(at_currents[0] * 1e3, 1.5, places=9)
        self.assertIsNone(at_currents[3])

    def test_pair_error_sign(self):
        worst, _, _ = linearity.pair_error(self.rows(2e-3, 0.5e-3))
        self.assertAlmostEqual(worst * 1e3, -1.5, places=9)

    def test_pair_error_of_gain(self):
        # a gain of 1.001 on pad B adds 0.1% of t0, worst at the top of the sweep
        worst, inl, at_currents = linearity.pair_error(self.rows(0.0, 0.0, 1.001))
        top = 0.4 + 1.1e4 * 80e-6
        self.assertAlmostEqual(worst * 1e3, top, delta=1e-6)
        self.assertAlmostEqual(at_currents[1] * 1e3, 0.4 + 1.1e4 * 20e-6, delta=1e-6)

    def test_pair_sweep_file(self):
        folder = tempfile.mkdtemp()
        good = write(folder, "good.txt", "".join(f"{index}e-6 0.5 0.4 0.41 0.51\n" for index in range(12)))
        self.assertEqual(len(linearity.read_pair_sweep(good)), 12)
        short = write(folder, "short.txt", "1e-6 0.5 0.4 0.41\n" * 12)
        with self.assertRaises(MeasureError):
            linearity.read_pair_sweep(short)
        with self.assertRaises(MeasureError):
            linearity.read_pair_sweep(os.path.join(folder, "none.txt"))
        with self.assertRaises(MeasureError):
            linearity.read_pair_sweep(write(folder, "few.txt", "1e-6 0.5 0.4 0.41 0.51\n"))


class Tables(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_good_table(self):
        path = write(self.folder, "good.txt", " 1.0 2.0 1.0 3.0\n 2.0 2.5 2.0 3.5\n")
        scale, (first, second) = measure.read_table(path, 2)
        self.assertEqual(scale, [1.0, 2.0])
        self.assertEqual(second, [3.0, 3.5])

    def test_missing_table(self):
        with self.assertRaises(MeasureError):
            measure.read_table(os.path.join(self.folder, "none.txt"), 1)

    def test_garbled_table(self):
        path = write(self.folder, "garbled.txt", " 1.0 2.0\n 2.0 nan-ish\n")
        with self.assertRaises(MeasureError):
            measure.read_table(path, 1)

    def test_short_row(self):
        path = write(self.folder, "short.txt", " 1.0 2.0 1.0 3.0\n 2.0 2.5\n")
        with self.assertRaises(MeasureError):
            measure.read_table(path, 2)

    def test_empty_table(self):
        with self.assertRaises(MeasureError):
            measure.read_table(write(self.folder, "empty.txt", ""), 1)

    def test_trace_of_both_paths(self):
        path = write(self.folder, "trace.txt", "1.000 0.1 0.2 0.3 0.4\n2.000 0.5 0.6 0.7 0.8\nedge 1.5\n")
        times, (bus, pad, bus_b, pad_b), edge = measure.read_trace_columns(path, 4)
        self.assertEqual(times, [1e-9, 2e-9])
        self.assertEqual(pad, [0.2, 0.6])
        self.assertEqual(pad_b, [0.4, 0.8])
        self.assertAlmostEqual(edge, 1.5e-9, places=18)

    def test_trace_with_wrong_columns(self):
        path = write(self.folder, "trace.txt", "1.000 0.1 0.2\n2.000 0.5 0.6\nedge 1.5\n")
        with self.assertRaises(MeasureError):
            measure.read_trace_columns(path, 4)

    def test_trace_without_edge(self):
        path = write(self.folder, "trace.txt", "1.000 0.1 0.1\n2.000 0.1 0.2\n")
        with self.assertRaises(MeasureError):
            measure.read_trace(path)

    def test_garbled_trace(self):
        path = write(self.folder, "trace.txt", "1.000 0.1 0.1\n2.000 -nan -nan\nedge 1.0\n")
        with self.assertRaises(MeasureError):
            measure.read_trace(path)

    def test_missing_trace(self):
        with self.assertRaises(MeasureError):
            measure.read_trace(os.path.join(self.folder, "none.txt"))

    def test_header_parameter(self):
        write(self.folder, "header.spice", "* tt\n.param vdd=3.3\n.param vddl=1.2\n")
        self.assertEqual(measure.header_parameter(self.folder, "vdd"), 3.3)
        self.assertEqual(measure.header_parameter(self.folder, "vddl"), 1.2)
        with self.assertRaises(MeasureError):
            measure.header_parameter(self.folder, "temp")

    def test_header_missing_or_garbled(self):
        with self.assertRaises(MeasureError):
            measure.header_parameter(self.folder, "vdd")
        write(self.folder, "header.spice", ".param vdd=three\n")
        with self.assertRaises(MeasureError):
            measure.header_parameter(self.folder, "vdd")

    def test_printed_figure(self):
        log = "r_tg_90_ohm = 12922.1\nr_tap10_ohm = 9012\n"
        self.assertEqual(bench.printed(log, "r_tg_90_ohm"), 12922.1)
        with self.assertRaises(bench.BenchError):
            bench.printed(log, "r_tg_10_ohm")
        with self.assertRaises(bench.BenchError):
            bench.printed("r_tg_10_ohm = garbled\n", "r_tg_10_ohm")


class ParameterFile(unittest.TestCase):
    """The model stops on a parameter file with an unknown or missing name."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.binary = os.path.join(cls.folder, "large_step.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.binary,
                        os.path.join(ROOT, "model", "large_step.sv"),
                        os.path.join(ROOT, "model", "goats_model.sv")], check=True)

    def run_model(self, text):
        path = write(self.folder, "parameters.txt", text)
        result = subprocess.run(["vvp", "-n", self.binary, f"+parameters={path}", "+vdd=3.3",
                                 f"+trace={os.path.join(self.folder, 'trace.txt')}"],
                                capture_output=True, text=True)
        return result.stdout + result.stderr

    def complete(self):
        return {name: 1.0 for name in bench.PARAMETER_ORDER}

    def text(self, values):
        return "".join(f"{name} = {value}\n" for name, value in values.items())

    def test_unknown_name(self):
        values = self.complete()
        values["tail_amplitude"] = 1.0
        self.assertIn("unknown parameter tail_amplitude", self.run_model(self.text(values)))

    def test_missing_name(self):
        values = self.complete()
        del values["c_bus_pf"]
        self.assertIn("parameter c_bus_pf missing", self.run_model(self.text(values)))

    def test_garbled_value(self):
        self.assertIn("unreadable line", self.run_model("t_on_ns = fast\n"))

    def test_complete_file_runs(self):
        output = self.run_model(self.text(self.complete()))
        self.assertNotIn("FATAL", output)


if __name__ == "__main__":
    unittest.main()
