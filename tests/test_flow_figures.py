# ============================================================================
# test_flow_figures.py: flow figures against known reports
# ============================================================================
import contextlib
import io
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402


class FlowFigures(unittest.TestCase):

    # Each case holds only the reports that differ from the good run.
    def folder(self, case, remove=()):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        folder = pathlib.Path(temporary.name)
        for source in (CASES / "good", CASES / case):
            for path in source.iterdir():
                shutil.copy(path, folder / path.name)
        for name in remove:
            (folder / name).unlink()
        return folder

    def read(self, case, remove=()):
        folder = self.folder(case, remove)
        return figures.figures(folder, folder)

    def fails(self, case, remove=()):
        folder = self.folder(case, remove)
        with self.assertRaises(figures.ReportError):
            figures.figures(folder, folder)
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = figures.main(["--reports", str(folder), "--logs", str(folder)])
        self.assertEqual(status, 1)
        self.assertNotIn(" = ", output.getvalue())

    # Known answers
    def test_flow_run(self):
        result = self.read("good")
        self.assertEqual(result["violations"], 0)
        self.assertEqual(result["setup_slack_ns"], 78.182)
        self.assertEqual(result["hold_slack_ns"], 0.137)
        self.assertEqual(result["slack"][("slow", "hold")], 0.406)
        self.assertEqual(result["slack"][("fast", "setup")], 79.178)
        self.assertEqual(result["cells"], 139)

    def test_printed_figures(self):
        folder = self.folder("good")
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = figures.main(["--reports", str(folder), "--logs", str(folder)])
        self.assertEqual(status, 0)
        lines = output.getvalue().splitlines()
        self.assertIn("violations = 0", lines)
        self.assertIn("setup_slack_ns = 78.182", lines)
        self.assertIn("hold_slack_ns = 0.137", lines)

    def test_negative_slack(self):
        result = self.read("negative")
        self.assertEqual(result["setup_slack_ns"], -0.412)
        self.assertEqual(result["hold_slack_ns"], 0.05)

    def test_worst_corner_both_orders(self):
        for case in ("slow_worst", "fast_worst"):
            with self.subTest(case=case):
                result = self.read(case)
                self.assertEqual(result["setup_slack_ns"], 12.345)
                self.assertEqual(result["hold_slack_ns"], 0.021)
        self.assertEqual(self.read("slow_worst")["slack"][("slow", "setup")], 12.345)
        self.assertEqual(self.read("fast_worst")["slack"][("fast", "setup")], 12.345)

    def test_violations_add(self):
        self.assertEqual(self.read("violations")["violations"], 5)

    # Reports that must stop the bench
    def test_missing_corner_report(self):
        self.fails("good", remove=["6_corner_slack.rpt"])

    def test_missing_route_metrics(self):
        self.fails("good", remove=["5_2_route.json"])

    def test_missing_drc_report(self):
        self.fails("good", remove=["5_route_drc.rpt"])

    def test_missing_corner(self):
        self.fails("missing_corner")

    def test_garbled_slack(self):
        self.fails("garbled")

    def test_drc_report_disagrees(self):
        self.fails("drc_mismatch")

    def test_flow_slack_disagrees(self):
        self.fails("disagree")

    def test_missing_metric(self):
        self.fails("no_metric")

    def test_garbled_metrics(self):
        self.fails("not_json")


if __name__ == "__main__":
    unittest.main()
