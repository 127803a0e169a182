#!/usr/bin/env python3
#---------------------------------------------------------------------
# held_pair.py  Clock-mode benches on the clock path's held pair
#---------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from spar_measure import clocked, raw
from spar_measure.errors import MeasureError
from ngspice_run import Runner, SimulationError, vector
import clock_post

#---------------------------------------------------------------------
# Settings
#---------------------------------------------------------------------
PERIOD_S       = 1 / 4096
FINAL_PERIODS  = 8

# The clock path's record must have settled: the mean of its last
# four periods may differ from the four before by this much.
SETTLED_V      = 10e-6
SETTLE_PERIODS = 4

# Tones check: four tones of 15 mV, whole periods in a 16 ms window
# that starts 4 ms after the clock. Smaller tones drown in the run's own
# error: 1 mV tones read the cutoff 2 % apart in two windows of one run,
# 5 mV tones 0.2 %. The tones' expansion of Gm, which lifts the corner
# about 0.6 % at 15 mV, is the same in both runs.
TONES_HZ       = (125, 250, 375, 2000)
TONES_START_S  = 14e-3
TONES_STOP_S   = 30e-3
POWER_PERIODS  = 32

# signoff's own variables; any other SIGNOFF_NAME is a parameter set by
# --at or a row's at, and goes to every deck of the bench
SIGNOFF_OWN    = {"DIR", "CORNER", "PROCESS", "VDD", "TEMP", "SEED", "HEADER", "NETLIST", "RES", "CAP", "HBT"}


#---------------------------------------------------------------------
# Clock path
#---------------------------------------------------------------------
def bench_params():
    """Parameters that signoff passes to a command bench, such as duty or vcmoff."""
    return {name[len("SIGNOFF_"):].lower(): value for name, value in os.environ.items()
            if name.startswith("SIGNOFF_") and name[len("SIGNOFF_"):] not in SIGNOFF_OWN}


def clock_path_levels(runner):
    """Held Vr and its common mode against VCM from the clock path alone."""
    run = runner.run("clock_path.sp", "clock_path", **bench_params())
    plot = run["clock_path.raw"]
    time = vector(plot, "time")
    levels = {"time": np.asarray(time, dtype=float)}
    for name in ("vr", "dcm"):
        wave = np.real(np.asarray(vector(plot, name)))
        last = clocked.window_mean(time, wave, time[-1], PERIOD_S, SETTLE_PERIODS)
        before = clocked.window_mean(time, wave, time[-1] - SETTLE_PERIODS * PERIOD_S, PERIOD_S, SETTLE_PERIODS)
        if abs(last - before) > SETTLED_V:
            raise MeasureError(f"clock path's {name} still moves {1e6 * (last - before):.1f} uV "
                               f"over its last {2 * SETTLE_PERIODS} periods")
        levels[name] = clocked.window_mean(time, wave, time[-1], PERIOD_S, FINAL_PERIODS)
    levels["vr_wave"] = np.real(np.asarray(vector(plot, "vr")))
    levels["vr_error_pct"] = run.figures()["vr_error_pct"]

    # when the clock guard's latch let the replica onto the hold
    valid = np.real(np.asarray(vector(plot, "valid")))
    risen = np.flatnonzero(valid > 0.5 * valid[-1])
    if valid[-1] < 0.5 * np.max(valid) or not risen.size or risen[0] == 0:
        raise MeasureError("clock path's hold never turned valid")
    levels["tvalid"] = float(time[risen[0]])
    return levels


def hold_params(levels):
    """Deck parameters of the held pair."""
    return {"mode": 1, "vr": levels["vr"], "dcm": levels["dcm"]}


def hold_figures(hold):
    return {"vr_held_mv": 1e3 * hold["vr"], "dcm_mv": 1e3 * hold["dcm"]}


def wave_elements(levels):
    """vr of the clock path's power-up as a PWL source, one point a period.

    The pair's common mode needs no wave: the held pair follows the
    filter's own VCM through the SC node's lag from 0 V, as the SC nodes
    do at power-up.
    """
    time = levels["time"]
    ends = PERIOD_S * np.arange(1, int(time[-1] / PERIOD_S * (1 + 1e-9)) + 1)
    starts = np.maximum(ends - PERIOD_S, time[0])
    means = clocked.Integral(time, levels["vr_wave"]).mean(starts, ends)
    points = ["0 0"] + [f"{end - 0.5 * PERIOD_S:.9g} {mean:.9g}" for end, mean in zip(ends, means)]
    return {"vvr": f"vvr  vr  0  pwl({' '.join(points)})"}


#---------------------------------------------------------------------
# Benches
#---------------------------------------------------------------------
def filter_bench(runner, deck, wave):
    """A filter deck with MODE high on the held pair; its own figures and the pair's."""
    levels = clock_path_levels(runner)
    hold = hold_params(levels)
    elements = None
    if wave:
        elements = wave_elements(levels)
        hold["tvalid"] = levels["tvalid"]
    figures = runner.run(deck, Path(deck).stem, elements, **bench_params(), **hold).figures()
    return figures | hold_figures(hold)


def tones_bench(runner):
    """The same tones and preset, clocked and on the held pair, and the clocked run's power."""
    hold = hold_params(clock_path_levels(runner))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(runner.run, "tones.sp", f"tones_{name}", clocked=value, **bench_params(), **hold)
                for name, value in (("clocked", 1), ("held", 0))}
        plots = {name: task.result()["tones.raw"] for name, task in runs.items()}

    # The tones' corner is the half-power point below the 125 Hz gain,
    # which serves to compare the two runs only.
    figures = {}
    for name in plots:
        tones = clock_post.tones_figures(clock_post.parser().parse_args(
            ["tones", f"tones_{name}/tones.raw", "--start", f"{TONES_START_S}", "--stop", f"{TONES_STOP_S}",
             "--tones", ",".join(f"{tone:g}" for tone in TONES_HZ)]))
        figures[f"fc_tones_{name}_hz"] = tones["fc_hz"]
    figures["fc_shift_pct"] = 100 * (figures["fc_tones_clocked_hz"] / figures["fc_tones_held_hz"] - 1)

    # levels over whole clock periods from the window's start
    stop = TONES_START_S + POWER_PERIODS * PERIOD_S
    for name, plot in plots.items():
        time = vector(plot, "time")
        figures[f"vddl_{name}_v"] = clocked.window_mean(time, vector(plot, "vddl"), stop, PERIOD_S, POWER_PERIODS)
        figures[f"power_{name}_uw"] = 1e6 * clocked.window_mean(time, vector(plot, "power"), stop, PERIOD_S,
                                                                POWER_PERIODS)
    figures["power_uw"] = figures["power_clocked_uw"]
    return figures | hold_figures(hold)


#---------------------------------------------------------------------
# Main
#---------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Clock-mode bench on the clock path's held pair")
    parser.add_argument("deck", help="a filter deck of benches/, or 'tones' for the clocked tones check")
    parser.add_argument("--wave", action="store_true",
                        help="drive the pair with the clock path's power-up wave, for a bench from a supply ramp")
    options = parser.parse_args()
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set, the bench runs under signoff")
    runner = Runner(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    if options.deck == "tones":
        if options.wave:
            raise SimulationError("the tones check starts from a preset, not from a wave")
        figures = tones_bench(runner)
    else:
        figures = filter_bench(runner, options.deck, options.wave)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, raw.RawError) as error:
        print(f"held_pair: {error}", file=sys.stderr)
        sys.exit(1)
