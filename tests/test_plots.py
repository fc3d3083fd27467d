# ============================================================================
# test_plots.py: plot decks' curve files against known cases
# ============================================================================
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "plots"))

import plots  # noqa: E402


class CurveFiles(unittest.TestCase):

    def test_known_curve_is_read_by_column(self):
        curve = plots.read_curve(CASES / "good.txt", plots.LOOP_COLUMNS)
        self.assertEqual(curve["frequency"], [1.0, 1e6])
        self.assertEqual(curve["gain_db"], [80.0, 20.0])
        self.assertEqual(curve["phase_deg"], [0.0, -90.0])
        self.assertEqual(curve["level"][0], 0.5)
        self.assertEqual(curve["crossing_hz"][1], 3e7)

    def test_missing_file_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_curve(CASES / "no_such_curve.txt", plots.LOOP_COLUMNS)

    def test_garbled_number_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_curve(CASES / "garbled.txt", plots.LOOP_COLUMNS)

    def test_short_line_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_curve(CASES / "short_line.txt", plots.LOOP_COLUMNS)

    def test_other_columns_fail(self):
        with self.assertRaises(plots.PlotError):
            plots.read_curve(CASES / "good.txt", ["frequency", "gain_db"])


if __name__ == "__main__":
    unittest.main()
