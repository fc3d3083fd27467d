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


class CrossingSection(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.output = pathlib.Path(folder.name) / "crossings.md"

    def run_report(self, case, section=None, crossings="cold hot"):
        argv = [
            "--root", str(CASES / case),
            "--crossings", crossings,
            "--parts", "benches",
            "--config", str(CASES / "corners.toml"),
            "--command", "signoff sim CONFIG BENCHES --corner CROSSING",
            "--output", str(self.output),
        ]
        if section is not None:
            argv += ["--section", section]
        return report.main(argv)

    def test_section_follows_the_whole_report_and_keeps_it(self):
        self.assertEqual(self.run_report("good"), 0)
        record = self.output.read_text()
        self.assertEqual(self.run_report("good", "Core benches", crossings="hot"), 0)
        text = self.output.read_text()
        self.assertTrue(text.startswith(record))
        section = text[len(record):]
        self.assertTrue(section.startswith("\n## 4 Core benches\n"))
        self.assertIn("### 4.1 Conditions", section)
        self.assertIn("| hot | ff | bcs | 3.63 | 1.32 | 125 |", section)
        self.assertNotIn("| cold | ss |", section)
        self.assertIn("| Leakage into a node, \\|I\\| (schematic) | at most 2 | nA | schematic | 2.5 (missed) |",
                      section)
        self.assertIn("| Leakage into a node, \\|I\\| (schematic) | hot | hot | 2.5 | at most 2 |",
                      section.split("### 4.3 Misses")[1])

    def test_section_written_again_replaces_itself(self):
        self.run_report("good")
        self.run_report("good", "Core benches", crossings="hot")
        self.assertEqual(self.run_report("good", "Core benches"), 0)
        text = self.output.read_text()
        self.assertEqual(text.count("## 4 Core benches"), 1)
        self.assertNotIn("## 5", text)
        self.assertIn("| cold | ss | typical | 2.97 | 1.08 | -40 |", text.split("## 4 Core benches")[1])

    def test_second_title_takes_the_next_number(self):
        self.run_report("good")
        self.run_report("good", "Core benches")
        self.assertEqual(self.run_report("good", "Hot benches", crossings="hot"), 0)
        text = self.output.read_text()
        self.assertLess(text.index("## 4 Core benches"), text.index("## 5 Hot benches"))

    def test_whole_report_keeps_added_sections(self):
        self.run_report("good")
        self.run_report("good", "Core benches", crossings="hot")
        section = self.output.read_text().split("## 3 Misses")[1].split("## 4 Core benches")[1]
        self.assertEqual(self.run_report("good", crossings="cold"), 0)
        text = self.output.read_text()
        self.assertNotIn("| hot | ff |", text.split("## 4 Core benches")[0])
        self.assertTrue(text.endswith("## 4 Core benches" + section))

    def test_section_without_a_record_opens_the_file(self):
        self.assertEqual(self.run_report("good", "Core benches"), 0)
        text = self.output.read_text()
        self.assertTrue(text.startswith("# GOATS crossings\n"))
        self.assertIn("\n## 4 Core benches\n", text)

    def test_missing_table_leaves_the_record(self):
        self.run_report("good")
        record = self.output.read_text()
        self.assertEqual(self.run_report("missing", "Core benches"), 1)
        self.assertEqual(self.output.read_text(), record)

    def test_garbled_record_fails_and_is_left(self):
        self.output.write_text("# GOATS crossings\n\n## Conditions\n\nrecord\n")
        self.assertEqual(self.run_report("good", "Core benches"), 1)
        self.assertEqual(self.output.read_text(), "# GOATS crossings\n\n## Conditions\n\nrecord\n")

    def test_title_of_a_whole_report_section_fails(self):
        self.run_report("good")
        record = self.output.read_text()
        self.assertEqual(self.run_report("good", "Results"), 1)
        self.assertEqual(self.output.read_text(), record)

    def test_unmeasured_row_in_a_section_is_written_and_fails(self):
        self.run_report("good")
        self.assertEqual(self.run_report("unmeasured", "Core benches"), 1)
        section = self.output.read_text().split("## 4 Core benches")[1]
        self.assertIn("- Leakage into a node, \\|I\\| (schematic) at hot: not measured", section)


if __name__ == "__main__":
    unittest.main()
