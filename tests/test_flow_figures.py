import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "figures.py"

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 38,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna__violating__nets": 2,
}
FINISH = {
    "finish__timing__setup__ws": 14.6296,
    "finish__timing__hold__ws": -0.0421,
    "finish__design__instance__count__stdcell": 147,
    "finish__design__instance__count__class:sequential_cell": 29,
}


def run(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)],
                          capture_output=True, text=True, timeout=60)


class FlowFigures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="flow_figures_")
        self.work = Path(self.folder.name)
        self.logs = self.work / "logs" / "sky130hd" / "ldo_testctl" / "base"
        self.logs.mkdir(parents=True)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, route, finish):
        (self.logs / "5_2_route.json").write_text(json.dumps(route))
        (self.logs / "6_report.json").write_text(json.dumps(finish))

    def test_known_figures(self):
        self.write(ROUTE, FINISH)
        result = run(self.work)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "route_violations = 5",
            "setup_slack_ns = 14.63",
            "hold_slack_ns = -0.0421",
        ])

    def test_clean_route(self):
        self.write(dict(ROUTE, **{"detailedroute__route__drc_errors": 0,
                                  "detailedroute__antenna__violating__nets": 0}), FINISH)
        result = run(self.work)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("route_violations = 0", result.stdout)

    def test_missing_slack_fails(self):
        finish = dict(FINISH)
        del finish["finish__timing__hold__ws"]
        self.write(ROUTE, finish)
        result = run(self.work)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_slack_not_a_number_fails(self):
        self.write(ROUTE, dict(FINISH, **{"finish__timing__setup__ws": "N/A"}))
        self.assertNotEqual(run(self.work).returncode, 0)

    def test_garbled_report_fails(self):
        self.write(ROUTE, FINISH)
        (self.logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
        self.assertNotEqual(run(self.work).returncode, 0)

    def test_missing_report_fails(self):
        self.write(ROUTE, FINISH)
        (self.logs / "6_report.json").unlink()
        self.assertNotEqual(run(self.work).returncode, 0)


if __name__ == "__main__":
    unittest.main()
