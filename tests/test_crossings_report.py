# ============================================================================
# test_crossings_report.py: crossing report against known tables
# ============================================================================
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "crossings"))

import report  # noqa: E402


class CrossingReport(unittest.TestCase):

    def run_case(self, case):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        output = pathlib.Path(folder.name) / "crossings.md"
        status = report.main([
            "--root", str(CASES / case),
            "--crossings", "cold hot",
            "--parts", "benches",
            "--config", str(CASES / "corners.toml"),
            "--command", "signoff sim CONFIG BENCHES --corner CROSSING",
            "--output", str(output),
        ])
        text = output.read_text() if output.exists() else None
        return status, text

    def test_figures_land_under_their_crossing(self):
        status, text = self.run_case("good")
        self.assertEqual(status, 0)
        self.assertIn("| Leakage into a node, \\|I\\| (schematic) | at most 2 | nA | schematic | 1.5 "
                      "| 2.5 (missed) |", text)
        self.assertIn("| Stretch: bandwidth | at least 25 | MHz | extracted layout, schematic | 24.5 (missed) "
                      "| 31 |", text)

    def test_every_miss_is_listed_with_its_crossing(self):
        status, text = self.run_case("good")
        self.assertEqual(status, 0)
        misses = text.split("## 3 Misses")[1]
        self.assertIn("| Leakage into a node, \\|I\\| (schematic) | hot | hot | 2.5 | at most 2 |", misses)
        self.assertIn("| Stretch: bandwidth | cold | cold | 24.5 | at least 25 |", misses)
        self.assertNotIn("| cold | cold | 1.5 |", misses)

    def test_conditions_name_each_corner(self):
        status, text = self.run_case("good")
        self.assertIn("| cold | ss | typical | 2.97 | 1.08 | -40 |", text)
        self.assertIn("| hot | ff | bcs | 3.63 | 1.32 | 125 |", text)

    def test_missing_table_fails_and_writes_nothing(self):
        status, text = self.run_case("missing")
        self.assertEqual(status, 1)
        self.assertIsNone(text)

    def test_garbled_line_fails_and_writes_nothing(self):
        status, text = self.run_case("garbled")
        self.assertEqual(status, 1)
        self.assertIsNone(text)

    def test_unknown_status_fails_and_writes_nothing(self):
        status, text = self.run_case("unknown")
        self.assertEqual(status, 1)
        self.assertIsNone(text)

    def test_unmeasured_row_is_written_and_fails(self):
        status, text = self.run_case("unmeasured")
        self.assertEqual(status, 1)
        self.assertIn("| at most 2 | nA | schematic | 1.5 | not measured |", text)
        self.assertIn("- Leakage into a node, \\|I\\| (schematic) at hot: not measured", text)


if __name__ == "__main__":
    unittest.main()
