import contextlib
import io
import math
import os
import stat
import subprocess
import sys
import tempfile
import textwrap
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import jtol_sweep  # noqa: E402
import plot_eye  # noqa: E402
import plot_jtol  # noqa: E402

RUN_LOG = textwrap.dedent("""\
    lock_band = 12
    lock_fine = 132
    noise_mv = 0.6727
    rj_ps = 2.83
    dj_ps = 30.00
""")

# A model program that answers jtol with a known curve, 0.2 UIpp times 10 MHz over the frequency,
# capped at 5 UIpp, and fails at 1 MHz when asked to.
FAKE_MODEL = textwrap.dedent("""\
    #!{python}
    import sys
    arguments = sys.argv[1:]
    mhz = float(arguments[arguments.index("--mhz") + 1])
    if {fail_at_1mhz} and abs(mhz - 1.0) < 1e-9:
        print("the loop lost lock", file=sys.stderr)
        sys.exit(1)
    uipp = min(5.0, 2.0 / mhz) if mhz < 50 else 0.0
    print("jtol_uipp = %g" % uipp)
    print("jtol_capped = %d" % (uipp == 5.0))
""")


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        return path


# STATISTICAL EYE CSV FILES

class StatisticalEyeFiles(Folder):
    def contour_rows(self):
        rows = ["phase_ui,level_mv,ber_log10"]
        for phase in (-0.5, 0.0, 0.5):
            for level in (-100.0, 0.0, 100.0):
                rows.append(f"{phase},{level},{-abs(level) / 10 - (0.5 - abs(phase)) * 10:.3f}")
        return rows

    def test_contour_grid(self):
        path = self.write("contour.csv", "\n".join(self.contour_rows()) + "\n")
        phases, levels, grid = plot_eye.read_contour(path)
        self.assertEqual(list(phases), [-0.5, 0.0, 0.5])
        self.assertEqual(list(levels), [-100.0, 0.0, 100.0])
        self.assertAlmostEqual(grid[0, 1], -15.0)
        self.assertAlmostEqual(grid[1, 1], -5.0)

    def test_contour_any_order_and_zero_ber(self):
        rows = self.contour_rows()
        rows = [rows[0]] + list(reversed(rows[1:]))
        rows[5] = "0.0,0.0,-inf"
        phases, levels, grid = plot_eye.read_contour(self.write("contour.csv", "\n".join(rows)))
        self.assertEqual(grid[1, 1], -math.inf)

    def test_contour_hole_fails(self):
        rows = self.contour_rows()
        del rows[4]
        with self.assertRaisesRegex(plot_eye.InputError, "do not fill a grid"):
            plot_eye.read_contour(self.write("contour.csv", "\n".join(rows)))

    def test_contour_repeat_fails(self):
        rows = self.contour_rows()
        rows[4] = rows[3]
        with self.assertRaisesRegex(plot_eye.InputError, "appear twice"):
            plot_eye.read_contour(self.write("contour.csv", "\n".join(rows)))

    def test_contour_garbled_fails(self):
        for bad, phrase in (("0.0,abc,-3", "not a number"), ("0.0,0.0", "2 fields, not 3"),
                            ("0.0,0.0,nan", "NaN or \\+inf"), ("-inf,0.0,-3", "only the BER")):
            rows = self.contour_rows()
            rows[5] = bad
            with self.assertRaisesRegex(plot_eye.InputError, phrase):
                plot_eye.read_contour(self.write("contour.csv", "\n".join(rows)))

    def test_contour_header_fails(self):
        rows = self.contour_rows()
        rows[0] = "phase_ui,ber_log10,level_mv"
        with self.assertRaisesRegex(plot_eye.InputError, "first line"):
            plot_eye.read_contour(self.write("contour.csv", "\n".join(rows)))

    def test_bathtub(self):
        path = self.write("bathtub.csv", "phase_ui,ber_log10\n-0.5,-1\n0,-20.5\n0.5,-1\n")
        phases, values = plot_eye.read_bathtub(path)
        self.assertEqual(list(phases), [-0.5, 0.0, 0.5])
        self.assertEqual(values[1], -20.5)

    def test_bathtub_faults(self):
        cases = (("", "first line"), ("phase_ui,ber_log10\n", "fewer than 2 rows"),
                 ("phase_ui,ber_log10\n0,-1\n-0.5,-2\n", "phase does not rise"),
                 ("phase_ui,ber_log10\n0,-1\n0.5,x\n", "not a number"),
                 ("phase_ui,ber_log10\n0,-1\n0.5,inf\n", "NaN or \\+inf"))
        for text, phrase in cases:
            with self.assertRaisesRegex(plot_eye.InputError, phrase):
                plot_eye.read_bathtub(self.write("bathtub.csv", text))

    def test_missing_files(self):
        for reader in (plot_eye.read_bathtub, plot_eye.read_contour):
            with self.assertRaisesRegex(plot_eye.InputError, "cannot open"):
                reader(os.path.join(self.folder.name, "none.csv"))

    def test_figures(self):
        path = self.write("command.log", "noise_mv = 0.5\nrj_ps = oops\n")
        with self.assertRaisesRegex(plot_eye.InputError, "rj_ps = oops is not a number"):
            plot_eye.read_figures(path, ("noise_mv", "rj_ps"))
        path = self.write("command.log", "noise_mv = 0.5\n")
        with self.assertRaisesRegex(plot_eye.InputError, "has no rj_ps"):
            plot_eye.read_figures(path, ("noise_mv", "rj_ps"))

    def test_plot_refuses_a_model_run_without_the_statistical_eye(self):
        self.write("lane/command.log", "".join(f"{name} = 1\n" for name in plot_eye.LANE_FIGURES))
        self.write("model/command.log", "")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "plot_eye.py"), "--run",
                                 os.path.join(self.folder.name, "lane"), "--model_run",
                                 os.path.join(self.folder.name, "model"), "--title", "t", "--out",
                                 os.path.join(self.folder.name, "eye.png")], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("model/command.log has no noise_mv", result.stderr)
        self.assertFalse(os.path.exists(os.path.join(self.folder.name, "eye.png")))


# JITTER TOLERANCE TABLE AND PLOT

class JitterToleranceSweep(Folder):
    def fake_model(self, fail_at_1mhz):
        path = self.write("nitideye_model", FAKE_MODEL.format(python=sys.executable,
                                                              fail_at_1mhz=fail_at_1mhz))
        os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
        return path

    def sweep(self, fail_at_1mhz=False, log=RUN_LOG):
        self.write("run/command.log", log)
        self.write("run/plant.txt", "corner = ss\n")
        table = os.path.join(self.folder.name, "jtol_ss.md")
        csv = os.path.join(self.folder.name, "jtol_ss.csv")
        arguments = ["--run", os.path.join(self.folder.name, "run"), "--model", self.fake_model(fail_at_1mhz),
                     "--corner", "ss", "--command", "make jtol CORNER=ss", "--table", table, "--csv", csv]
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            code = jtol_sweep.main(arguments)
        return code, table, csv

    def test_points(self):
        points = jtol_sweep.sweep_points()
        self.assertEqual(len(points), 13)
        self.assertEqual(points[0], 0.1)
        self.assertEqual(points[-1], 100.0)
        self.assertIn(10.0, points)

    def test_sweep(self):
        code, table, csv = self.sweep()
        self.assertEqual(code, 0)
        with open(table) as handle:
            text = handle.read()
        self.assertTrue(text.startswith("Generated by `make jtol CORNER=ss` (scripts/jtol_sweep.py)"))
        self.assertIn("| 10 | 0.200 | specification: at least 0.3 UIpp |", text)
        self.assertIn("| 0.1 | 5.000 | search reached its largest amplitude", text)
        self.assertIn("| 100 | 0.000 | the search's smallest amplitude already fails |", text)
        points = plot_jtol.read_points(csv)
        self.assertEqual(len(points), 13)
        self.assertEqual(points[8], (10.0, 0.2, False))
        self.assertTrue(points[0][2])

    def test_failed_point_is_recorded(self):
        code, table, csv = self.sweep(fail_at_1mhz=True)
        self.assertEqual(code, 1)
        with open(table) as handle:
            text = handle.read()
        self.assertIn("| 1 | failed | exit 1: the loop lost lock |", text)
        self.assertIn("1 of 13 points failed", text)
        self.assertFalse(os.path.exists(csv))

    def test_run_without_figures_fails(self):
        code, table, csv = self.sweep(log="lock_band = 12\n")
        self.assertEqual(code, 1)
        self.assertFalse(os.path.exists(table))

    def test_garbled_output_fails(self):
        with self.assertRaisesRegex(jtol_sweep.InputError, "is not a finite number"):
            jtol_sweep.read_figures("jtol_uipp = nan\njtol_capped = 0\n", ("jtol_uipp", "jtol_capped"), "out")
        with self.assertRaisesRegex(jtol_sweep.InputError, "has no jtol_capped"):
            jtol_sweep.read_figures("jtol_uipp = 0.4\n", ("jtol_uipp", "jtol_capped"), "out")

    def test_plot_points_faults(self):
        cases = (("", "first line"), ("mhz,uipp,capped\n1,0.5,0\n", "fewer than 2 points"),
                 ("mhz,uipp,capped\n1,0.5,0\n0.5,1,0\n", "does not rise"),
                 ("mhz,uipp,capped\n1,0.5,0\n2,-1,0\n", "tolerance not negative"),
                 ("mhz,uipp,capped\n1,0.5,0\n2,0,1\n", "cannot be capped"),
                 ("mhz,uipp,capped\n1,0.5,0\n2,1,2\n", "not 0 or 1"),
                 ("mhz,uipp,capped\n1,0.5,0\n2,1\n", "2 fields, not 3"),
                 ("mhz,uipp,capped\n1,0.5,0\n2,x,0\n", "not a number"))
        for text, phrase in cases:
            with self.assertRaisesRegex(plot_jtol.InputError, phrase):
                plot_jtol.read_points(self.write("points.csv", text))

    def test_plot_draws(self):
        _, _, csv = self.sweep()
        out = os.path.join(self.folder.name, "jtol.png")
        self.assertEqual(plot_jtol.main(["--csv", csv, "--title", "test", "--out", out]), 0)
        self.assertGreater(os.path.getsize(out), 1000)


if __name__ == "__main__":
    unittest.main()
