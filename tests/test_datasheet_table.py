import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "gen" / "datasheet_table.py"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

LIMITS = """
kind = "models"
kit = "sky130"

[[spec]]
name = "noise_max"
figure = "noise.vn_uvrms"
max = 120
unit = "uVrms"
about = "output noise"

[[spec]]
name = "gain_min"
figure = "blk_ota.dc_gain_db"
min = 50
unit = "dB"
about = "amplifier gain"

[[spec]]
name = "ratio_window"
figure = "blk_divider.ratio"
min = 0.6
max = 0.7
about = "divider ratio"

[[spec]]
name = "model_agreement"
figure = "model.ilim_error_pct"
max = 10
unit = "%"
about = "model against transistors"

[[spec]]
name = "controller_bench"
figure = "controller_bench.failures"
max = 0
about = "failed checks"
"""

CONFIG = """
[[cell]]
name = "ldo_core"
extracted = "build/layout/ldo_core_merged.spice"

[[bench]]
name = "noise"
deck = "bench/noise.spice"

[[bench]]
name = "blk_ota"
deck = "bench/blocks/ota.spice"

[[bench]]
name = "blk_divider"
deck = "bench/blocks/divider.spice"

[[spec]]
name = "own_psrr"
figure = "noise.vn_uvrms"
min = 10
unit = "uVrms"
stretch = true
about = "a project row"
"""

HEADER = "row,where,value,unit,netlist\n"


def sense_log(folder, short=50.0):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        f"sense_short_ua = {short:.6e}\nsense_limit_ua = 1.8e+02\n"
        "sense_release_ua = 2.4e+03\npass_leak_ua = 8.0e-04\n")


class DatasheetTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="datasheet_")
        self.root = Path(self.folder.name)
        (self.root / "limits.toml").write_text(LIMITS)
        (self.root / "config.toml").write_text(CONFIG)
        (self.root / "pending").write_text("ldo:spec:model_agreement   not built\n")

    def tearDown(self):
        self.folder.cleanup()

    def run_table(self, values, extra=()):
        (self.root / "values.csv").write_text(values)
        output = self.root / "table.inc"
        result = subprocess.run(
            [sys.executable, str(SCRIPT), str(self.root / "values.csv"),
             str(self.root / "limits.toml"), str(self.root / "config.toml"), str(output),
             "--run", "r1", "--pending", str(self.root / "pending"), *extra],
            capture_output=True, text=True, timeout=60)
        return result, output

    def row(self, text, name):
        lines = text.split(f"   * - ``{name}``\n", 1)[1].split("   * -", 1)[0]
        return [line[6:].strip() for line in lines.splitlines()]

    def values(self, noise, gain, ratio):
        lines = [HEADER]
        lines += [f"noise_max,{corner},{value},uVrms,schematic\n"
                  for corner, value in zip(CORNERS, noise)]
        lines += [f"gain_min,{corner},{value},dB,schematic\n"
                  for corner, value in zip(CORNERS, gain)]
        lines += [f"ratio_window,{corner},{value},,schematic\n"
                  for corner, value in zip(CORNERS, ratio)]
        lines += [f"own_psrr,{corner},{value},uVrms,schematic\n"
                  for corner, value in zip(CORNERS, noise)]
        return "".join(lines)

    def test_worst_in_both_orders(self):
        for noise, gain, ratio, corners in [
                ([20, 31, 25, 22, 21], [55, 52, 60, 51, 58], [0.65, 0.61, 0.66, 0.68, 0.64],
                 ["ss_cold", "ff_cold", "ss_cold"]),
                ([21, 22, 25, 31, 20], [58, 51, 60, 52, 55], [0.64, 0.68, 0.66, 0.61, 0.65],
                 ["ff_cold", "ss_cold", "ff_cold"])]:
            result, output = self.run_table(self.values(noise, gain, ratio))
            self.assertEqual(result.returncode, 0, result.stderr)
            text = output.read_text()
            self.assertEqual(self.row(text, "noise_max")[2:4], ["31 uVrms", corners[0]])
            self.assertEqual(self.row(text, "gain_min")[2:4], ["51 dB", corners[1]])
            self.assertEqual(self.row(text, "ratio_window")[2:4], ["0.61", corners[2]])

    def test_columns(self):
        result, output = self.run_table(self.values([20, 31, 25, 22, 21], [55, 52, 60, 51, 58],
                                                    [0.65, 0.75, 0.66, 0.68, 0.64]))
        self.assertEqual(result.returncode, 0, result.stderr)
        text = output.read_text()
        self.assertEqual(self.row(text, "noise_max"),
                         ["output noise", "at most 120 uVrms", "31 uVrms", "ss_cold",
                          "extracted core", "r1", "met"])
        self.assertEqual(self.row(text, "gain_min")[4], "schematic")
        self.assertEqual(self.row(text, "ratio_window")[1:4], ["0.6 to 0.7", "0.75", "ss_cold"])
        self.assertEqual(self.row(text, "ratio_window")[6], "missed")
        self.assertEqual(self.row(text, "model_agreement")[2:7],
                         ["", "", "model", "", "not measured, pending"])
        self.assertEqual(self.row(text, "controller_bench")[4], "logic")
        self.assertEqual(self.row(text, "own_psrr")[6], "met (stretch)")
        self.assertLess(text.index("Rows of the specification"), text.index("``own_psrr``"))

    def test_sense_readings(self):
        runs = self.root
        for corner, short in zip(CORNERS, [50, 46, 43, 44, 53]):
            sense_log(runs / "lsense" / f"{corner}_vdd_3.3", short)
        sense = self.root / "sense.inc"
        result, _ = self.run_table(self.values([20] * 5, [55] * 5, [0.65] * 5),
                                   ["--sense-out", str(sense)])
        self.assertEqual(result.returncode, 0, result.stderr)
        text = sense.read_text()
        self.assertIn("   * - short-circuit pair (I_pair)\n     - 0.3 V\n     - 3.3 V\n"
                      "     - 50\n     - 46\n     - 43\n     - 44\n     - 53\n", text)

    def test_sense_log_missing(self):
        sense_log(self.root / "lsense" / "tt_vdd_3.3")
        result, _ = self.run_table(self.values([20] * 5, [55] * 5, [0.65] * 5),
                                   ["--sense-out", str(self.root / "sense.inc")])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ss_cold_vdd_3.3", result.stderr)

    def test_bad_inputs_fail(self):
        good = self.values([20] * 5, [55] * 5, [0.65] * 5)
        cases = {
            "header": good.replace("row,where", "name,where"),
            "value": good.replace("noise_max,tt,20,", "noise_max,tt,twenty,"),
            "fields": good.replace("noise_max,tt,20,uVrms,schematic", "noise_max,tt,20"),
            "not finite": good.replace("noise_max,tt,20,", "noise_max,tt,nan,"),
            "unknown row": good + "other_row,tt,1,,schematic\n",
            "unit": good.replace("noise_max,tt,20,uVrms", "noise_max,tt,20,mVrms"),
            "empty": "",
        }
        for name, values in cases.items():
            with self.subTest(name):
                result, output = self.run_table(values)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("datasheet_table:", result.stderr)
                self.assertFalse(output.exists())

    def test_missing_values_fail(self):
        result = subprocess.run(
            [sys.executable, str(SCRIPT), str(self.root / "absent.csv"),
             str(self.root / "limits.toml"), str(self.root / "config.toml"),
             str(self.root / "table.inc"), "--run", "r1"],
            capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("absent.csv", result.stderr)


if __name__ == "__main__":
    unittest.main()
