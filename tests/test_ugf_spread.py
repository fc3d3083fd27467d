# ============================================================================
# test_ugf_spread.py: crossover spread against known run files
# ============================================================================
import contextlib
import io
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ugf_spread  # noqa: E402

# ngspice writes each value in this form
GOOD = """ugf_10_mhz 1.000000e+01
ugf_50_mhz 2.000000e+01
ugf_90_mhz 1.400000e+01
ugf_handover_mhz 1.200000e+01
handover_v 1.450000e+00
"""


class Spread(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)

    def run_text(self, text):
        if text is not None:
            (self.folder / ugf_spread.FILE).write_text(text)
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = ugf_spread.main([str(self.folder)])
        return status, out.getvalue()

    def run_values(self, crossovers):
        lines = [f"{name} {value:e}" for name, value in zip(ugf_spread.CROSSOVERS, crossovers)]
        return self.run_text("\n".join(lines + ["handover_v 1.45"]) + "\n")

    def figure(self, printed):
        name, equals, value = printed.split()
        self.assertEqual((name, equals), ("ugf_spread", "="))
        return float(value)

    def test_known_spread(self):
        # 20 MHz over 10 MHz, so a factor of 2 reads 4 or 1, an inverted ratio 0.5
        status, printed = self.run_text(GOOD)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(self.figure(printed), 2.0, delta=1e-6)

    def test_largest_and_smallest_in_either_order(self):
        for crossovers in ([5, 7, 11, 13], [13, 11, 7, 5], [7, 13, 5, 11], [11, 5, 13, 7]):
            with self.subTest(crossovers=crossovers):
                status, printed = self.run_values(crossovers)
                self.assertEqual(status, 0)
                self.assertAlmostEqual(self.figure(printed), 13 / 5, delta=1e-6)

    def test_equal_crossovers_read_one(self):
        status, printed = self.run_values([18, 18, 18, 18])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(self.figure(printed), 1.0, delta=1e-6)

    def test_missing_file_fails(self):
        self.assertEqual(self.run_text(None), (1, ""))

    def test_missing_value_fails(self):
        text = "".join(line + "\n" for line in GOOD.splitlines() if not line.startswith("ugf_90_mhz"))
        self.assertEqual(self.run_text(text), (1, ""))

    def test_missing_hand_over_level_fails(self):
        text = "".join(line + "\n" for line in GOOD.splitlines() if not line.startswith("handover_v"))
        self.assertEqual(self.run_text(text), (1, ""))

    def test_garbled_value_fails(self):
        for garbled in ("ugf_50_mhz 2.0e+01.3", "ugf_50_mhz nan", "ugf_50_mhz",
                        "ugf_50_mhz = 2.0e+01", "ugf_50 2.0e+01"):
            with self.subTest(line=garbled):
                text = GOOD.replace("ugf_50_mhz 2.000000e+01", garbled)
                self.assertEqual(self.run_text(text), (1, ""))

    def test_non_positive_value_fails(self):
        for value in ("0.000000e+00", "-2.000000e+01"):
            with self.subTest(value=value):
                text = GOOD.replace("ugf_handover_mhz 1.200000e+01", "ugf_handover_mhz " + value)
                self.assertEqual(self.run_text(text), (1, ""))

    def test_repeated_name_fails(self):
        self.assertEqual(self.run_text(GOOD + "ugf_10_mhz 1.000000e+01\n"), (1, ""))

    def test_post_script_reads_the_run_folder(self):
        (self.folder / ugf_spread.FILE).write_text(GOOD)
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "ugf_spread.py")],
                                env=dict(os.environ, SIGNOFF_DIR=str(self.folder)),
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0)
        self.assertAlmostEqual(self.figure(result.stdout), 2.0, delta=1e-6)

    def test_post_script_without_run_folder_fails(self):
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "ugf_spread.py")],
                                env=env, capture_output=True, text=True, cwd=self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
