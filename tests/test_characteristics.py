# ============================================================================
# test_characteristics.py: datasheet characteristics against known records
# ============================================================================
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characteristics"
sys.path.insert(0, str(ROOT / "doc"))

import characteristics  # noqa: E402


class Characteristics(unittest.TestCase):

    def run_case(self, run, datasheet="datasheet.md", pending="signoff/pending",
                 config="signoff/demo.toml"):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        root = pathlib.Path(folder.name)
        for part in ("signoff", "benches", "netlist", "runs"):
            shutil.copytree(CASES / part, root / part)
        shutil.copy(CASES / datasheet, root / "datasheet.md")
        before = (root / "datasheet.md").read_text()
        status = characteristics.main([
            "--root", str(root),
            "--config", f"{config}=runs/{run}",
            "--pending", pending,
            "--datasheet", "datasheet.md",
        ])
        after = (root / "datasheet.md").read_text()
        return status, before, after

    def test_known_records_give_the_known_table(self):
        status, _, text = self.run_case("good")
        self.assertEqual(status, 0)
        self.assertEqual(text, (CASES / "expected.md").read_text())

    def test_second_run_leaves_the_table_unchanged(self):
        status, _, text = self.run_case("good", datasheet="expected.md")
        self.assertEqual(status, 0)
        self.assertEqual(text, (CASES / "expected.md").read_text())

    def test_worst_of_a_maximum_in_both_orders(self):
        row = {"name": "leakage", "max": 2}
        self.assertEqual(characteristics.worst([1.5, 0.5], row), 1.5)
        self.assertEqual(characteristics.worst([0.5, 1.5], row), 1.5)

    def test_worst_of_a_minimum_in_both_orders(self):
        row = {"name": "bandwidth", "min": 15}
        self.assertEqual(characteristics.worst([44.1, 35.7], row), 35.7)
        self.assertEqual(characteristics.worst([35.7, 44.1], row), 35.7)

    def test_worst_of_a_window_keeps_its_sign_in_both_orders(self):
        row = {"name": "offset", "min": -12, "max": 12}
        self.assertEqual(characteristics.worst([-3.45, 3.15], row), -3.45)
        self.assertEqual(characteristics.worst([3.15, -3.45], row), -3.45)
        self.assertEqual(characteristics.worst([2.5, -2.25], row), 2.5)

    def test_worst_of_an_uneven_window_is_the_nearer_limit(self):
        row = {"name": "ratio", "min": 0, "max": 10}
        self.assertEqual(characteristics.worst([1.0, 8.5], row), 1.0)
        self.assertEqual(characteristics.worst([8.5, 1.0], row), 1.0)

    def test_view_follows_the_deck_not_the_word_of_the_run(self):
        _, _, text = self.run_case("good")
        self.assertIn("| 1.39 | schematic | leak |", text)
        self.assertIn("| 438 | 1040 | 391 | extracted core | system |", text)

    def test_command_benches_measured(self):
        status, _, text = self.run_case("commands", config="signoff/commands.toml")
        self.assertEqual(status, 0)
        self.assertIn("(`model_settling`) | within ±20 | % | -0.109 | -11.7 | 1.13 | model | model | met |", text)
        self.assertIn("(`logic_bench`) | at most 0 | checks | 0 |  |  | Icarus | logic | met |", text)
        self.assertIn("(`flow_hold`) | at least 0 | ns | 0.137 |  |  | OpenROAD | flow | met |", text)
        self.assertIn("rows of `signoff run signoff/commands.toml --release`", text)

    def test_run_without_release_is_named_plainly(self):
        _, _, text = self.run_case("good")
        self.assertIn("rows of `signoff run signoff/demo.toml` (", text)

    def test_command_bench_without_a_view_fails(self):
        config = {"bench": [{"name": "trim", "command": "python3 trim.py"}], "cell": [], "library": {}}
        with self.assertRaises(characteristics.CharacteristicsError):
            characteristics.bench_views(CASES, config)

    def assert_fails_untouched(self, run):
        status, before, after = self.run_case(run)
        self.assertEqual(status, 1)
        self.assertEqual(before, after)

    def test_missing_values_fail(self):
        self.assert_fails_untouched("missing_values")

    def test_garbled_value_fails(self):
        self.assert_fails_untouched("garbled_value")

    def test_unknown_row_fails(self):
        self.assert_fails_untouched("unknown_row")

    def test_missing_corner_fails(self):
        self.assert_fails_untouched("missing_corner")

    def test_garbled_report_fails(self):
        self.assert_fails_untouched("garbled_report")

    def test_missing_run_fails(self):
        self.assert_fails_untouched("no_such_run")

    def test_unmeasured_row_without_pending_fails(self):
        status, before, after = self.run_case("good", pending="signoff/pending_other")
        self.assertEqual(status, 1)
        self.assertEqual(before, after)

    def test_datasheet_without_markers_fails(self):
        with self.assertRaises(characteristics.CharacteristicsError):
            characteristics.replace_block("# Datasheet\n\nno markers\n", "table")


if __name__ == "__main__":
    unittest.main()
