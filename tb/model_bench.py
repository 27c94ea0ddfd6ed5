#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the limit test and the blocks run at 3.3 V input at every corner, as the limit rows do
VIN = 3.3
DROPOUT_V = 0.3

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
# a measure that finds no crossing reports an error and leaves its figure unprinted, which the
# bench then treats as a missing figure or an absent region; every other error fails the run
FAILURE_LINE = re.compile(r"^\s*(error\b(?!:\s*measure\b)|.*\baborted\b|.*\btimestep too small\b)", re.IGNORECASE)


class BenchError(Exception):
    pass


def prepare_deck(text, header, netlist, params, leaf=False):
    """Deck text with the cells' own includes replaced by the corner's header and netlist, other
    includes made absolute, and params set just before .control (the last .param wins in ngspice).
    A leaf deck keeps its schematic netlists from build/netlist and gets the header alone."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("empty deck")
    out = [lines[0]]
    cells_included = False
    for line in lines[1:]:
        match = INCLUDE_LINE.match(line)
        if match:
            path = match.group(1)
            if path == "bench/leaves.spice" and leaf:
                raise BenchError("a leaf deck includes the loop core")
            if path == "bench/leaves.spice" or path.startswith("build/netlist/"):
                if not cells_included:
                    out.append(f".include {header}")
                    if not leaf:
                        out.append(f".include {netlist}")
                    cells_included = True
                if not leaf:
                    continue
            if not os.path.isabs(path):
                line = f".include {os.path.join(ROOT, path)}"
        if line.strip().lower() == ".control":
            if params:
                out.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
            params = None
        out.append(line)
    if not cells_included:
        raise BenchError("deck includes no cells")
    if params is not None:
        raise BenchError("deck has no .control section")
    return "\n".join(out) + "\n"


def parse_figures(text):
    """Every 'name = number' line; a later value replaces an earlier one. Lines of another form
    (meas reports, ngspice notes) are not figures."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = value
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source}: no figure {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise BenchError(f"{source}: figure {', '.join(bad)} is not a number")
    return {name: figures[name] for name in names}


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE_LINE.match(line)]


def run(command, log_path, cwd):
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log_path, "w") as log:
        log.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    found = failures(result.stdout)
    if found:
        raise BenchError(f"{' '.join(command)}: {found[0]} (see {log_path})")
    return result.stdout


def simulate(deck, name, env, params, leaf=False):
    with open(os.path.join(ROOT, deck)) as source:
        text = prepare_deck(source.read(), env["header"], env["netlist"], params, leaf)
    path = os.path.join(env["dir"], f"{name}.spice")
    with open(path, "w") as out:
        out.write(text)
    output = run(["ngspice", "-b", path], os.path.join(env["dir"], f"{name}.log"), env["dir"])
    return parse_figures(output)


def in_range(value, low, high, what):
    if not low <= value <= high:
        raise BenchError(f"{what} = {value:.6g} is outside {low} to {high}, so the operating point is not trusted")


def positive(figures, names, source):
    bad = [name for name in names if not figures[name] > 0]
    if bad:
        raise BenchError(f"{source}: {', '.join(f'{name} = {figures[name]:.6g}' for name in bad)} is not positive")


def limit_parameters(bank, mirror):
    """I_LIMIT and I_SHORT from the leaves: the limiter's bank current in each region with DSRC held
    at that region's level, times the pass array's mirror ratio at that region's output and drive."""
    positive(bank, ["i_bank_ua", "i_pair_ua"], "limiter bank")
    positive(mirror, ["mirror_ratio_limit", "mirror_ratio_short"], "pass mirror")
    return {
        # blk_limiter.i_bank_ua x blk_pass.mirror_ratio_limit
        "I_LIMIT": bank["i_bank_ua"] * 1e-6 * mirror["mirror_ratio_limit"],
        # blk_limiter.i_pair_ua x blk_pass.mirror_ratio_short
        "I_SHORT": bank["i_pair_ua"] * 1e-6 * mirror["mirror_ratio_short"],
    }


def region_parameters(regions, bank):
    """Region edges and blanking from the regions deck. An edge that is absent gets a level that the
    model never reaches, and a note says so; a short-circuit edge may be absent only where the
    limiter's bank does not switch between the regions."""
    notes = []
    if "vtn_v" in regions:
        vtn = regions["vtn_v"]
    elif bank["i_bank_ua"] > 1.2 * bank["i_pair_ua"]:
        raise BenchError("the bank switches between the regions but the loop core shows no edge between them")
    else:
        vtn = 0.0
        notes.append(f"no short-circuit region: the bank reads {bank['i_pair_ua']:.4g} uA at 0 V "
                     f"against {bank['i_bank_ua']:.4g} uA at 1.4 V")
    if "vtp_v" in regions:
        vtp = regions["vtp_v"]
    else:
        vtp = 0.0
        notes.append("no release up to 3.1 V at the output")
    if "blank_us" in regions:
        blank = regions["blank_us"]
        if not 0 < blank < 450:
            raise BenchError(f"start-up blanking of {blank:.6g} us reaches the short-region window")
    else:
        blank = 0.0
        notes.append("no start-up blanking seen")
    # limiter_regions vtn_v, vtp_v and blank_us
    return {"V_TN": vtn, "V_TP": vtp, "BLANK_TIME": blank * 1e-6}, notes


def loop_parameters(loop, dropout_ma):
    """Loop, pass and supply parameters from the loop-gain deck and the pass at the dropout point."""
    in_range(loop["vout_0_v"], 1.7, 1.9, "no-load output")
    in_range(loop["vout_20_v"], 1.7, 1.9, "20 mA output")
    in_range(loop["iq_ua"] - loop["divider_ua"], 0.5, 40, "no-load input current less the divider's (uA)")
    in_range(loop["loop_gain_0_db"], 20, 120, "no-load loop gain (dB)")
    in_range(loop["loop_gain_20_db"], 20, 120, "20 mA loop gain (dB)")
    if dropout_ma <= 0:
        raise BenchError(f"pass current at the dropout point is {dropout_ma:.6g} mA")
    return {
        "DIVIDER_RATIO": loop["divider_ratio"],
        "DIVIDER_RESISTANCE": loop["vout_0_v"] / (loop["divider_ua"] * 1e-6),
        "LOOP_GAIN_DB": loop["loop_gain_0_db"],
        "LOOP_GAIN_20MA_DB": loop["loop_gain_20_db"],
        "POLE_HZ": loop["pole_0_hz"],
        "POLE_20MA_HZ": loop["pole_20_hz"],
        "OUTPUT_RESISTANCE": (loop["vout_0_v"] - loop["vout_20_v"]) / 20e-3,
        "LINE_REGULATION": loop["line_0_mv_per_v"] * 1e-3,
        "LINE_REGULATION_20MA": loop["line_20_mv_per_v"] * 1e-3,
        "R_ON": DROPOUT_V / (dropout_ma * 1e-3),
        "PG_DROP": loop["vin_0_v"] - loop["pg_0_v"],
        "PG_DROP_20MA": loop["vin_20_v"] - loop["pg_20_v"],
        "QUIESCENT_CURRENT": loop["iq_ua"] * 1e-6,
    }


def parameter_include(parameters):
    lines = [f"    .{name}({value:.9g})" for name, value in parameters.items()]
    return "// written by tb/model_bench.py\n" + ",\n".join(lines) + "\n"


def error_pct(model, transistors):
    if transistors <= 0:
        raise BenchError(f"transistor limit current is {transistors:.6g} mA")
    return abs(model - transistors) / transistors * 100


def simulate_model(env, parameters):
    with open(os.path.join(env["dir"], "model_params.svh"), "w") as out:
        out.write(parameter_include(parameters))
    binary = os.path.join(env["dir"], "model_limit.vvp")
    run(["iverilog", "-g2012", "-DMODEL_PARAMS", "-I", env["dir"], "-o", binary,
         os.path.join(ROOT, "model/ldo_model.sv"), os.path.join(ROOT, "tb/model_limit_tb.sv")],
        os.path.join(env["dir"], "model_compile.log"), env["dir"])
    output = run(["vvp", "-n", binary], os.path.join(env["dir"], "model_limit.log"), env["dir"])
    return require(parse_figures(output), ["ilim_ma", "isc_ma"], "model limit test")


def environment():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR", "dvdd": "SIGNOFF_DVDD"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run through signoff)")
    env = {key: os.environ[variable] for key, variable in names.items()}
    for key in ("header", "netlist"):
        if not os.path.isfile(env[key]):
            raise BenchError(f"{names[key]} names no file: {env[key]}")
    return env


def main():
    try:
        env = environment()
        supply = {"vdd": VIN, "dvdd": env["dvdd"]}

        # limit currents from the leaves
        bank = require(simulate("bench/blocks/limiter.spice", "limiter", env, supply, leaf=True),
                       ["i_bank_ua", "i_pair_ua", "dsrc_limit_v", "dsrc_short_v"], "limiter leaf")
        drive = {"vdd": VIN, "ilimit_drive": bank["i_bank_ua"] * 1e-6, "ishort_drive": bank["i_pair_ua"] * 1e-6}
        mirror = require(simulate("bench/blocks/pass.spice", "pass", env, drive, leaf=True),
                         ["mirror_ratio_limit", "mirror_ratio_short"], "pass leaf")
        limits = limit_parameters(bank, mirror)

        # region edges, loop and pass from the loop core
        regions = simulate("bench/model/limiter_regions.spice", "limiter_regions", env, supply)
        edges, notes = region_parameters(regions, bank)
        loop = require(simulate("bench/model/loop_gain.spice", "loop_gain", env, supply),
                       ["vout_0_v", "vin_0_v", "pg_0_v", "iq_ua", "divider_ratio", "divider_ua",
                        "loop_gain_0_db", "pole_0_hz", "vout_20_v", "vin_20_v", "pg_20_v",
                        "loop_gain_20_db", "pole_20_hz", "line_0_mv_per_v", "line_20_mv_per_v"], "loop gain")
        dropout = require(simulate("bench/blocks/core_pass.spice", "core_pass", env, {"vdd": VIN}),
                          ["drop_current_ma"], "pass at the dropout point")
        parameters = {**loop_parameters(loop, dropout["drop_current_ma"]), **limits, **edges}
        for note in notes:
            print(f"model bench: {note}", file=sys.stderr)

        # model and transistors on the limit test
        model = simulate_model(env, parameters)
        transistors = require(simulate("bench/limit.spice", "limit", env, supply), ["ilim_ma", "isc_ma"],
                              "transistor limit test")
    except (BenchError, OSError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1

    figures = {
        "ilim_error_pct": error_pct(model["ilim_ma"], transistors["ilim_ma"]),
        "ilim_ma": model["ilim_ma"],
        "isc_ma": model["isc_ma"],
        "ilim_transistor_ma": transistors["ilim_ma"],
        "isc_transistor_ma": transistors["isc_ma"],
        "block_ilim_ma": parameters["I_LIMIT"] * 1e3,
        "block_isc_ma": parameters["I_SHORT"] * 1e3,
        "block_bank_ua": bank["i_bank_ua"],
        "block_pair_ua": bank["i_pair_ua"],
        "block_dsrc_limit_v": bank["dsrc_limit_v"],
        "block_dsrc_short_v": bank["dsrc_short_v"],
        "block_mirror_limit": mirror["mirror_ratio_limit"],
        "block_mirror_short": mirror["mirror_ratio_short"],
        "block_vtn_v": parameters["V_TN"],
        "block_vtp_v": parameters["V_TP"],
        "block_blank_us": parameters["BLANK_TIME"] * 1e6,
        "block_loop_gain_db": loop["loop_gain_0_db"],
        "block_loop_gain_20ma_db": loop["loop_gain_20_db"],
        "block_pole_hz": loop["pole_0_hz"],
        "block_pole_20ma_hz": loop["pole_20_hz"],
        "block_output_resistance_ohm": parameters["OUTPUT_RESISTANCE"],
        "block_line_regulation_mv_per_v": loop["line_0_mv_per_v"],
        "block_line_regulation_20ma_mv_per_v": loop["line_20_mv_per_v"],
        "block_ron_ohm": parameters["R_ON"],
        "block_pg_drop_v": parameters["PG_DROP"],
        "block_pg_drop_20ma_v": parameters["PG_DROP_20MA"],
        "block_iq_ua": loop["iq_ua"],
        "block_divider_ratio": loop["divider_ratio"],
        "block_divider_kohm": parameters["DIVIDER_RESISTANCE"] / 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
