# ============================================================================
# test_characterisation.py: bandwidth plot reader against known curves
# ============================================================================
import math
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterisation"
sys.path.insert(0, str(ROOT / "plots"))

import bandwidth_levels  # noqa: E402
from plots import PlotError  # noqa: E402


def minus_3_db(pole_hz):
    """Where a one-pole response reads -3 dB, just below its pole."""
    return pole_hz * math.sqrt(10 ** 0.3 - 1)


def one_pole_db(frequency, pole_hz, peak_db=0.0, peak_hz=None):
    """A one-pole response, with an optional bump of peak_db around peak_hz."""
    gain = -10 * math.log10(1 + (frequency / pole_hz) ** 2)
    if peak_hz is not None:
        gain += peak_db * math.exp(-math.log10(frequency / peak_hz) ** 2 / 0.02)
    return gain


class Curves(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)

    def write(self, name, level, pole_hz, printed_hz=None, **bump):
        if printed_hz is None:
            printed_hz = minus_3_db(pole_hz)
        lines = [" frequency gain_db level f3db_hz"]
        for step in range(301):
            frequency = 1e3 * 10 ** (step / 50)
            lines.append(f" {frequency:.10e} {one_pole_db(frequency, pole_hz, **bump):.10e}"
                         f" {level:.10e} {printed_hz:.10e}")
        path = self.folder / name
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_known_pole_is_found(self):
        point = bandwidth_levels.read_level(self.write("a.txt", 0.3, 20e6))
        self.assertEqual(point["level"], 0.3)
        self.assertAlmostEqual(point["f3db_hz"], minus_3_db(20e6), delta=1e-4 * 20e6)

    def test_first_fall_through_minus_3_db_after_a_peak(self):
        # A 2 dB peak near 5 MHz lies before the pole at 30 MHz.
        path = self.write("a.txt", 0.5, 30e6, peak_db=2.0, peak_hz=5e6)
        point = bandwidth_levels.read_level(path)
        self.assertGreater(point["f3db_hz"], 25e6)
        self.assertLess(point["f3db_hz"], 35e6)

    def test_printed_figure_twice_the_curve_fails(self):
        with self.assertRaises(PlotError):
            bandwidth_levels.read_level(self.write("a.txt", 0.5, 20e6, printed_hz=2 * minus_3_db(20e6)))

    def test_printed_figure_half_the_curve_fails(self):
        with self.assertRaises(PlotError):
            bandwidth_levels.read_level(self.write("a.txt", 0.5, 20e6, printed_hz=minus_3_db(20e6) / 2))

    def test_curve_that_never_falls_fails(self):
        # The pole lies beyond the last point at 1 GHz.
        with self.assertRaises(PlotError):
            bandwidth_levels.read_level(self.write("a.txt", 0.5, 5e9))

    def test_level_that_changes_along_the_curve_fails(self):
        path = self.write("a.txt", 0.5, 20e6)
        lines = path.read_text().splitlines()
        lines[10] = lines[10].replace("5.0000000000e-01", "7.0000000000e-01")
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaises(PlotError):
            bandwidth_levels.read_level(path)

    def test_levels_sorted_whatever_the_file_order(self):
        low = self.write("low.txt", 0.1, 12e6)
        high = self.write("high.txt", 0.9, 18e6)
        for order in ([low, high], [high, low]):
            corner = bandwidth_levels.read_corner("tt", order)
            self.assertEqual([point["level"] for point in corner["points"]], [0.1, 0.9])
            self.assertAlmostEqual(corner["points"][0]["f3db_hz"], minus_3_db(12e6), delta=1e-4 * 12e6)
            self.assertAlmostEqual(corner["points"][1]["f3db_hz"], minus_3_db(18e6), delta=1e-4 * 18e6)

    def test_two_curves_at_one_level_fail(self):
        with self.assertRaises(PlotError):
            bandwidth_levels.read_corner("tt", [self.write("a.txt", 0.5, 20e6),
                                                self.write("b.txt", 0.5, 30e6)])

    def test_table_lays_out_each_corner(self):
        # Poles placed so that the -3 dB points fall on round figures.
        scale = minus_3_db(1.0)
        tt = bandwidth_levels.read_corner("tt", [self.write("a.txt", 0.1, 12e6 / scale),
                                                 self.write("b.txt", 0.5, 40e6 / scale)])
        slow = bandwidth_levels.read_corner("slow", [self.write("c.txt", 0.1, 10e6 / scale),
                                                     self.write("d.txt", 0.5, 30e6 / scale)])
        text = bandwidth_levels.table([tt, slow])
        self.assertIn("| 10 | 12.0 | 10.0 |", text)
        self.assertIn("| 50 | 40.0 | 30.0 |", text)

    def test_missing_file_fails(self):
        with self.assertRaises(PlotError):
            bandwidth_levels.read_level(self.folder / "no_such_curve.txt")

    def test_garbled_number_fails(self):
        with self.assertRaises(PlotError):
            bandwidth_levels.read_level(CASES / "garbled.txt")

    def test_other_columns_fail(self):
        with self.assertRaises(PlotError):
            bandwidth_levels.read_level(CASES / "loop_columns.txt")

    def test_corner_given_twice_fails_before_drawing(self):
        path = self.write("a.txt", 0.1, 12e6)
        other = self.write("b.txt", 0.5, 40e6)
        output = self.folder / "plot.png"
        status = bandwidth_levels.main(["--runs", "tt", str(path), str(other),
                                        "--runs", "tt", str(path), str(other),
                                        "--caption", "test", "--output", str(output)])
        self.assertEqual(status, 1)
        self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
