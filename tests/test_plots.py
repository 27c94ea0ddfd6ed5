import importlib.util
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "gen" / "plots.py"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURES = ["foldback", "regulation", "loopgain", "noise", "psrr", "startup", "loadstep"]

# the plots need matplotlib, which Debian installs for the system's Python
PLOT_PYTHON = os.environ.get("PLOT_PYTHON", "/usr/bin/python3")

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

# settled output of the system bench in each interval, all unequal
LEVELS = {"start": 1.8041, "load_vdd": 1.8013, "load_low": 1.7978, "load_high": 1.8023,
          "load_back": 1.8012, "idle_vdd": 1.8043, "idle_low": 1.8007, "idle_high": 1.8051}
SUPPLY = {"start": 3.3, "load_vdd": 3.3, "load_low": 2.3, "load_high": 3.6,
          "load_back": 3.3, "idle_vdd": 3.3, "idle_low": 2.3, "idle_high": 3.6}


def write(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def staircase():
    """Forced-output rows: 2.0 V to 0.675 ms, then 50 mV steps of 80 us, sampled every 10 us."""
    rows = []
    for k in range(0, 388):
        time = k * 10e-6
        if time < 0.675e-3:
            level = 2.0
        else:
            level = round(2.0 - 0.05 * (1 + int((time - 0.675e-3 + 1e-12) // 80e-6)), 6)
        current = 0.0 if level >= 1.8 else (0.045 if level > 0.8 else 0.015)

        # a spike at the start of each step, which the end of the step must not show
        if rows and level != rows[-1][1]:
            current += 0.01
        rows.append((time, level, level, current))
    return rows


def system_rows():
    rows = []
    for k in range(0, 3002):
        time = k * 10e-6
        name = "start"
        for window, (start, stop) in plots.SYSTEM_WINDOWS_S.items():
            if start - 1e-3 < time <= stop + 1e-12:
                name = window
        load = 0.02 if name.startswith("load") else 0.0
        rows.append((time, LEVELS[name], SUPPLY[name], load))
    return rows


def loop_rows():
    rows = []
    for k in range(0, 161):
        frequency = 10 ** (-1 + k / 20)
        gain = 1000 / (1 + 1j * frequency / 10) / (1 + 1j * frequency / 1e6)
        injected = -gain / (1 + gain)
        rows.append((frequency, frequency, injected.real, injected.imag, 0, 0, 0, 0, 0, 0))
    return rows


def make_runs(root):
    frequencies = [10 ** (1 + k / 20) for k in range(81)]
    for corner in CORNERS:
        write(root / "foldback" / f"{corner}_vdd_3.3" / "foldback.txt",
              ["time", "v(force)", "v(vout)", "iout"], staircase())
        write(root / "system" / corner / "system.txt",
              ["time", "v(vout)", "v(xb.vin)", "@iload[current]"], system_rows())
        write(root / "noise" / corner / "noise_density.txt", ["frequency", "onoise_spectrum"],
              [(f, 1e-7 * (1 + 100 / f)) for f in frequencies])
        write(root / "psrr" / corner / "psrr.txt", ["frequency", "rejection"],
              [(f, 50.0 - f / 1e4) for f in frequencies])
        write(root / "startup" / corner / "startup_90ohm.txt", ["time", "v(vout)", "v(vin)"],
              [(k * 1e-5, min(1.8, k * 0.02), min(3.3, k * 0.033)) for k in range(300)])
    for load in ["0", "20m"]:
        for esr in ["10m", "100m"]:
            write(root / "stability" / "tt" / f"stb_load_{load}_esr_{esr}.txt",
                  plots.loop_gain_module().COLUMNS, loop_rows())


class Measurements(unittest.TestCase):
    def test_window_mean(self):
        times = [0.0, 1.0, 2.0, 4.0]
        self.assertAlmostEqual(plots.window_mean(times, times, 0.5, 3.5), 2.0)
        self.assertAlmostEqual(plots.window_mean(times, [0, 0, 2, 2], 1.0, 2.0), 1.0)
        self.assertAlmostEqual(plots.window_mean(times, [0, 0, 2, 2], 2.0, 4.0), 2.0)
        with self.assertRaises(plots.PlotError):
            plots.window_mean(times, times, 3.0, 5.0)

    def test_settled_points(self):
        points = plots.settled_points(list(zip(*system_rows())))
        for name, (vin, load, vout) in points.items():
            self.assertAlmostEqual(vout, LEVELS[name], places=9, msg=name)
            self.assertAlmostEqual(vin, SUPPLY[name], places=9, msg=name)
            self.assertAlmostEqual(load, 0.02 if name.startswith("load") else 0.0, places=12)

    def test_step_ends(self):
        points = plots.step_ends(list(zip(*staircase())))
        self.assertEqual(len(points), 41)
        self.assertEqual(points[0], (2.0, 0.0))
        self.assertEqual(points[12], (1.4, 0.045))
        self.assertEqual(points[-1], (0.0, 0.015))
        self.assertEqual([round(point[0], 6) for point in points],
                         [round(2.0 - 0.05 * k, 6) for k in range(41)])

    def test_read_columns(self):
        with tempfile.TemporaryDirectory(prefix="plots_") as folder:
            path = Path(folder) / "a.txt"
            names = ["time", "v(vout)"]
            cases = {
                "header": " time v(out)\n 0 1\n 1 2\n",
                "fields": " time v(vout)\n 0 1\n 1\n",
                "number": " time v(vout)\n 0 1\n 1 x\n",
                "finite": " time v(vout)\n 0 1\n 1 nan\n",
                "truncated": " time v(vout)\n 0 1\n 1 2",
                "order": " time v(vout)\n 1 1\n 0 2\n",
                "stalled": " time v(vout)\n 1 1\n 1 2\n",
                "short": " time v(vout)\n 0 1\n",
            }
            for name, text in cases.items():
                with self.subTest(name):
                    path.write_text(text)
                    with self.assertRaises(plots.PlotError):
                        plots.read_columns(path, names)
            path.write_text(" time v(vout)\n 0 1\n 1 2\n")
            self.assertEqual(plots.read_columns(path, names), [[0.0, 1.0], [1.0, 2.0]])
            path.write_text(" time v(vout)\n 0 1\n 1 2\n 1 3\n 2 4\n")
            self.assertEqual(plots.read_columns(path, names)[0], [0.0, 1.0, 1.0, 2.0])
            with self.assertRaises(plots.PlotError):
                plots.read_columns(Path(folder) / "absent.txt", names)


class Pictures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="plots_")
        self.runs = Path(self.folder.name) / "spec"
        self.out = Path(self.folder.name) / "plots"
        make_runs(self.runs)

    def tearDown(self):
        self.folder.cleanup()

    def plot(self):
        return subprocess.run([PLOT_PYTHON, str(SCRIPT), str(self.runs), str(self.out),
                               "--run", "r1"], capture_output=True, text=True, timeout=300)

    def test_all_plots(self):
        result = self.plot()
        self.assertEqual(result.returncode, 0, result.stderr)
        for name in FIGURES:
            self.assertTrue((self.out / f"{name}.png").stat().st_size > 1000, name)
        line = re.search(r"^regulation tt load_low: vin (\S+) V, load (\S+) mA, vout (\S+) V$",
                         result.stdout, re.M)
        self.assertEqual([float(value) for value in line.groups()], [2.3, 20.0, 1.7978])

    def test_missing_file_fails(self):
        self.assertEqual(self.plot().returncode, 0)
        (self.runs / "noise" / "ss_hot" / "noise_density.txt").unlink()
        result = self.plot()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("noise_density.txt: missing", result.stderr)
        self.assertFalse((self.out / "noise.png").exists())
        self.assertTrue((self.out / "psrr.png").exists())

    def test_garbled_file_fails(self):
        path = self.runs / "foldback" / "tt_vdd_3.3" / "foldback.txt"
        path.write_text(path.read_text().replace("v(force)", "v(forced)"))
        result = self.plot()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("foldback.txt: header", result.stderr)
        self.assertFalse((self.out / "foldback.png").exists())

    def test_missing_stability_case_fails(self):
        (self.runs / "stability" / "tt" / "stb_load_20m_esr_100m.txt").unlink()
        result = self.plot()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("stb_load_20m_esr_100m.txt: missing", result.stderr)


if __name__ == "__main__":
    unittest.main()
