# ============================================================================
# test_logic.py: controller testbench and reset test on planted copies
# ============================================================================
import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


class LogicBench(unittest.TestCase):

    # The bench runs on a copy of the sources, so a patch never reaches the
    # product.
    def run_copy(self, patch=None, remove=()):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        copy = pathlib.Path(temporary.name)
        for folder in ("rtl", "model", "tests/logic"):
            shutil.copytree(ROOT / folder, copy / folder)
        if patch:
            subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / patch)],
                           cwd=copy, check=True)
        for name in remove:
            (copy / name).unlink()
        environment = dict(os.environ, SIGNOFF_DIR=str(copy / "out"))
        return subprocess.run(["sh", "tests/logic/run.sh"], cwd=copy, env=environment,
                              capture_output=True, text=True)

    def figure(self, result, name):
        values = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        self.assertEqual(len(values), 1, result.stdout + result.stderr)
        return int(values[0])

    def test_clean_source(self):
        result = self.run_copy()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.figure(result, "failures"), 0)
        self.assertEqual(self.figure(result, "unknown_outputs"), 0)
        self.assertNotIn("never ran", result.stdout)

    def test_break_one_cycle(self):
        result = self.run_copy("break_one_cycle.patch")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater(self.figure(result, "failures"), 0)
        self.assertRegex(result.stdout, r"(?m)^failed: break_gap at \d+\.\d+ ns$")
        self.assertEqual(self.figure(result, "unknown_outputs"), 0)

    def test_ret_held_on_release(self):
        result = self.run_copy("ret_held_on_release.patch")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater(self.figure(result, "failures"), 0)
        self.assertRegex(result.stdout, r"(?m)^failed: pair_exit at \d+\.\d+ ns$")
        self.assertEqual(self.figure(result, "unknown_outputs"), 0)

    def test_register_not_reset(self):
        result = self.run_copy("register_not_reset.patch")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.figure(result, "unknown_outputs"), 4)
        for index in range(4):
            self.assertIn(f"unknown: tr_q[{index}]", result.stdout)

    def test_missing_model(self):
        result = self.run_copy(remove=["model/goats_model.sv"])
        self.assertNotEqual(result.returncode, 0)
        self.assertNotRegex(result.stdout, r"(?m)^(failures|unknown_outputs) = ")

    def test_broken_testbench(self):
        result = self.run_copy(remove=["tests/logic/goats_reset_tb.sv"])
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
