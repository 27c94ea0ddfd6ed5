import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "gen" / "release_mismatch_record.py"
CONFIGS = [ROOT / "signoff" / "ldo.limits.toml", ROOT / "signoff" / "ldo.toml"]
RELEASE = ["short_peak_pct", "short_settled_pct", "overload_peak_pct", "overload_settled_pct",
           "pass_off_peak_pct", "pass_off_settled_pct"]


def write_runs(root, peak=lambda number: 2.0, iq=lambda number: 18.0, skip=None):
    for number in range(31):
        name = "ff_hot" if number == 0 else f"ff_hot_sample_{number}"
        quiescent = root / "spec" / "quiescent" / name
        quiescent.mkdir(parents=True)
        (quiescent / "run.log").write_text(f"iq_ua = {iq(number):.6e}\nvout_drift_mv = 0.000000e+00\n")
        if number == skip:
            continue
        release = root / "spec" / "overload_release" / name
        release.mkdir(parents=True)
        values = {figure: 1.0 for figure in RELEASE}
        values["overload_peak_pct"] = peak(number)
        (release / "run.log").write_text("".join(f"{key} = {value:.6e}\n" for key, value in values.items()))


def run(root):
    output = root / "record.rst"
    result = subprocess.run([sys.executable, str(SCRIPT), str(root), str(output)] + [str(c) for c in CONFIGS],
                            capture_output=True, text=True, timeout=60)
    return result, output


class ReleaseMismatchRecord(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="release_")
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_all_samples_inside(self):
        write_runs(self.root)
        result, output = run(self.root)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("30 samples at ff_hot", result.stdout)
        self.assertIn("0 missing a row", result.stdout)
        self.assertIn("none", output.read_text())

    def test_misses_are_listed(self):
        write_runs(self.root, peak=lambda number: 3.4 if number == 7 else 2.0,
                   iq=lambda number: 21.0 if number == 12 else 18.0)
        result, output = run(self.root)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("2 missing a row", result.stdout)
        self.assertIn("sample 7: overload_removed_peak 3.4", result.stdout)
        self.assertIn("sample 12: quiescent_current_all_corners 21", result.stdout)

    def test_missing_run_fails(self):
        write_runs(self.root, skip=5)
        result, output = run(self.root)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ff_hot_sample_5", result.stderr)
        self.assertFalse(output.exists())

    def test_unreadable_value_fails(self):
        write_runs(self.root)
        log = self.root / "spec" / "quiescent" / "ff_hot_sample_3" / "run.log"
        log.write_text("iq_ua = nan\nvout_drift_mv = 0\n")
        result, output = run(self.root)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("non-finite", result.stderr)


if __name__ == "__main__":
    unittest.main()
