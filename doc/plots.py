# Datasheet plots
import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402

CURVES_FILE = "model_curves.csv"
CURVES_HEADER = ["temp_c", "before_mhz", "after_mhz", "after_cold_mhz", "after_hot_mhz"]
CURVES_TEMPS = list(range(-40, 126, 5))
TRACE_FILE = "cal_trace_27.csv"
TRACE_HEADER = ["time_us", "icode", "scode", "done"]
STARTUP_FINAL = "startup_final.txt"
STARTUP_RAMP = "startup_ramp.txt"

# The start-up bench ramps VDD from zero over its first microsecond
RAMP_END_S = 1e-6
TARGET_MHZ = 100.0

# Plot size: 640 x 400 pixels
FIGSIZE = (6.4, 4.0)
DPI = 100
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red", "ss_cold_lowrc": "tab:purple",
                  "ff_hot_highrc": "tab:orange"}


class PlotError(Exception):
    pass


def read_table(path, header):
    """Read a CSV file with the given header into columns of floats."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [word.strip() for word in rows[0]] != header:
        raise PlotError(f"{path}: header is not {','.join(header)}")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows[1:], 2):
        if not row or all(not word.strip() for word in row):
            continue
        if len(row) != len(header):
            raise PlotError(f"{path}:{number}: {len(row)} fields, need {len(header)}")
        for name, word in zip(header, row):
            try:
                value = float(word)
            except ValueError:
                raise PlotError(f"{path}:{number}: {name} is not a number: {word.strip()[:20]}") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {name} is not finite")
            columns[name].append(value)
    if not columns[header[0]]:
        raise PlotError(f"{path}: no rows")
    return columns


def read_curves(path):
    """Read the model's frequency curves over -40 to 125 C every 5 C."""
    columns = read_table(path, CURVES_HEADER)
    if columns["temp_c"] != CURVES_TEMPS:
        raise PlotError(f"{path}: temperatures are not -40 to 125 C every 5 C")
    for name in CURVES_HEADER[1:]:
        if min(columns[name]) <= 0:
            raise PlotError(f"{path}: {name} holds a frequency at or below zero")
    return columns


def read_trace(path):
    """Read the calibration's code changes: time, ICODE, SCODE, DONE."""
    columns = read_table(path, TRACE_HEADER)
    times = columns["time_us"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise PlotError(f"{path}: time goes backwards")
    for name, top in (("icode", 63), ("scode", 7), ("done", 1)):
        if any(value != int(value) or not 0 <= value <= top for value in columns[name]):
            raise PlotError(f"{path}: {name} is not a whole number from 0 to {top}")
    return columns


def cycle_frequencies(times, values, level):
    """Frequency of each cycle between rising crossings, placed at the cycle's middle."""
    edges = measure.crossings(times, values, level, True)
    if len(edges) < 2:
        raise PlotError("fewer than two rising edges")
    middles = [(first + second) / 2 for first, second in zip(edges, edges[1:])]
    frequencies = [1 / (second - first) for first, second in zip(edges, edges[1:])]
    return middles, frequencies


def startup_curve(folder):
    """Cycle-by-cycle frequency of a start-up run, and its final frequency from the operating point."""
    try:
        final_times, final_values = measure.read_waveform(Path(folder, STARTUP_FINAL))
        final = measure.frequency(final_times, final_values, measure.RUN_START, measure.SHORT_CYCLES)
        times, values = measure.read_waveform(Path(folder, STARTUP_RAMP))
        # Take the level from the settled swing, after the ramp
        level = measure.threshold([v for t, v in zip(times, values) if t >= RAMP_END_S])
    except measure.MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None
    middles, frequencies = cycle_frequencies(times, values, level)
    return [t - RAMP_END_S for t in middles], frequencies, final


def find_runs(folder, name):
    """Find each run folder under folder that holds the named file."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    found = sorted(path.parent for path in folder.rglob(name))
    if not found:
        raise PlotError(f"{folder}: no {name} in it or below it")
    return found


def colour(run):
    return CORNER_COLOURS.get(run.name.split("_temp")[0], None)


def run_label(run):
    """Name a run folder such as tt_temp_-40 as 'tt, -40 C'."""
    corner, _, temp = run.name.partition("_temp_")
    return f"{corner}, {temp} C" if temp else corner


def new_figure(rows=1, columns=1, sharex=False):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, columns, figsize=FIGSIZE, dpi=DPI, sharex=sharex)
    return plt, figure, axes


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    print(f"plots: wrote {path}, {size // 1024} kB")
    if size > 100 * 1024:
        raise PlotError(f"{path} is {size // 1024} kB, above 100 kB")


def plot_temperature(runs, out, run_name):
    plt, figure, (before, after) = new_figure(1, 2)
    for run in runs:
        curves = read_curves(run / CURVES_FILE)
        temps = curves["temp_c"]
        line_colour = colour(run)
        before.plot(temps, curves["before_mhz"], color=line_colour, label=run_label(run))
        after.plot(temps, curves["after_mhz"], color=line_colour, label=run_label(run))
        after.plot(temps, curves["after_cold_mhz"], color=line_colour, linestyle=":", linewidth=1)
        after.plot(temps, curves["after_hot_mhz"], color=line_colour, linestyle="--", linewidth=1)
    for axes, title in ((before, "before calibration"), (after, "after calibration")):
        axes.axhspan(TARGET_MHZ * 0.97, TARGET_MHZ * 1.03, color="0.92", zorder=0)
        axes.set_xlabel("temperature (C)")
        axes.set_title(title, fontsize=9)
        axes.grid(True, linewidth=0.3)
    before.set_ylabel("f (MHz)")
    before.legend(fontsize=7)
    after.legend(fontsize=7, title="calibrated at 27 C; dotted -40 C, dashed 125 C", title_fontsize=6)
    figure.suptitle(f"Frequency against temperature, model, band 100 MHz ±3 %\nrun: {run_name}", fontsize=9)
    save(plt, figure, out / "plot_temperature.png")


def plot_calibration(runs, out, run_name):
    plt, figure, (icode_axes, scode_axes) = new_figure(2, 1, sharex=True)
    for run in runs:
        trace = read_trace(run / TRACE_FILE)
        line_colour = colour(run)
        times = trace["time_us"]
        icode_axes.step(times, trace["icode"], where="post", color=line_colour, label=run_label(run))
        scode_axes.step(times, trace["scode"], where="post", color=line_colour, label=run_label(run))
        done = [t for t, d in zip(times, trace["done"]) if d]
        if done:
            icode_axes.axvline(done[0], color=line_colour, linestyle=":", linewidth=1)
    icode_axes.set_ylabel("ICODE")
    icode_axes.set_ylim(-2, 65)
    scode_axes.set_ylabel("SCODE")
    scode_axes.set_ylim(-0.5, 7.5)
    scode_axes.set_xlabel("time (us); dotted: DONE rises")
    for axes in (icode_axes, scode_axes):
        axes.grid(True, linewidth=0.3)
    icode_axes.legend(fontsize=7)
    figure.suptitle(f"Calibration at 27 C, model with the logic\nrun: {run_name}", fontsize=9)
    save(plt, figure, out / "plot_calibration.png")


def plot_startup(runs, out, run_name):
    plt, figure, axes = new_figure()
    for run in runs:
        times, frequencies, final = startup_curve(run)
        axes.plot([t * 1e6 for t in times], [f / 1e6 for f in frequencies], marker=".", markersize=2,
                  linewidth=0.8, label=f"{run_label(run)}, final {final / 1e6:.1f} MHz")
        axes.axhspan(final / 1e6 * 0.99, final / 1e6 * 1.01, color="0.9", zorder=0)
    axes.axvspan(-RAMP_END_S * 1e6, 0, color="0.95", zorder=0)
    axes.axvline(2.0, color="0.4", linestyle=":", linewidth=1)
    axes.set_xlabel("time after the supply ramp ends (us); ramp shaded, dotted: the row's 2 us")
    axes.set_ylabel("f, cycle by cycle (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Start-up with forced codes, extracted core, bands final ±1 %\nrun: {run_name}", fontsize=9)
    save(plt, figure, out / "plot_startup.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots from bench run folders.")
    parser.add_argument("--model", nargs="+", type=Path, default=[],
                        help="'signoff sim ... model --out' folders, one per corner")
    parser.add_argument("--startup", type=Path, help="'signoff sim ... startup --out' folder")
    parser.add_argument("--run", default="signoff sim", help="name of the run, for the titles")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    if not args.model and not args.startup:
        raise PlotError("give --model folders, a --startup folder or both")

    # Find every run before drawing any
    model_runs = [run for folder in args.model for run in find_runs(folder, CURVES_FILE)]
    trace_runs = [run for folder in args.model for run in find_runs(folder, TRACE_FILE)]
    startup_runs = find_runs(args.startup, STARTUP_RAMP) if args.startup else []
    print(f"plots: {len(model_runs)} model runs, {len(startup_runs)} start-up runs")

    # Draw the plots
    args.out.mkdir(parents=True, exist_ok=True)
    if model_runs:
        plot_temperature(model_runs, args.out, args.run)
        plot_calibration(trace_runs, args.out, args.run)
    if startup_runs:
        plot_startup(startup_runs, args.out, args.run)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plots: failed: {error}", file=sys.stderr)
        sys.exit(1)
