#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py    datasheet curves from named simulation runs
# ------------------------------------------------------------------------------
import argparse
import csv
import importlib.util
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from prompt_rail.files import read_text  # noqa: E402
from prompt_rail.ngspice import SpiceError, columns  # noqa: E402
from prompt_rail.stability import LoopError, loop_curve  # noqa: E402

# ------------------------------------------------------------------------------
# Figure settings
# ------------------------------------------------------------------------------
FIGURE_SIZE    = (6.4, 4.0)          # inches at 100 dpi, 640 x 400 px
DPI            = 100
WAKE_WINDOW_US = (0.0, 8.0)
STEP_WINDOW_US = (0.0, 33.0)         # from the operating point to 10 us after the release
LIGHT_WINDOW_US = (1.0, 18.0)        # 0 to 10 mA and back in both step benches
RELEASE_WINDOW_US = (9.5, 18.0)      # 10 to 0 mA release in both step benches
MODEL_ERROR_MV = 4.0                 # row model_agreement
MODEL_HEADER   = ("code", "vout_transistors_v", "vout_model_v")
TEMP_STYLES    = {-20.0: "-", 27.0: "-", 85.0: "--"}

# step bench from and to light load, edge, colour
LIGHT_BENCHES  = (("step_light", "1 us edges", "C0"), ("step_fast", "100 ns edges", "C3"))

# loop case or psrr domain resistor, load current, colour
LOOP_CASES     = (("light", "0.1 mA", "C0"), ("heavy", "10 mA", "C3"))
PSRR_CASES     = (("12k",   "0.1 mA", "C0"), ("120",   "10 mA", "C3"))

TEMP_LINE   = re.compile(r"^\s*\.temp\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FIGURE      = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
FOLDER_TEMP = re.compile(r"_temp_(-?[0-9.]+)$")


class PlotError(Exception):
    """A run or data file that cannot give its curve."""


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def numbers(path, lines):
    rows = []
    for number, line in lines:
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows of data")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise PlotError(f"{path}: rows of unequal length")
    return np.array(rows)


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.
    A complex vector is two columns under one name and comes back complex."""
    text = read_text(path, PlotError)
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty file")
    header = lines[0][1].split()
    data = numbers(path, lines[1:])
    if data.shape[1] != len(header):
        raise PlotError(f"{path}: {data.shape[1]} columns under a header of {len(header)}")

    columns = {}
    for name in names:
        where = [index for index, field in enumerate(header) if field == name]
        if len(where) == 1:
            columns[name] = data[:, where[0]]
        elif len(where) == 2:
            columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            raise PlotError(f"{path}: no column '{name}' in '{' '.join(header)}'")
    return columns


def read_sweep(path):
    """Temperature and VOUT columns of a trim-bench sweep file."""
    try:
        data = np.array(columns(path, 2))
    except SpiceError as error:
        raise PlotError(f"{path}: {error}") from None
    if len(data) < 2:
        raise PlotError(f"{path}: fewer than two rows of data")
    return data[:, 0], data[:, 1]


def read_model_codes(path):
    text = read_text(path, PlotError)
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or tuple(field.strip() for field in rows[0]) != MODEL_HEADER:
        raise PlotError(f"{path}: header is not '{','.join(MODEL_HEADER)}'")
    values = []
    for row in rows[1:]:
        try:
            code, transistors, model = (float(field) for field in row)
        except ValueError:
            raise PlotError(f"{path}: unreadable row '{','.join(row)}'") from None
        if not all(math.isfinite(value) for value in (code, transistors, model)):
            raise PlotError(f"{path}: value not finite in '{','.join(row)}'")
        values.append((code, transistors, model))
    if len(values) < 2:
        raise PlotError(f"{path}: fewer than two codes")
    data = np.array(sorted(values))
    if np.any(np.diff(data[:, 0]) == 0):
        raise PlotError(f"{path}: a code appears twice")
    return data[:, 0], data[:, 1], data[:, 2]


def trim_bench():
    # The sweep files are numbered in the order of the bench's own supply list,
    # so the list is read from the bench rather than copied here.
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Run:
    """One `signoff sim` output folder of one bench at one corner."""

    def __init__(self, folder, bench, commit):
        self.folder = Path(folder)
        self.bench = bench
        self.commit = commit
        parent = self.folder / "spec" / bench
        self.points = sorted(path for path in parent.glob("*") if path.is_dir()) \
            if parent.is_dir() else []
        if not self.points:
            raise PlotError(f"{self.folder}: no run of bench {bench} (no {parent})")
        self.corners = sorted({path.name.split("_temp_")[0] for path in self.points})
        self.netlists = self.describe_netlists()

    def describe_netlists(self):
        folder = self.folder / "netlists"
        files = sorted(folder.glob("*.spice")) if folder.is_dir() else []
        if not files:
            raise PlotError(f"{self.folder}: no netlists folder, so the blocks' views are unknown")
        extracted = []
        for path in files:
            if path.name.endswith(".schematic.spice"):
                continue
            first = read_text(path, PlotError).partition("\n")[0]
            if "extracted" not in first:
                raise PlotError(f"{path}: neither a schematic nor an extraction")
            extracted.append(path.stem)
        if not extracted:
            return "every block as schematic"
        return f"{' and '.join(extracted)} extracted, the other blocks as schematics"

    def only(self, corner):
        """Keep the points of one corner, as in a CI run that holds every corner."""
        self.points = [path for path in self.points if path.name.split("_temp_")[0] == corner]
        if not self.points:
            raise PlotError(f"{self.folder}: no run of bench {self.bench} at corner {corner}")
        self.corners = [corner]
        return self

    def temperature(self, point):
        deck = point / "run.sp"
        if deck.is_file():
            found = TEMP_LINE.findall(read_text(deck, PlotError))
            if len(found) != 1:
                raise PlotError(f"{deck}: no single .temp line")
            return float(found[0])
        name = FOLDER_TEMP.search(point.name)
        if not name:
            raise PlotError(f"{point}: neither a deck nor a temperature in the folder name")
        return float(name.group(1))

    def file(self, point, name):
        path = point / name
        if not path.is_file():
            raise PlotError(f"{path}: no such file")
        return path

    def caption(self, conditions, corners=None):
        return (f"{self.bench} bench, corner {', '.join(corners or self.corners)}, {conditions}, "
                f"commit {self.commit}, {self.netlists} ({self.folder})")


def temperatures_text(values):
    values = sorted(set(values))
    words = [f"{value:g}" for value in values]
    if len(words) == 1:
        return f"{words[0]} C"
    return f"{', '.join(words[:-1])} and {words[-1]} C"


def covers(point, time_us, window):
    if time_us[0] > window[0] or time_us[-1] < window[1]:
        raise PlotError(f"{point}: waveform spans {time_us[0]:g} to {time_us[-1]:g} us, "
                        f"not {window[0]:g} to {window[1]:g} us")


def style(temp):
    return TEMP_STYLES.get(temp, ":")


def read_commit(runs):
    path = Path(runs) / "commit.txt"
    commit = read_text(path, PlotError).strip()
    if not commit:
        raise PlotError(f"{path}: empty")
    return commit


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=FIGURE_SIZE,
                                constrained_layout=True)
    for axis in np.atleast_1d(axes):
        axis.grid(True, linewidth=0.4)
    return figure, axes


def save(figure, output, name, caption):
    path = output / f"{name}.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    line = f"{path.name}: {caption}"
    (output / f"{name}.txt").write_text(line + "\n")
    print(line)


# ------------------------------------------------------------------------------
# Curves from runs
# ------------------------------------------------------------------------------

def plot_temperature(runs, commit, output):
    run = Run(runs / "trim_tt", "trim", commit)
    if len(run.points) != 1:
        raise PlotError(f"{run.folder}: {len(run.points)} trim runs, expected one")
    point = run.points[0]
    figures = dict(FIGURE.findall(read_text(run.file(point, "command.log"), PlotError)))
    if "code" not in figures:
        raise PlotError(f"{point / 'command.log'}: no trimmed code printed")

    bench = trim_bench()
    figure, axis = new_figure()
    temps = []
    for index, vin in enumerate(bench.SWEEP_VIN_V):
        temp, vout = read_sweep(run.file(point, f"sweep_{index}.txt"))
        temps += [temp.min(), temp.max()]
        axis.plot(temp, vout, marker="o", markersize=3, label=f"VIN {vin:g} V")
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title(f"VOUT against temperature at 1 mA, trimmed code {figures['code']}")
    axis.legend(fontsize="small")
    save(figure, output, "vout_temperature",
         run.caption(f"trimmed at {bench.TRIM_TEMP_C:g} C, {bench.TRIM_VIN_V:g} V and "
                     f"{bench.LOAD_A * 1e3:g} mA, swept {min(temps):g} to {max(temps):g} C"))


def waveforms(run, name, vectors, window):
    """Temperature, time in us and vectors of each run point's waveform file,
    which must cover the window."""
    for point in run.points:
        wave = read_wrdata(run.file(point, name), ("time",) + vectors)
        time_us = wave["time"] * 1e6
        covers(point, time_us, window)
        yield run.temperature(point), time_us, wave


def plot_wake(runs, commit, output):
    run = Run(runs / "wake_tt", "wake", commit)
    figure, axes = new_figure(2)
    temps = []
    for temp, time_us, wave in waveforms(run, "wake_waveform.txt", ("v(en)", "v(vout)"),
                                         WAKE_WINDOW_US):
        temps.append(temp)
        axes[0].plot(time_us, wave["v(en)"], style(temp), label=f"{temp:g} C")
        axes[1].plot(time_us, wave["v(vout)"], style(temp), label=f"{temp:g} C")
    axes[0].set_ylabel("EN (V)")
    axes[1].set_ylabel("VOUT (V)")
    axes[1].set_xlabel("time (us)")
    axes[1].set_xlim(*WAKE_WINDOW_US)
    axes[0].set_title("Wake-up from EN at 10 mA, code 16")
    axes[1].legend(fontsize="small", loc="lower right")
    save(figure, output, "wake_up", run.caption(temperatures_text(temps)))


def plot_load(axes, time_us, wave, window, temp, label, colour=None):
    """VOUT and load current of one step waveform inside the window."""
    shown = (time_us >= window[0]) & (time_us <= window[1])
    axes[0].plot(time_us[shown], wave["v(vout)"][shown], style(temp), color=colour, label=label)
    axes[1].plot(time_us[shown], wave["@iload[current]"][shown] * 1e3, style(temp),
                 color=colour)


def finish_load(axes, window, title):
    axes[0].ticklabel_format(axis="y", useOffset=False)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].set_ylabel("load (mA)")
    axes[1].set_xlabel("time (us)")
    axes[1].set_xlim(*window)
    axes[0].set_title(title)
    axes[0].legend(fontsize="small", loc="upper right")


def plot_step(runs, commit, output):
    run = Run(runs / "step_tt", "step", commit)
    figure, axes = new_figure(2)
    temps = []
    for temp, time_us, wave in waveforms(run, "step_waveform.txt",
                                         ("v(vout)", "@iload[current]"), STEP_WINDOW_US):
        temps.append(temp)
        # only the steps, not the wake-up before them
        plot_load(axes, time_us, wave, STEP_WINDOW_US, temp, f"{temp:g} C")
    finish_load(axes, STEP_WINDOW_US, "Load step 1 to 10 mA and back, 1 us edges")
    save(figure, output, "load_step", run.caption(temperatures_text(temps)))


def plot_light_step(runs, commit, output):
    figure, axes = new_figure(2)
    captions = []
    for bench, edge, colour in LIGHT_BENCHES:
        run = Run(runs / f"{bench}_tt", bench, commit)
        temps = []
        for temp, time_us, wave in waveforms(run, f"{bench}_waveform.txt",
                                             ("v(vout)", "@iload[current]"), LIGHT_WINDOW_US):
            temps.append(temp)
            plot_load(axes, time_us, wave, LIGHT_WINDOW_US, temp, f"{edge}, {temp:g} C", colour)
        captions.append(run.caption(temperatures_text(temps)))
    finish_load(axes, LIGHT_WINDOW_US, "Load step 0 to 10 mA and back")
    save(figure, output, "light_step", "; ".join(captions))


def plot_release(runs, commit, output):
    figure, axes = new_figure(2)
    captions = []
    for bench, edge, colour in LIGHT_BENCHES:
        run = Run(runs / f"{bench}_tt", bench, commit).only("tt")
        temps = []
        for temp, time_us, wave in waveforms(run, f"{bench}_waveform.txt",
                                             ("v(vout)", "v(xdut.xloop.gate)"), RELEASE_WINDOW_US):
            temps.append(temp)
            shown = (time_us >= RELEASE_WINDOW_US[0]) & (time_us <= RELEASE_WINDOW_US[1])
            label = f"{edge}, {temp:g} C"
            axes[0].plot(time_us[shown], wave["v(vout)"][shown], style(temp), color=colour,
                         label=label)
            axes[1].plot(time_us[shown], wave["v(xdut.xloop.gate)"][shown], style(temp),
                         color=colour)
        captions.append(run.caption(temperatures_text(temps)))
    axes[0].ticklabel_format(axis="y", useOffset=False)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].set_ylabel("pass gate (V)")
    axes[1].set_xlabel("time (us)")
    axes[1].set_xlim(*RELEASE_WINDOW_US)
    axes[0].set_title("Release from 10 to 0 mA")
    axes[0].legend(fontsize="small", loc="upper right")
    save(figure, output, "release", "; ".join(captions))


def plot_loop(runs, commit, output):
    run = Run(runs / "loop_tt", "loop", commit)
    figure, axes = new_figure(2)
    temps = []
    for point in run.points:
        temp = run.temperature(point)
        temps.append(temp)
        for case, load, color in LOOP_CASES:
            path = run.file(point, f"{case}.loop")
            try:
                freq, gain_db, phase_deg = loop_curve(path)
            except LoopError as error:
                raise PlotError(str(error)) from None
            label = f"{load}, {temp:g} C"
            axes[0].semilogx(freq, gain_db, style(temp), color=color, label=label)
            axes[1].semilogx(freq, phase_deg, style(temp), color=color)
    axes[0].axhline(0, color="0.3", linewidth=0.8)
    axes[1].axhline(-180, color="0.3", linewidth=0.8)
    axes[1].set_yticks([0, -90, -180, -270, -360])
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].set_title("Regulator loop gain, 200 pF load")
    axes[0].legend(fontsize="small", loc="lower left")
    save(figure, output, "loop_gain",
         run.caption(f"{temperatures_text(temps)}, cases light and heavy"))


def plot_psrr(runs, commit, output):
    run = Run(runs / "psrr_tt", "psrr", commit)
    figure, axis = new_figure()
    temps = []
    for point in run.points:
        temp = run.temperature(point)
        temps.append(temp)
        for resistor, load, color in PSRR_CASES:
            wave = read_wrdata(run.file(point, f"psrr_{resistor}.txt"),
                               ("frequency", "v(vout)"))
            rejection_db = -20 * np.log10(np.abs(wave["v(vout)"]))
            axis.semilogx(wave["frequency"], rejection_db, style(temp), color=color,
                          label=f"{load}, {temp:g} C")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title("Supply rejection, VIN to VOUT")
    axis.legend(fontsize="small")
    save(figure, output, "supply_rejection", run.caption(temperatures_text(temps)))


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def enclosing_run(path):
    """The run folder and bench of a file that a signoff run wrote, or None."""
    for folder in path.resolve().parents:
        if (folder / "spec").is_dir() and (folder / "netlists").is_dir():
            bench = path.resolve().relative_to(folder / "spec").parts[0]
            return Run(folder, bench, read_commit(folder.parent))
    return None


def plot_codes(paths, output):
    figure, axes = new_figure(2)
    captions = []
    tested = False
    for path in paths:
        code, transistors, model = read_model_codes(path)
        run = enclosing_run(path)
        if run is None:
            label = "test input"
            tested = True
            captions.append(f"{path}, a file outside any signoff run, not simulated")
        else:
            point = path.resolve().parent
            temp = run.temperature(point)
            corner = point.name.split("_temp_")[0]
            label = f"{corner}, {temp:g} C"
            captions.append(run.caption(f"{temp:g} C", corners=[corner]) + f" from {path.name}")
        line, = axes[0].plot(code, model, label=f"model, {label}")
        axes[0].plot(code, transistors, "o", markersize=3, color=line.get_color(),
                     label=f"transistors, {label}")
        axes[1].plot(code, (model - transistors) * 1e3, "o-", markersize=3,
                     color=line.get_color())
    for limit in (-MODEL_ERROR_MV, MODEL_ERROR_MV):
        axes[1].axhline(limit, color="0.3", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].set_ylabel("model error (mV)")
    axes[1].set_xlabel("trim code")
    title = "VOUT against trim code, model and transistors"
    if tested:
        title += " (test input)"
    axes[0].set_title(title)
    axes[0].legend(fontsize="small")
    save(figure, output, "vout_code", "; ".join(captions))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet curves as PNGs.")
    parser.add_argument("output", type=Path, help="folder for the PNGs and captions")
    parser.add_argument("--runs", type=Path,
                        help="folder of the trim_tt, wake_tt, step_tt, step_light_tt, step_fast_tt, "
                             "loop_tt and psrr_tt runs")
    parser.add_argument("--model-codes", type=Path, nargs="+", default=[],
                        help="model_codes.csv files for the trim-code plot")
    arguments = parser.parse_args()
    if arguments.runs is None and not arguments.model_codes:
        parser.error("give --runs, --model-codes or both")

    arguments.output.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.runs is not None:
            commit = read_commit(arguments.runs)
            for plot in (plot_temperature, plot_wake, plot_step, plot_light_step, plot_release,
                         plot_loop, plot_psrr):
                plot(arguments.runs, commit, arguments.output)
        if arguments.model_codes:
            plot_codes(arguments.model_codes, arguments.output)
    except PlotError as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
