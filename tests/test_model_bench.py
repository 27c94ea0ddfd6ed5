import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import model_bench  # noqa: E402

REGIONS = {"vtn_v": 0.85, "vtp_v": 0.86, "blank_us": 300.0}
BANK = {"i_bank_ua": 181.3, "i_pair_ua": 50.5}
MIRROR = {"mirror_ratio_limit": 263.7, "mirror_ratio_short": 373.5}
LOOP = {
    "vout_0_v": 1.804, "vin_0_v": 3.3, "pg_0_v": 2.6, "iq_ua": 14.2, "divider_ratio": 0.6667,
    "divider_ua": 8.0, "loop_gain_0_db": 70.0, "pole_0_hz": 1.3, "vout_20_v": 1.801, "vin_20_v": 3.298,
    "pg_20_v": 2.1, "loop_gain_20_db": 71.0, "pole_20_hz": 39.0, "line_0_mv_per_v": 3.0,
    "line_20_mv_per_v": 3.5,
}


def tearDownModule():
    # unittest discovery compiles the imported bench into tb/ unless bytecode is off
    cache = ROOT / "tb" / "__pycache__"
    if cache.is_dir():
        shutil.rmtree(cache)


class Figures(unittest.TestCase):
    def test_print_lines_only(self):
        text = ("ilim_a              =  4.676958e-02 from=  2.5e-03 to=  3.0e-03\n"
                "ilim_ma = 4.6769580000e+01\n"
                "isc_ma = 1.850583e+01\n"
                "vtn_v = garbled\n"
                "isc_ma = 1.9e+01\n")
        figures = model_bench.parse_figures(text)
        self.assertEqual(figures, {"ilim_ma": 46.76958, "isc_ma": 19.0})

    def test_missing_or_not_a_number(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.require({"ilim_ma": 46.8}, ["ilim_ma", "isc_ma"], "test")
        with self.assertRaises(model_bench.BenchError):
            model_bench.require({"ilim_ma": float("nan")}, ["ilim_ma"], "test")

    def test_failures(self):
        text = ("Error: measure  vtn  find(AT) : out of interval\n"
                "Warning: Dynamic gmin stepping failed\n"
                "Error: no such vector ilim_a\n"
                "doAnalyses: TRAN:  Timestep too small\n"
                "simulation(s) aborted\n")
        self.assertEqual(model_bench.failures(text), ["Error: no such vector ilim_a",
                                                      "doAnalyses: TRAN:  Timestep too small",
                                                      "simulation(s) aborted"])


class Deck(unittest.TestCase):
    def test_cells_and_params(self):
        deck = ("title line\n.include bench/leaves.spice\n.include spice/ldo_analog.spice\n"
                ".param vdd=3.3 dvdd=1.8\nV1 a 0 {vdd}\n.control\nop\n.endc\n.end\n")
        text = model_bench.prepare_deck(deck, "/run/header.spice", "/run/cells.spice", {"vdd": 3.3, "dvdd": 1.62})
        lines = text.splitlines()
        self.assertEqual(lines[0], "title line")
        self.assertEqual(lines[1:3], [".include /run/header.spice", ".include /run/cells.spice"])
        self.assertEqual(lines[3], f".include {ROOT / 'spice/ldo_analog.spice'}")
        self.assertEqual(lines[lines.index(".control") - 1], ".param vdd=3.3 dvdd=1.62")

    def test_schematic_netlists_replaced_once(self):
        deck = ("title\n.include build/netlist/ldo_bias.spice\n.include build/netlist/ldo_core.spice\n"
                ".control\nop\n.endc\n.end\n")
        text = model_bench.prepare_deck(deck, "/h", "/n", {})
        self.assertEqual(text.count(".include"), 2)

    def test_leaf_keeps_its_netlists(self):
        deck = ("title\n.include build/netlist/ldo_bias.spice\n.include build/netlist/ldo_limiter.spice\n"
                ".control\nop\n.endc\n.end\n")
        lines = model_bench.prepare_deck(deck, "/h", "/n", {}, leaf=True).splitlines()
        self.assertEqual(lines[1:4], [".include /h", f".include {ROOT / 'build/netlist/ldo_bias.spice'}",
                                      f".include {ROOT / 'build/netlist/ldo_limiter.spice'}"])
        self.assertNotIn(".include /n", lines)

    def test_leaf_without_core(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.prepare_deck("title\n.include bench/leaves.spice\n.control\nop\n.endc\n", "/h", "/n", {},
                                     leaf=True)

    def test_malformed(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.prepare_deck("title\n.include bench/leaves.spice\nop\n.end\n", "/h", "/n", {"vdd": 3.3})
        with self.assertRaises(model_bench.BenchError):
            model_bench.prepare_deck("title\n.control\nop\n.endc\n", "/h", "/n", {})
        with self.assertRaises(model_bench.BenchError):
            model_bench.prepare_deck("", "/h", "/n", {})


class Parameters(unittest.TestCase):
    def test_limits(self):
        parameters = model_bench.limit_parameters(BANK, MIRROR)
        self.assertAlmostEqual(parameters["I_LIMIT"], 181.3e-6 * 263.7)
        self.assertAlmostEqual(parameters["I_SHORT"], 50.5e-6 * 373.5)

    def test_limits_not_positive(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.limit_parameters({**BANK, "i_pair_ua": 0.0}, MIRROR)
        with self.assertRaises(model_bench.BenchError):
            model_bench.limit_parameters(BANK, {**MIRROR, "mirror_ratio_limit": -1.0})

    def test_regions(self):
        parameters, notes = model_bench.region_parameters(REGIONS, BANK)
        self.assertEqual(set(parameters), {"V_TN", "V_TP", "BLANK_TIME"})
        self.assertEqual((parameters["V_TN"], parameters["V_TP"]), (0.85, 0.86))
        self.assertAlmostEqual(parameters["BLANK_TIME"], 300e-6)
        self.assertEqual(notes, [])

    def test_absent_regions(self):
        flat = {"i_bank_ua": 612.0, "i_pair_ua": 598.0}
        parameters, notes = model_bench.region_parameters({}, flat)
        self.assertEqual((parameters["V_TN"], parameters["V_TP"], parameters["BLANK_TIME"]), (0.0, 0.0, 0.0))
        self.assertEqual(len(notes), 3)

    def test_step_without_edge(self):
        regions = dict(REGIONS)
        del regions["vtn_v"]
        with self.assertRaises(model_bench.BenchError):
            model_bench.region_parameters(regions, BANK)

    def test_blanking_into_window(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.region_parameters({**REGIONS, "blank_us": 500.0}, BANK)

    def test_loop(self):
        parameters = model_bench.loop_parameters(LOOP, 45.0)
        self.assertAlmostEqual(parameters["R_ON"], 0.3 / 45e-3)
        self.assertAlmostEqual(parameters["OUTPUT_RESISTANCE"], 0.15)
        self.assertAlmostEqual(parameters["DIVIDER_RESISTANCE"], 1.804 / 8e-6)
        self.assertAlmostEqual(parameters["PG_DROP"], 0.7)
        self.assertAlmostEqual(parameters["PG_DROP_20MA"], 1.198)
        self.assertAlmostEqual(parameters["LINE_REGULATION"], 3e-3)
        self.assertAlmostEqual(parameters["LINE_REGULATION_20MA"], 3.5e-3)
        self.assertAlmostEqual(parameters["QUIESCENT_CURRENT"], 14.2e-6)
        self.assertEqual((parameters["POLE_HZ"], parameters["POLE_20MA_HZ"]), (1.3, 39.0))

    def test_untrusted_operating_point(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.loop_parameters({**LOOP, "vout_20_v": 0.56}, 45.0)
        with self.assertRaises(model_bench.BenchError):
            model_bench.loop_parameters({**LOOP, "iq_ua": 6.1}, 45.0)
        with self.assertRaises(model_bench.BenchError):
            model_bench.loop_parameters({**LOOP, "loop_gain_0_db": -27.5}, 45.0)
        with self.assertRaises(model_bench.BenchError):
            model_bench.loop_parameters(LOOP, 0.0)

    def test_error_both_orders(self):
        self.assertAlmostEqual(model_bench.error_pct(50.0, 40.0), 25.0)
        self.assertAlmostEqual(model_bench.error_pct(40.0, 50.0), 20.0)
        with self.assertRaises(model_bench.BenchError):
            model_bench.error_pct(40.0, 0.0)


class Command(unittest.TestCase):
    def test_outside_signoff_fails(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, str(ROOT / "tb" / "model_bench.py")], cwd=ROOT, env=env,
                                capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("SIGNOFF_HEADER", result.stderr)


@unittest.skipIf(shutil.which("iverilog") is None, "iverilog is not on PATH")
class ModelLimitTest(unittest.TestCase):
    """The model's limit test reads back the limiter currents it is given, less the divider's."""

    def test_limit_and_short(self):
        with tempfile.TemporaryDirectory(prefix="model_limit_") as folder:
            include = model_bench.parameter_include({"I_LIMIT": 40e-3, "I_SHORT": 12e-3, "DIVIDER_RESISTANCE": 200e3})
            Path(folder, "model_params.svh").write_text(include)
            binary = str(Path(folder, "limit.vvp"))
            subprocess.run(["iverilog", "-g2012", "-DMODEL_PARAMS", "-I", folder, "-o", binary,
                            str(ROOT / "model/ldo_model.sv"), str(ROOT / "tb/model_limit_tb.sv")], check=True)
            result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, timeout=120, check=True)
        figures = model_bench.parse_figures(result.stdout)
        self.assertAlmostEqual(figures["ilim_ma"], 40.0 - 1.4 / 200e3 * 1e3, places=3)
        self.assertAlmostEqual(figures["isc_ma"], 12.0, places=3)


if __name__ == "__main__":
    unittest.main()
