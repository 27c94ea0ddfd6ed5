import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "gen" / "limit_mismatch_record.py"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def write_log(folder, ilim, isc):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        "Circuit: current limit\n"
        f"ilim_ma = {ilim:.6e}\n"
        f"isc_ma = {isc:.6e}\n"
        f"isc_ratio = {isc / ilim:.6e}\n")


def make_runs(root, sample_ilim=lambda corner, number: 40.0 + number,
              sample_isc=lambda corner, number: 16.0):
    for corner in CORNERS:
        runs = root / f"limit_mismatch_{corner}" / "spec" / "limit"
        write_log(runs / f"{corner}_vdd_3.3", 45.0, 17.0)
        for number in range(1, 31):
            write_log(runs / f"{corner}_vdd_3.3_sample_{number}",
                      sample_ilim(corner, number), sample_isc(corner, number))


def run(root):
    output = root / "record.rst"
    result = subprocess.run([sys.executable, str(SCRIPT), str(root), str(output)],
                            capture_output=True, text=True, timeout=60)
    return result, output


class LimitMismatchRecord(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="mismatch_")
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_known_samples(self):
        make_runs(self.root)
        result, output = run(self.root)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("150 samples, 0 outside the window", result.stdout)
        text = output.read_text()
        self.assertIn("41.0 / 16.0 / 0.390", text)
        self.assertIn("70.0 / 16.0 / 0.229", text)
        self.assertIn("8.80 / 0.00 / 0.0483", text)

    def test_least_and_greatest_in_both_orders(self):
        make_runs(self.root, sample_ilim=lambda corner, number: 71.0 - number)
        result, output = run(self.root)
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = output.read_text().split("   * - ")
        least = next(row for row in rows if row.startswith("least"))
        greatest = next(row for row in rows if row.startswith("greatest"))
        self.assertIn("41.0 / 16.0 / 0.229", least)
        self.assertIn("70.0 / 16.0 / 0.390", greatest)

    def test_samples_outside_the_window_are_named(self):
        make_runs(self.root, sample_isc=lambda corner, number:
                  30.0 if (corner, number) == ("ff_cold", 7) else 16.0)
        result, _ = run(self.root)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("1 outside the window; ff_cold sample 7", result.stdout)

    def test_missing_sample_fails(self):
        make_runs(self.root)
        log = (self.root / "limit_mismatch_ss_hot" / "spec" / "limit"
               / "ss_hot_vdd_3.3_sample_12" / "run.log")
        log.unlink()
        result, output = run(self.root)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(output.exists())

    def test_garbled_value_fails(self):
        make_runs(self.root)
        log = (self.root / "limit_mismatch_tt" / "spec" / "limit"
               / "tt_vdd_3.3_sample_3" / "run.log")
        log.write_text(log.read_text().replace("isc_ma = 1.600000e+01", "isc_ma = 1.6e+0x"))
        result, _ = run(self.root)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unreadable", result.stderr)

    def test_missing_figure_fails(self):
        make_runs(self.root)
        log = (self.root / "limit_mismatch_ff_hot" / "spec" / "limit"
               / "ff_hot_vdd_3.3" / "run.log")
        log.write_text("ilim_ma = 4.5e+01\n")
        result, _ = run(self.root)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no isc_ma, isc_ratio", result.stderr)


if __name__ == "__main__":
    unittest.main()
