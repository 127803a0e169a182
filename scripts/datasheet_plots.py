#!/usr/bin/env python3
#---------------------------------------------------------------------
# datasheet_plots.py  Plots of the datasheet from fresh runs
#---------------------------------------------------------------------
import argparse
import csv
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from spar_measure.clocked import running_mean  # noqa: E402
from spar_measure.errors import MeasureError  # noqa: E402
from spar_measure.raw import RawError, read  # noqa: E402

#---------------------------------------------------------------------
# Settings
#---------------------------------------------------------------------
CONFIG      = "signoff/spar_ladder.toml"
LIMITS      = ROOT / "signoff" / "spar_ladder.limits.toml"
RUNS        = "build/plots"
IMAGES      = ROOT / "doc" / "img"
THD_RECORD  = ROOT / "records" / "model_thd.txt"
JOBS        = 2

CORNERS     = ("tt", "slow", "fast")
COLOURS     = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}

FIGURE_IN   = (5.0, 3.2)
DPI         = 100
MAX_BYTES   = 60_000
STEP_FROM_S = 20e-3

# clock-event cases of scripts/clock_cases.py: run folder, label, event
# times in ms
CASE_RUNS   = "build/clock_cases"
CLOCK_CASES = {
    "late_clock": ("no clock until 10 ms", (10,)),
    "clock_gap":  ("clock stopped from 15 to 20 ms", (15, 20)),
}
CLOCK_COLOURS = {"late_clock": "tab:purple", "clock_gap": "tab:orange"}
CLOCK_PERIOD_S = 1 / 4096
CLOCK_FROM_S   = 2e-3

# bench: corners, raw file the deck writes, row whose figure labels the plot
BENCHES = {
    "ac":    (CORNERS, "ac.raw",    "cutoff"),
    "noise": (("tt",), "noise.raw", "noise"),
    "step":  (("tt",), "step.raw",  "step"),
}


class PlotError(Exception):
    """A run or a record cannot give its plot."""


#---------------------------------------------------------------------
# Runs
#---------------------------------------------------------------------
def command(bench):
    corners = ",".join(BENCHES[bench][0])
    return f"signoff sim {CONFIG} {bench} --corner {corners} --out {RUNS}/{bench} -j {JOBS}"


def simulate(bench):
    line = command(bench)
    print(line, flush=True)

    # signoff sim exits 1 where a corner misses a row, as the cutoff does
    # at slow and fast, so 1 is let through. A run that failed gives no
    # figure, which figures() then reports.
    status = subprocess.run(shlex.split(line), cwd=ROOT).returncode
    if status not in (0, 1):
        raise PlotError(f"{line} exited with status {status}")


def figures(bench):
    """The figure of the bench's row at each of its corners, from values.csv."""
    corners, _, row = BENCHES[bench]
    path = ROOT / RUNS / bench / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            found = {entry["where"]: float(entry["value"]) for entry in csv.DictReader(handle) if entry["row"] == row}
    except (OSError, KeyError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None

    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"{path} has no {row} figure at {', '.join(missing)}: the run failed, see {command(bench)}")
    return {corner: found[corner] for corner in corners}


def vectors(bench, corner, *names):
    path = ROOT / RUNS / bench / "spec" / bench / corner / BENCHES[bench][1]
    try:
        raw = read(path)
    except RawError as error:
        raise PlotError(str(error)) from None

    missing = [name for name in names if name not in raw.vectors]
    if missing:
        raise PlotError(f"{path} has no vector {', '.join(missing)}")
    return [raw.vectors[name] for name in names]


def real(values, what):
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise PlotError(f"{what} has an imaginary part")
        values = values.real
    return np.asarray(values, dtype=float)


def limits(row):
    with open(LIMITS, "rb") as handle:
        rows = {entry["name"]: entry for entry in tomllib.load(handle)["spec"]}
    return rows[row].get("min"), rows[row].get("max")


#---------------------------------------------------------------------
# THD record
#---------------------------------------------------------------------
# A run's figures follow its label, "model tt thd_sweep=1.0: vddl_v=1.34",
# on one line or, in the model's part, one figure a line indented below.
# The lines of signoff's rows and its closing note are indented in the same
# way, and are passed over whole.
RUN_LINE   = re.compile(r"(?P<bench>model) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*):(?: (?P<rest>.*))?")
MORE_LINE  = re.compile(r"    (?P<rest>\S.*)")
NOTE_LINE  = re.compile(r"row \w+(?:, .*)?|Not a sign-off\..*")
STATUS     = re.compile(r"# exit status (?P<status>\d+)")
FIGURE     = re.compile(r"(?P<name>\w+)=(?P<value>\S+)")
MODEL_THD  = re.compile(r"thd_(?P<kind>model|transistor)_(?P<mvpp>\d+)mvpp_pct")


def read_thd_record():
    """{corner: {"model" and "transistors": (mVpp, THD in %) arrays}} from the record."""
    name = THD_RECORD.relative_to(ROOT)
    if not THD_RECORD.is_file():
        raise PlotError(f"{name} is missing: run make model-thd first")

    runs = {}
    run = None
    for index, line in enumerate(THD_RECORD.read_text().splitlines(), 1):
        where = f"{name}, line {index}"
        status = STATUS.fullmatch(line)
        head = RUN_LINE.fullmatch(line)
        more = MORE_LINE.fullmatch(line)

        # signoff sim exits 1 where a point misses a row
        if status:
            if int(status["status"]) > 1:
                raise PlotError(f"{where}: a run of make model-thd exited with status {status['status']}")
        elif not line.strip() or line.startswith("#"):
            continue
        elif head:
            key = (head["bench"], head["corner"], head["at"].strip())
            if key in runs:
                raise PlotError(f"{where}: {' '.join(key)} is given twice")
            run = runs[key] = {}
            add_figures(run, head["rest"] or "", where)
        elif NOTE_LINE.fullmatch(line):
            run = None
        elif more:
            if run is not None:
                add_figures(run, more["rest"], where)
        else:
            raise PlotError(f"{where}: unparsed line {line!r}")

    curves = {corner: {"model": {}, "transistors": {}} for corner in CORNERS}
    for (bench, corner, at), found in runs.items():
        if corner not in curves:
            raise PlotError(f"{name}: corner {corner} is not one of {', '.join(CORNERS)}")
        for figure in found:
            if match := MODEL_THD.fullmatch(figure):
                kind = "model" if match["kind"] == "model" else "transistors"
                curves[corner][kind][int(match["mvpp"])] = number(found, figure, f"{name}: {bench} {corner}")

    for corner, kinds in curves.items():
        for kind, points in kinds.items():
            if not points:
                raise PlotError(f"{name} has no {kind} THD at {corner}: run make model-thd again")
            kinds[kind] = tuple(np.array(column, dtype=float) for column in zip(*sorted(points.items())))
    return curves


def add_figures(run, text, where):
    """Each "name=value" of a run; a run that failed prints its fault in their place."""
    if not text.strip():
        return
    for word in text.split(", "):
        figure = FIGURE.fullmatch(word.strip())
        if not figure:
            raise PlotError(f"{where}: a run gave no figures: {text}")
        run[figure["name"]] = figure["value"]


def number(run, name, where):
    if name not in run:
        raise PlotError(f"{where} has no {name}")
    try:
        return float(run[name])
    except ValueError:
        raise PlotError(f"{where}: {name} is {run[name]!r}, not a number") from None


#---------------------------------------------------------------------
# Figures
#---------------------------------------------------------------------
def new_figure(title, source):
    figure, axes = plt.subplots(figsize=FIGURE_IN, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.tick_params(which="both", labelsize=7)
    axes.grid(True, which="major", linewidth=0.5, alpha=0.6)
    axes.grid(True, which="minor", linewidth=0.3, alpha=0.3)
    figure.text(0.01, 0.012, f"Data: {source}", fontsize=5.5, family="monospace", color="0.35")
    return figure, axes


def plain_numbers(axis, locator=None):
    if locator:
        axis.set_major_locator(locator)
    axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(NullFormatter())


def save(figure, name):
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    path = IMAGES / name

    # Only the source goes in the metadata, so that a figure redrawn from
    # the same data gives the same file.
    figure.savefig(path, dpi=DPI, metadata={"Software": None, "Source": "make plots"})
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path.relative_to(ROOT)} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path.relative_to(ROOT)}, {size // 1024} kB")


def plot_response():
    cutoff = figures("ac")
    low, high = limits("cutoff")
    figure, axes = new_figure("Differential gain at tt, slow and fast, FDDTA extracted", command("ac"))
    axes.axvspan(low, high, color="0.88", label=f"cutoff row, {low:g} to {high:g} Hz")

    floor = 0.0
    for corner in CORNERS:
        frequency, gain = vectors("ac", corner, "frequency", "gain")
        gain = real(gain, f"gain at {corner}")
        floor = min(floor, gain.min())
        axes.semilogx(frequency, gain, color=COLOURS[corner], linewidth=1.1,
                      label=f"{corner}, -3 dB at {cutoff[corner]:.1f} Hz")

    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(20 * np.floor(floor / 20), 5)
    plain_numbers(axes.xaxis)
    axes.set_xlabel("Frequency (Hz)", fontsize=8)
    axes.set_ylabel("Gain (dB)", fontsize=8)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, "response.png")


def plot_noise():
    total = figures("noise")["tt"]
    frequency, density = vectors("noise", "tt", "frequency", "noise1.inoise_spectrum")
    figure, axes = new_figure("Input-referred noise density at tt, FDDTA extracted", command("noise"))
    axes.loglog(frequency, 1e9 * density, color=COLOURS["tt"], linewidth=1.1,
                label=f"{total:.1f} µVrms from {frequency[0]:g} to {frequency[-1]:g} Hz")

    axes.set_xlim(frequency[0], frequency[-1])
    plain_numbers(axes.xaxis)
    plain_numbers(axes.yaxis, LogLocator(subs=(1, 2, 3, 5)))
    axes.set_xlabel("Frequency (Hz)", fontsize=8)
    axes.set_ylabel("Noise density (nV/√Hz)", fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, "noise.png")


def plot_step():
    overshoot = figures("step")["tt"]
    time, output = vectors("step", "tt", "time", "vo")
    shown = time >= STEP_FROM_S
    figure, axes = new_figure("Step response at tt, FDDTA extracted", command("step"))
    axes.plot(1e3 * time[shown], 1e3 * output[shown], color=COLOURS["tt"], linewidth=1.1,
              label=f"overshoot {overshoot:.2f} %")

    axes.set_xlim(1e3 * STEP_FROM_S, 1e3 * time[-1])
    axes.set_xlabel("Time (ms)", fontsize=8)
    axes.set_ylabel("Differential output (mV)", fontsize=8)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, "step.png")


def plot_thd(curves):
    _, limit = limits("thd")
    figure, axes = new_figure("THD at 50 Hz, tt, slow and fast, FDDTA extracted",
                              f"make model-thd ({THD_RECORD.relative_to(ROOT)})")
    for corner in CORNERS:
        axes.semilogy(*curves[corner]["model"], color=COLOURS[corner], linewidth=1.1, label=corner)
        axes.semilogy(*curves[corner]["transistors"], color=COLOURS[corner], linestyle="none",
                      marker="o", markersize=5, markerfacecolor="none")

    axes.axhline(limit, color="0.4", linewidth=0.8, linestyle="--")
    key = [Line2D([], [], color="0.3", linewidth=1.1, label="model fitted to the FDDTA"),
           Line2D([], [], color="0.3", linestyle="none", marker="o", markerfacecolor="none", label="transistors"),
           Line2D([], [], color="0.4", linewidth=0.8, linestyle="--", label=f"THD row, {limit:g} %")]
    corners = axes.legend(fontsize=7, loc="upper left")
    axes.add_artist(corners)
    axes.legend(handles=key, fontsize=7, loc="lower right")

    axes.set_xlabel("Input amplitude (mVpp differential)", fontsize=8)
    axes.set_ylabel("THD (%)", fontsize=8)
    plain_numbers(axes.yaxis, LogLocator(subs=(1, 2, 5)))
    save(figure, "thd_amplitude.png")


def case_command(corner):
    return f"python3 scripts/clock_cases.py --cases {','.join(CLOCK_CASES)} --corners {corner}"


def case_vectors(case, corner):
    """Time and VDDL of a case's run, from the raw file that its deck wrote."""
    base = ROOT / CASE_RUNS / case / corner / "spec" / "clock_events"
    paths = sorted(base.glob(f"{corner}*/events.raw"))
    if len(paths) != 1:
        found = "none" if not paths else f"{len(paths)} runs"
        raise PlotError(f"{base.relative_to(ROOT)} holds {found}, not one run: run {case_command(corner)} first")
    try:
        raw = read(paths[0])
    except RawError as error:
        raise PlotError(str(error)) from None
    # ngspice names a written vector v(vddl) where it shares a node's name
    name = next((key for key in ("vddl", "v(vddl)") if key in raw.vectors), None)
    if name is None:
        raise PlotError(f"{paths[0].relative_to(ROOT)} has no vector vddl")
    return real(raw.vectors["time"], "time"), real(raw.vectors[name], "vddl")


def plot_clock_events(corner):
    figure, axes = new_figure(f"VDDL through a late clock and a clock gap at {corner}, one-period means",
                              case_command(corner))
    for case, (label, events) in CLOCK_CASES.items():
        time, vddl = case_vectors(case, corner)
        try:
            ends, means = running_mean(time, vddl, CLOCK_PERIOD_S)
        except MeasureError as error:
            raise PlotError(f"{case} at {corner}: {error}") from None
        shown = ends >= CLOCK_FROM_S
        axes.plot(1e3 * ends[shown], means[shown], color=CLOCK_COLOURS[case], linewidth=1.1, label=label)
        for event in events:
            axes.axvline(event, color=CLOCK_COLOURS[case], linewidth=0.6, linestyle=":")

    # the supply ramp is left out, so that the moves at the events show
    axes.set_xlim(1e3 * CLOCK_FROM_S, 1e3 * ends[-1])
    axes.set_xlabel("Time from the supply ramp (ms)", fontsize=8)
    axes.set_ylabel("VDDL (V)", fontsize=8)
    axes.legend(fontsize=7, loc="best")
    save(figure, "clock_events.png")


#---------------------------------------------------------------------
# Main
#---------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots.")
    parser.add_argument("--clock-events", metavar="CORNER", nargs="?", const="slow",
                        help="draw only VDDL through the late clock and the clock gap, from their case runs "
                             "(default corner slow)")
    options = parser.parse_args()

    # The case runs take about an hour at one corner, so this plot has
    # its own target and never starts them.
    if options.clock_events:
        IMAGES.mkdir(parents=True, exist_ok=True)
        plot_clock_events(options.clock_events)
        return

    # The record is read first, so that a missing one stops the target
    # before the runs.
    curves = read_thd_record()

    for bench in BENCHES:
        simulate(bench)

    IMAGES.mkdir(parents=True, exist_ok=True)
    plot_response()
    plot_noise()
    plot_step()
    plot_thd(curves)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"datasheet_plots.py: {error}")
