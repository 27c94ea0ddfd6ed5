"""Print the routed figures of the controller from the OpenROAD flow's metrics."""

import json
import math
import sys
from pathlib import Path


def read_metrics(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"cannot read {path}: {error}")


def number(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"{source} has no number under {key} (found {value!r})")
    return value


def figures(logs):
    route = read_metrics(logs / "5_2_route.json")
    finish = read_metrics(logs / "6_report.json")

    # the finish stage times the routed, extracted netlist with both library corners loaded,
    # so its worst slacks are the worst over the two
    drc = number(route, "detailedroute__route__drc_errors", "5_2_route.json")
    antenna = number(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
    setup = number(finish, "finish__timing__setup__ws", "6_report.json")
    hold = number(finish, "finish__timing__hold__ws", "6_report.json")
    cells = number(finish, "finish__design__instance__count__stdcell", "6_report.json")
    flops = number(finish, "finish__design__instance__count__class:sequential_cell", "6_report.json")

    print(f"{int(drc)} routing DRC errors, {int(antenna)} antenna nets, "
          f"{int(cells)} cells with {int(flops)} flip-flops", file=sys.stderr)
    return {
        "route_violations": int(drc + antenna),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py WORK_HOME")
    logs = Path(sys.argv[1]) / "logs" / "sky130hd" / "ldo_testctl" / "base"
    for name, value in figures(logs).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
