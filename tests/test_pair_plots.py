# ============================================================================
# test_pair_plots.py: receiver current read plots on known inputs
# ============================================================================
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pair_plots"
sys.path.insert(0, str(ROOT / "plots"))

import pair_plots  # noqa: E402
from plots import PlotError  # noqa: E402


class ReadErrors(unittest.TestCase):

    def test_bound_farther_from_zero(self):
        errors = pair_plots.read_errors(CASES / "good.csv", ["tt"])
        # upper bound farther at 5 uA, lower bound farther at 20 uA
        self.assertEqual(errors[("pair_read_pair", "tt", 5)], 3.4)
        self.assertEqual(errors[("pair_read_pair", "tt", 20)], -3.5)
        self.assertAlmostEqual(errors[("pair_read_two_reads", "tt", 100)], 0.2)
        self.assertEqual(len(errors), 8)

    def test_table_gives_magnitudes(self):
        errors = pair_plots.read_errors(CASES / "good.csv", ["tt"])
        table = pair_plots.error_table(errors, ["tt"])
        self.assertIn("| 20 | pair, pad B less pad A | 3.50 |", table)
        self.assertIn("| 5 | two reads of pad B | 0.34 |", table)

    def test_missing_file(self):
        with self.assertRaisesRegex(PlotError, "missing"):
            pair_plots.read_errors(CASES / "absent.csv", ["tt"])

    def test_missing_current(self):
        with self.assertRaisesRegex(PlotError, "no pair_read_two_reads at tt, 100 uA"):
            pair_plots.read_errors(CASES / "missing_current.csv", ["tt"])

    def test_missing_corner(self):
        with self.assertRaisesRegex(PlotError, "no pair_read_pair at slow"):
            pair_plots.read_errors(CASES / "good.csv", ["tt", "slow"])

    def test_garbled_value(self):
        with self.assertRaisesRegex(PlotError, "not a number"):
            pair_plots.read_errors(CASES / "garbled.csv", ["tt"])

    def test_three_bounds(self):
        with self.assertRaisesRegex(PlotError, "3 bounds"):
            pair_plots.read_errors(CASES / "three_bounds.csv", ["tt"])

    def test_no_place_column(self):
        with self.assertRaisesRegex(PlotError, "expected the columns"):
            pair_plots.read_errors(CASES / "no_where.csv", ["tt"])


class ReadWave(unittest.TestCase):

    def test_difference_is_pad_b_less_pad_a(self):
        wave = pair_plots.read_wave(CASES / "wave_good.txt")
        difference = pair_plots.pair_difference(wave)
        self.assertAlmostEqual(difference[0], 0.05)

    def test_window_is_second_half_of_read(self):
        wave = pair_plots.read_wave(CASES / "wave_good.txt")
        # samples every 1 us; the first read's second half runs from 7.6 to 8.2 us
        self.assertEqual(pair_plots.read_window(wave, 0), [8])

    def test_short_run(self):
        with self.assertRaisesRegex(PlotError, "before the last read"):
            pair_plots.read_wave(CASES / "wave_short.txt")

    def test_wrong_columns(self):
        with self.assertRaisesRegex(PlotError, "expected the columns"):
            pair_plots.read_wave(CASES / "wave_columns.txt")

    def test_missing_wave(self):
        with self.assertRaisesRegex(PlotError, "missing"):
            pair_plots.read_wave(CASES / "absent.txt")


if __name__ == "__main__":
    unittest.main()
