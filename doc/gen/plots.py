#!/usr/bin/env python3
import argparse
import cmath
import importlib.util
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
          "ff_cold": "tab:green", "ff_hot": "tab:red"}
EXTRACTED = "extracted core"
SIZE_IN = (6.4, 4.0)
DPI = 100

# forced-output staircase of bench/foldback.spice: steps that end after 0.6 ms and last 20 us or more
FOLDBACK_FIRST_END_S = 0.6e-3
FOLDBACK_STEP_S = 20e-6
FOLDBACK_LEVEL_V = 1e-6


# settled intervals of bench/system.spice, as its measurements take them
SYSTEM_WINDOWS_S = {
    "start": (4.5e-3, 5e-3),
    "load_vdd": (7.5e-3, 8e-3),
    "load_low": (10.5e-3, 11e-3),
    "load_high": (13.5e-3, 14e-3),
    "load_back": (16.5e-3, 17e-3),
    "idle_vdd": (21.5e-3, 22e-3),
    "idle_low": (25.5e-3, 26e-3),
    "idle_high": (29.5e-3, 30e-3),
}

# load steps of bench/system.spice, and the spans shown around them
LOAD_STEPS_S = [(5e-3, -0.1e-3, 2e-3, "0 to 20 mA at 5 ms"),
                (17e-3, -0.1e-3, 4.5e-3, "20 mA to 0 at 17 ms")]


class PlotError(Exception):
    pass


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise PlotError(f"{path}: empty")
    if not text.endswith("\n"):
        raise PlotError(f"{path}: truncated (no newline after the last row)")

    lines = text.splitlines()
    if lines[0].split() != names:
        raise PlotError(f"{path}: header is {lines[0].split()}, expected {names}")

    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise PlotError(f"{path}: line {number} has {len(fields)} fields, "
                            f"expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}: line {number} has a non-numeric field") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}: line {number} has a non-finite field")
        for column, value in zip(columns, values):
            column.append(value)

    if len(columns[0]) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    # ngspice prints the time to 11 digits, so steps near a breakpoint can repeat a value
    for number in range(1, len(columns[0])):
        if columns[0][number] < columns[0][number - 1]:
            raise PlotError(f"{path}: line {number + 2}: {names[0]} decreasing")
    if columns[0][-1] <= columns[0][0]:
        raise PlotError(f"{path}: {names[0]} does not advance")
    return columns


def window_mean(times, values, start, stop):
    """Time average of a piecewise-linear waveform between start and stop."""
    if start < times[0] or stop > times[-1] or stop <= start:
        raise PlotError(f"window {start:g} to {stop:g} s lies outside the run "
                        f"({times[0]:g} to {times[-1]:g} s)")

    def at(time):
        for k in range(1, len(times)):
            if times[k] >= time:
                fraction = (time - times[k - 1]) / (times[k] - times[k - 1])
                return values[k - 1] + fraction * (values[k] - values[k - 1])
        return values[-1]

    points = [(start, at(start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, at(stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def settled_points(columns):
    """(input V, load A, output V) in each settled interval of the system bench."""
    times, vout, vin, iload = columns
    points = {}
    for name, (start, stop) in SYSTEM_WINDOWS_S.items():
        points[name] = (window_mean(times, vin, start, stop),
                        window_mean(times, iload, start, stop),
                        window_mean(times, vout, start, stop))
    return points


def step_ends(columns):
    """(VOUT, current) at the end of each step of the forcing staircase."""
    times, force, vout, iout = columns
    points = []
    start = 0
    for k in range(1, len(times) + 1):
        if k < len(times) and abs(force[k] - force[k - 1]) < FOLDBACK_LEVEL_V:
            continue
        end = k - 1
        if times[end] >= FOLDBACK_FIRST_END_S and times[end] - times[start] >= FOLDBACK_STEP_S:
            points.append((vout[end], iout[end]))
        start = k
    return points


def loop_gain_module():
    spec = importlib.util.spec_from_file_location("loopgain", ROOT / "bench" / "loopgain.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def loop_gain_curve(loopgain, path):
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        rows = loopgain.read_runs(path)
        gains = [loopgain.loop_gain(row) for row in rows]
    except loopgain.DataError as error:
        raise PlotError(f"{path}: {error}") from None
    frequencies = [row[0] for row in rows]
    magnitudes = [20 * math.log10(max(abs(gain), 1e-300)) for gain in gains]

    # unwrapped from the lowest frequency, as bench/loopgain.py does
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return frequencies, magnitudes, phases


class Plotter:
    def __init__(self, runs, out, run):
        try:
            import matplotlib
            matplotlib.use("Agg")
            import matplotlib.pyplot
            import matplotlib.ticker
        except ImportError:
            raise PlotError(f"no matplotlib for {sys.executable} "
                            "(Debian's python3-matplotlib serves /usr/bin/python3)") from None
        self.pyplot = matplotlib.pyplot
        self.ticker = matplotlib.ticker
        self.runs = runs
        self.out = out
        self.run = run

    def folder(self, bench, corner):
        return self.runs / bench / corner

    def figure(self, panels=1):
        figure, axes = self.pyplot.subplots(1, panels, figsize=SIZE_IN, dpi=DPI,
                                            squeeze=False)
        return figure, list(axes[0])

    def save(self, figure, name, title, source):
        figure.suptitle(f"{title}\n{source}, run {self.run}", fontsize=9)
        figure.tight_layout()
        path = self.out / f"{name}.png"
        figure.savefig(path, metadata={"Software": "doc/gen/plots.py"})
        self.pyplot.close(figure)
        print(f"wrote {path}")

    def foldback(self):
        figure, (axis,) = self.figure()
        for corner in CORNERS:
            points = step_ends(read_columns(
                self.folder("foldback", f"{corner}_vdd_3.3") / "foldback.txt",
                ["time", "v(force)", "v(vout)", "iout"]))
            if len(points) < 10:
                raise PlotError(f"foldback {corner}: {len(points)} steps, expected 10 or more")
            axis.plot([point[0] for point in points], [point[1] * 1e3 for point in points],
                      marker=".", color=COLORS[corner], label=corner, linewidth=1)
        axis.set_xlabel("VOUT forced (V)")
        axis.set_ylabel("output current (mA)")
        axis.set_xlim(0, 2.0)
        axis.set_ylim(bottom=0)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
        self.save(figure, "foldback",
                  "Foldback: output current at the end of each 80 us step of VOUT, 3.3 V input",
                  EXTRACTED)

    def regulation(self):
        points = settled_points(read_columns(
            self.folder("system", "tt") / "system.txt",
            ["time", "v(vout)", "v(xb.vin)", "@iload[current]"]))
        figure, (load_axis, line_axis) = self.figure(2)

        for low, high in [("idle_low", "load_low"), ("idle_vdd", "load_vdd"),
                          ("idle_high", "load_high")]:
            pair = [points[low], points[high]]
            load_axis.plot([p[1] * 1e3 for p in pair], [p[2] for p in pair],
                           marker="o", label=f"VIN {points[low][0]:.2f} V")
        for names, label in [(["idle_low", "idle_vdd", "idle_high"], "no load"),
                             (["load_low", "load_vdd", "load_high"], "20 mA")]:
            row = sorted(points[name] for name in names)
            line_axis.plot([p[0] for p in row], [p[2] for p in row], marker="o", label=label)

        for name, values in sorted(points.items()):
            print(f"regulation tt {name}: vin {values[0]:.4f} V, load {values[1] * 1e3:.3f} mA, "
                  f"vout {values[2]:.5f} V")
        load_axis.set_xlabel("load (mA)")
        line_axis.set_xlabel("VIN (V)")
        load_axis.set_ylabel("settled VOUT (V)")
        for axis in (load_axis, line_axis):
            axis.grid(True, alpha=0.3)
            axis.legend(fontsize=7)
            axis.ticklabel_format(axis="y", useOffset=False)
        self.save(figure, "regulation", "Load and line regulation at tt, settled VOUT",
                  EXTRACTED)

    def loop_gain(self):
        loopgain = loop_gain_module()
        figure, (gain_axis, phase_axis) = self.figure(2)
        for load, label, color in [("0", "no load", "tab:blue"), ("20m", "20 mA", "tab:red")]:
            for esr, style in [("10m", "-"), ("100m", "--")]:
                frequencies, magnitudes, phases = loop_gain_curve(
                    loopgain, self.folder("stability", "tt") / f"stb_load_{load}_esr_{esr}.txt")
                text = f"{label}, ESR {esr}ohm"
                gain_axis.semilogx(frequencies, magnitudes, style, color=color, label=text,
                                   linewidth=1)
                phase_axis.semilogx(frequencies, phases, style, color=color, label=text,
                                    linewidth=1)
        gain_axis.axhline(0, color="gray", linewidth=0.5)
        phase_axis.axhline(-180, color="gray", linewidth=0.5)
        gain_axis.set_ylabel("loop gain (dB)")
        phase_axis.set_ylabel("loop gain phase (deg)")
        for axis in (gain_axis, phase_axis):
            axis.set_xlabel("frequency (Hz)")
            axis.grid(True, which="both", alpha=0.3)
        gain_axis.legend(fontsize=6)
        self.save(figure, "loopgain", "Loop gain at tt, 0 and 20 mA, 1 uF (Tian's method)",
                  EXTRACTED)

    def noise(self):
        figure, (axis,) = self.figure()
        for corner in CORNERS:
            frequencies, density = read_columns(
                self.folder("noise", corner) / "noise_density.txt",
                ["frequency", "onoise_spectrum"])
            axis.loglog(frequencies, [value * 1e9 for value in density],
                        color=COLORS[corner], label=corner, linewidth=1)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("output noise (nV/rtHz)")
        axis.yaxis.set_major_formatter(self.ticker.ScalarFormatter())
        axis.yaxis.set_minor_formatter(self.ticker.ScalarFormatter())
        axis.tick_params(axis="y", which="minor", labelsize=7)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
        self.save(figure, "noise", "Output noise density at 10 mA, noiseless reference",
                  EXTRACTED)

    def psrr(self):
        figure, (axis,) = self.figure()
        for corner in CORNERS:
            frequencies, rejection = read_columns(
                self.folder("psrr", corner) / "psrr.txt", ["frequency", "rejection"])
            axis.semilogx(frequencies, rejection, color=COLORS[corner], label=corner,
                          linewidth=1)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("PSRR (dB)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
        self.save(figure, "psrr", "Supply rejection at 10 mA, 10 mOhm ESR", EXTRACTED)

    def startup(self):
        figure, (axis,) = self.figure()
        for corner in CORNERS:
            times, vout, vin = read_columns(
                self.folder("startup", corner) / "startup_90ohm.txt",
                ["time", "v(vout)", "v(vin)"])
            milliseconds = [time * 1e3 for time in times]
            axis.plot(milliseconds, vout, color=COLORS[corner], label=f"VOUT {corner}",
                      linewidth=1)
            axis.plot(milliseconds, vin, ":", color=COLORS[corner], linewidth=0.8)
        axis.set_xlabel("time (ms)")
        axis.set_ylabel("voltage (V)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
        self.save(figure, "startup",
                  "Start-up into 90 ohm, 1 ms input ramp (dotted: VIN at the pin)", EXTRACTED)

    def load_step(self):
        figure, axes = self.figure(2)
        for corner in CORNERS:
            times, vout, vin, iload = read_columns(
                self.folder("system", corner) / "system.txt",
                ["time", "v(vout)", "v(xb.vin)", "@iload[current]"])
            for axis, (step, before, after, label) in zip(axes, LOAD_STEPS_S):
                span = [k for k, time in enumerate(times) if step + before <= time <= step + after]
                if len(span) < 2:
                    raise PlotError(f"system {corner}: no rows around the step at {step:g} s")
                axis.plot([(times[k] - step) * 1e3 for k in span], [vout[k] for k in span],
                          color=COLORS[corner], label=corner, linewidth=1)
                axis.set_title(label, fontsize=8)
        axes[0].set_ylabel("VOUT (V)")
        for axis in axes:
            axis.set_xlabel("time from the step (ms)")
            axis.grid(True, alpha=0.3)
            axis.ticklabel_format(axis="y", useOffset=False)
        axes[0].legend(fontsize=7)
        self.save(figure, "loadstep", "Load step, 1 us edges, input at the corner's supply",
                  EXTRACTED)


PLOTS = {"foldback": "foldback", "regulation": "regulation", "loopgain": "loop_gain",
         "noise": "noise", "psrr": "psrr", "startup": "startup", "loadstep": "load_step"}


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from the sign-off runs")
    parser.add_argument("runs", help="the spec folder of a sign-off run (build/signoff/ldo/spec)")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="name of the run, printed on every plot")
    args = parser.parse_args()
    if not args.run.strip():
        parser.error("the run name is empty")

    runs = Path(args.runs)
    if not runs.is_dir():
        print(f"plots: {runs}: no such folder", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        plotter = Plotter(runs, out, args.run.strip())
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    failures = 0
    for name, method in PLOTS.items():
        # an old picture must not outlive a failed plot
        (out / f"{name}.png").unlink(missing_ok=True)
        try:
            getattr(plotter, method)()
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
