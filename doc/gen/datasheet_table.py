#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
COLUMNS = ["row", "where", "value", "unit", "netlist"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I | re.M)

# sense-mode steps of bench/lsense.spice: figure, step, VOUT, VIN
SENSE_STEPS = [("sense_short_ua", "short-circuit pair (I_pair)", "0.3 V", "3.3 V"),
               ("sense_limit_ua", "whole bank (I_bank)", "1.4 V", "3.3 V"),
               ("sense_release_ua", "release switch", "1.8 V", "2.3 V"),
               ("pass_leak_ua", "pass leakage into VOUT, sense mode", "0 V", "3.3 V")]
SENSE_LINE = re.compile(r"^(sense_short_ua|sense_limit_ua|sense_release_ua|pass_leak_ua) = (\S+)\s*$")


class TableError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None


def read_values(path):
    """Figures of values.csv by row name, each as (where, value, unit)."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    if not lines:
        raise TableError(f"{path}: empty")
    if lines[0] != COLUMNS:
        raise TableError(f"{path}: header is {lines[0]}, expected {COLUMNS}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}: line {number} has {len(fields)} fields, "
                             f"expected {len(COLUMNS)}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}: line {number}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: line {number}: value '{text}' is not finite")
        if not row or not where:
            raise TableError(f"{path}: line {number}: no row name or no corner")
        values.setdefault(row, []).append((where, value, unit))
    return values


def worst(spec, figures):
    """The figure nearest its limit, or beyond it farthest; the first one on a tie."""
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        raise TableError(f"row {spec['name']} has neither min nor max")

    def margin(figure):
        value = figure[1]
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    chosen = figures[0]
    for figure in figures[1:]:
        if margin(figure) < margin(chosen):
            chosen = figure
    return chosen, margin(chosen) >= 0


def number(value):
    text = f"{value:.4g}"
    return text.replace("e-0", "e-").replace("e+0", "e+")


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    return f"at most {number(high)}{unit}"


def deck_uses_core(deck):
    """Whether a deck, or a file that it includes, places the loop core."""
    path = ROOT / deck
    if not path.is_file():
        raise TableError(f"bench deck {deck} is missing")
    text = path.read_text()
    for include in INCLUDE.findall(text):
        included = ROOT / include
        if not included.is_file():
            raise TableError(f"{deck} includes {include}, which is missing")
        text += included.read_text()
    return re.search(r"\bldo_core\b", text) is not None


def source(spec, benches, core_extracted):
    bench = spec["figure"].split(".", 1)[0]
    if bench == "model":
        return "model"
    if bench.startswith("controller_"):
        return "logic"
    if bench not in benches:
        raise TableError(f"row {spec['name']}: no bench {bench}")
    deck = benches[bench].get("deck")
    if deck is None:
        raise TableError(f"row {spec['name']}: bench {bench} is a command with no known source")
    if deck_uses_core(deck):
        return "extracted core" if core_extracted else "schematic"
    return "schematic"


def table_rows(specs, values, benches, core_extracted, run, pending):
    rows = []
    for spec in specs:
        name = spec["name"]
        figures = values.get(name, [])
        unit = spec.get("unit", "")
        for where, _, printed in figures:
            if printed != unit:
                raise TableError(f"row {name} at {where}: unit '{printed}' in the figures, "
                                 f"'{unit}' in the configuration")

        if figures:
            (where, value, _), held = worst(spec, figures)
            figure = f"{number(value)} {unit}".strip()
            status = "met" if held else "missed"
            row_run = run
        else:
            figure, where, status, row_run = "", "", "not measured", ""
        if spec.get("stretch"):
            status += " (stretch)"
        if name in pending:
            status += ", pending"
        rows.append([f"``{name}``", spec.get("about", ""), limit_text(spec), figure, where,
                     source(spec, benches, core_extracted), row_run, status])
    return rows


def list_table(title, rows):
    header = ["Row", "Condition", "Limit", "Worst", "Corner", "Source", "Run", "Status"]
    lines = [f".. list-table:: {title}", "   :header-rows: 1",
             "   :widths: 14 34 10 9 10 8 7 8", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines


def read_pending(path):
    names = set()
    for line in path.read_text().splitlines():
        match = re.match(r"^ldo:spec:(\S+)", line)
        if match:
            names.add(match.group(1))
    return names


def sense_table(runs, run):
    """Sense-mode readings from the lsense runs at 3.3 V input."""
    readings = {}
    for corner in CORNERS:
        log = runs / "lsense" / f"{corner}_vdd_3.3" / "run.log"
        if not log.is_file():
            raise TableError(f"{log}: missing")
        found = {}
        for line in log.read_text().splitlines():
            match = SENSE_LINE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise TableError(f"{log}: unreadable value in '{line}'") from None
        missing = [step[0] for step in SENSE_STEPS if step[0] not in found]
        if missing:
            raise TableError(f"{log}: no {', '.join(missing)}")
        readings[corner] = found

    lines = [f".. list-table:: Sense-mode readings on ATEST (uA), 1 V forced on ATEST, "
             f"extracted core, run {run}",
             "   :header-rows: 1", "",
             "   * - Step", "     - VOUT", "     - VIN"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for figure, step, vout, vin in SENSE_STEPS:
        lines += [f"   * - {step}", f"     - {vout}", f"     - {vin}"]
        lines += [f"     - {number(readings[corner][figure])}" for corner in CORNERS]
    return lines


def main():
    parser = argparse.ArgumentParser(description="datasheet tables from a sign-off run")
    parser.add_argument("values", help="values.csv of the run (build/signoff/ldo/spec/values.csv)")
    parser.add_argument("limits", help="the locked limits (signoff/ldo.limits.toml)")
    parser.add_argument("config", help="the project's configuration (signoff/ldo.toml)")
    parser.add_argument("out", help="the reStructuredText include to write")
    parser.add_argument("--run", required=True, help="name of the run")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"),
                        help="pending list whose ldo:spec rows are marked")
    parser.add_argument("--sense-out", help="also write the sense-mode readings of the lsense "
                        "runs beside values.csv to this include")
    args = parser.parse_args()
    if not args.run.strip():
        parser.error("the run name is empty")

    try:
        limits = read_toml(args.limits)
        config = read_toml(args.config)
        values = read_values(args.values)
        pending = read_pending(Path(args.pending))

        locked = limits.get("spec", [])
        own = config.get("spec", [])
        if not locked:
            raise TableError(f"{args.limits}: no [[spec]] rows")
        names = [spec["name"] for spec in locked + own]
        duplicates = sorted({name for name in names if names.count(name) > 1})
        if duplicates:
            raise TableError(f"rows named twice: {', '.join(duplicates)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise TableError(f"{args.values}: rows not in the configuration: {', '.join(unknown)}")

        benches = {bench["name"]: bench for bench in config.get("bench", [])}
        core_extracted = any(cell.get("name") == "ldo_core" and cell.get("extracted")
                             for cell in config.get("cell", []))
        run = args.run.strip()

        lines = [f".. generated by doc/gen/datasheet_table.py from {args.values},",
                 f".. {args.limits} and {args.config}; the worst figure is the one nearest its",
                 ".. limit, or farthest beyond it", ""]
        lines += list_table("Rows of the specification",
                            table_rows(locked, values, benches, core_extracted, run, pending))
        lines.append("")
        lines += list_table("Rows of the project",
                            table_rows(own, values, benches, core_extracted, run, pending))

        sense = None
        if args.sense_out:
            sense = [f".. generated by doc/gen/datasheet_table.py from the lsense runs beside "
                     f"{args.values}", ""]
            sense += sense_table(Path(args.values).parent, run)
    except (TableError, KeyError, OSError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    if sense:
        Path(args.sense_out).write_text("\n".join(sense) + "\n")
        print(f"wrote {args.sense_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
