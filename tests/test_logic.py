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


# Each case is a copy of the sources, so a patch never reaches the product.
CASES = {
    "clean":               {},
    "break_one_cycle":     {"patch": "break_one_cycle.patch"},
    "ret_held_on_release": {"patch": "ret_held_on_release.patch"},
    "register_not_reset":  {"patch": "register_not_reset.patch"},
    "missing_model":       {"remove": ["model/goats_model.sv"]},
    "broken_testbench":    {"remove": ["tests/logic/goats_reset_tb.sv"]},
}


class LogicBench(unittest.TestCase):

    # Every copy starts at once, since one bench takes minutes and the cases
    # do not depend on each other.
    @classmethod
    def setUpClass(cls):
        cls.temporary = tempfile.TemporaryDirectory()
        cls.running = {}
        for name, case in CASES.items():
            copy = pathlib.Path(cls.temporary.name) / name
            for folder in ("rtl", "model", "tests/logic"):
                shutil.copytree(ROOT / folder, copy / folder)
            if "patch" in case:
                subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / case["patch"])],
                               cwd=copy, check=True)
            for removed in case.get("remove", []):
                (copy / removed).unlink()
            environment = dict(os.environ, SIGNOFF_DIR=str(copy / "out"))
            cls.running[name] = subprocess.Popen(["sh", "tests/logic/run.sh"], cwd=copy,
                                                 env=environment, stdout=subprocess.PIPE,
                                                 stderr=subprocess.PIPE, text=True)

    @classmethod
    def tearDownClass(cls):
        for process in cls.running.values():
            if process.poll() is None:
                process.kill()
            process.communicate()
        cls.temporary.cleanup()

    def run_copy(self, name):
        process = self.running[name]
        stdout, stderr = process.communicate()
        return subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)

    def figure(self, result, name):
        values = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        self.assertEqual(len(values), 1, result.stdout + result.stderr)
        return int(values[0])

    def test_clean_source(self):
        result = self.run_copy("clean")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.figure(result, "failures"), 0)
        self.assertEqual(self.figure(result, "unknown_outputs"), 0)
        self.assertNotIn("never ran", result.stdout)

    def test_break_one_cycle(self):
        result = self.run_copy("break_one_cycle")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater(self.figure(result, "failures"), 0)
        self.assertRegex(result.stdout, r"(?m)^failed: break_gap at \d+\.\d+ ns$")
        self.assertEqual(self.figure(result, "unknown_outputs"), 0)

    def test_ret_held_on_release(self):
        result = self.run_copy("ret_held_on_release")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater(self.figure(result, "failures"), 0)
        self.assertRegex(result.stdout, r"(?m)^failed: pair_exit at \d+\.\d+ ns$")
        self.assertEqual(self.figure(result, "unknown_outputs"), 0)

    def test_register_not_reset(self):
        result = self.run_copy("register_not_reset")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.figure(result, "unknown_outputs"), 4)
        for index in range(4):
            self.assertIn(f"unknown: tr_q[{index}]", result.stdout)

    def test_missing_model(self):
        result = self.run_copy("missing_model")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotRegex(result.stdout, r"(?m)^(failures|unknown_outputs) = ")

    def test_broken_testbench(self):
        result = self.run_copy("broken_testbench")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
