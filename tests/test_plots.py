# ============================================================================
# test_plots.py: plot readers against known curves and broken files
# ============================================================================
import math
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "plots"))

import plots  # noqa: E402

# Synthetic tap step: clock edge at 400 ns, the pad starts 100 ns later
# with one pole, so it settles to 0.1% after 100 ns + tau ln(1000).
EDGE_NS        = 400.0
DELAY_NS       = 100.0
TAU_NS         = 30.0
MODEL_TAU_NS   = 40.0
MODEL_EDGE_NS  = 4950.0
TAP10, TAP90   = 0.33, 2.97


def one_pole(time_ns, start_ns, tau_ns):
    if time_ns < start_ns:
        return TAP10
    return TAP90 + (TAP10 - TAP90) * math.exp(-(time_ns - start_ns) / tau_ns)


def settle_ns(tau_ns):
    return DELAY_NS + tau_ns * math.log(1000)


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


class ModelRuns(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)
        (self.folder / "header.spice").write_text("* header\n.param vdd=1.0\n.param vddl=1.2\n")

    # linearity sweep

    def write_sweep(self, pad):
        lines = [f"{0.001 * step:.6f} {pad(0.001 * step):.9f}" for step in range(1001)]
        path = self.folder / "linearity_tt.txt"
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_clip_and_bump_against_the_line(self):
        # The pad follows the input and clips at 0.9 V, with a bump of
        # +100 uV at 0.2 V inside the readable range (0 to 0.75 V).
        def pad(level):
            return min(level, 0.9) + (1e-4 if abs(level - 0.2) < 1e-7 else 0.0)
        sweep = plots.read_linearity("tt", self.write_sweep(pad), self.folder)
        self.assertEqual(sweep["supply"], 1.0)
        self.assertAlmostEqual(sweep["inl"], 1e-4, delta=2e-6)
        self.assertAlmostEqual(sweep["errors"][200], 1e-4, delta=2e-6)
        self.assertAlmostEqual(sweep["errors"][500], 0.0, delta=2e-6)
        self.assertAlmostEqual(sweep["errors"][-1], -0.1, delta=2e-6)

    def test_sweep_short_of_the_supply_fails(self):
        (self.folder / "header.spice").write_text(".param vdd=1.2\n.param vddl=1.2\n")
        with self.assertRaises(plots.PlotError):
            plots.read_linearity("tt", self.write_sweep(lambda level: level), self.folder)

    def test_missing_sweep_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_linearity("tt", self.folder / "linearity_slow.txt", self.folder)

    def test_garbled_sweep_fails(self):
        path = self.write_sweep(lambda level: level)
        path.write_text(path.read_text().replace("0.500000 0.500000000", "0.500000 0.5x"))
        with self.assertRaises(plots.PlotError):
            plots.read_linearity("tt", path, self.folder)

    def test_missing_header_fails(self):
        path = self.write_sweep(lambda level: level)
        (self.folder / "header.spice").unlink()
        with self.assertRaises(plots.PlotError):
            plots.read_linearity("tt", path, self.folder)

    # tap step

    def write_tap(self, transistor_printed=None, model_printed=None):
        rows = []
        for step in range(1601):
            clock = min(1.2, max(0.0, 0.6 * (step - EDGE_NS + 1)))
            pad = one_pole(step, EDGE_NS + DELAY_NS, TAU_NS)
            vectors = [clock, 0, 0, 0, 0, pad, pad, TAP10, TAP90]
            rows.append(" ".join(f"{1e-9 * step:.10e} {value:.10e}" for value in vectors))
        (self.folder / "tap.txt").write_text("\n".join(rows) + "\n")

        lines = []
        for step in range(3800, 6151):
            pad = one_pole(step, MODEL_EDGE_NS + DELAY_NS, MODEL_TAU_NS)
            lines.append(f"{step:.3f} {pad:.9f} {pad:.9f}")
        lines.append(f"edge {MODEL_EDGE_NS:.3f}")
        (self.folder / "model_trace.txt").write_text("\n".join(lines) + "\n")

        if transistor_printed is None:
            transistor_printed = settle_ns(TAU_NS)
        if model_printed is None:
            model_printed = settle_ns(MODEL_TAU_NS)
        (self.folder / "command.log").write_text(
            f"settle_error_pct = 0\ntransistor_settle_ns = {transistor_printed:.6g}\n"
            f"model_settle_ns = {model_printed:.6g}\n")

    def test_known_steps_settle_from_their_edges(self):
        self.write_tap()
        step = plots.read_tap("tt", self.folder)
        self.assertAlmostEqual(step["transistors"]["settle_ns"], settle_ns(TAU_NS), delta=0.01)
        self.assertAlmostEqual(step["model"]["settle_ns"], settle_ns(MODEL_TAU_NS), delta=0.01)
        self.assertAlmostEqual(step["transistors"]["band"], 1e-3 * (TAP90 - TAP10), delta=1e-7)
        self.assertAlmostEqual(step["transistors"]["final"], TAP90, delta=1e-7)
        self.assertAlmostEqual(step["transistors"]["times_ns"][int(EDGE_NS)], 0.0, delta=1e-6)
        self.assertAlmostEqual(step["model"]["times_ns"][0], 3800 - MODEL_EDGE_NS, delta=1e-6)

    def test_printed_figures_swapped_fail(self):
        self.write_tap(transistor_printed=settle_ns(MODEL_TAU_NS), model_printed=settle_ns(TAU_NS))
        with self.assertRaises(plots.PlotError):
            plots.read_tap("tt", self.folder)

    def test_trace_of_another_step_fails(self):
        self.write_tap(model_printed=2 * settle_ns(MODEL_TAU_NS))
        with self.assertRaises(plots.PlotError):
            plots.read_tap("tt", self.folder)

    def test_missing_transistor_table_fails(self):
        self.write_tap()
        (self.folder / "tap.txt").unlink()
        with self.assertRaises(plots.PlotError):
            plots.read_tap("tt", self.folder)

    def test_garbled_model_trace_fails(self):
        self.write_tap()
        path = self.folder / "model_trace.txt"
        path.write_text(path.read_text().replace("5000.000 ", "5000.000 bus "))
        with self.assertRaises(plots.PlotError):
            plots.read_tap("tt", self.folder)

    def test_missing_printed_figure_fails(self):
        self.write_tap()
        (self.folder / "command.log").write_text("settle_error_pct = 0\n")
        with self.assertRaises(plots.PlotError):
            plots.read_tap("tt", self.folder)


if __name__ == "__main__":
    unittest.main()
