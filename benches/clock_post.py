#!/usr/bin/env python3
#---------------------------------------------------------------------
# clock_post.py  Figures of the clocked transient benches
#---------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from spar_measure import clocked, raw
from spar_measure.errors import MeasureError, PolarityError

FINAL_PERIODS  = 8
POLARITY_DEG   = 90.0
MOVING         = "vddl"

# A tone that the deck does not apply still shows in the record, at up
# to a few 1e-6 of the others with clock ripple on the node, and the
# ratio of two such residues is no gain. A tone of the reference wave
# below this share of its strongest one is taken as missing.
MISSING_TONE   = 1e-4

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE    = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)
NAME     = re.compile(r"[a-z_][a-z0-9_]*")


#---------------------------------------------------------------------
# Arguments
#---------------------------------------------------------------------
def spice_value(text):
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def tone_list(text):
    tones = [spice_value(part) for part in text.split(",")]
    if any(tone <= 0 for tone in tones):
        raise argparse.ArgumentTypeError(f"tones must be positive: {text!r}")
    return tones


def tolerance(text):
    name, equals, value = text.partition("=")
    name = name.strip().lower()
    if not equals or not NAME.fullmatch(name):
        raise argparse.ArgumentTypeError(f"expected NAME=VALUE, not {text!r}")
    return name, spice_value(value)


def parser():
    main = argparse.ArgumentParser(description="Figures of a clocked transient run.")
    commands = main.add_subparsers(dest="command", required=True)

    tones = commands.add_parser("tones", help="gain, corner and stopband from a multitone run")
    tones.add_argument("file")
    tones.add_argument("--start", type=spice_value, required=True)
    tones.add_argument("--stop", type=spice_value, required=True)
    tones.add_argument("--tones", type=tone_list, required=True)
    tones.add_argument("--dc", action="store_true")
    tones.add_argument("--offset-start", type=spice_value)
    tones.add_argument("--offset-stop", type=spice_value)

    settle = commands.add_parser("settle", help="settling time of clock-period means")
    settle.add_argument("file")
    settle.add_argument("--period", type=spice_value, required=True)
    settle.add_argument("--tolerance", type=tolerance, nargs="+", required=True, metavar="NAME=V")
    settle.add_argument("--event", type=spice_value, metavar="TIME",
                        help=f"also print {MOVING}_move_mv, the largest move of {MOVING}'s period means after TIME")
    return main


#---------------------------------------------------------------------
# Records
#---------------------------------------------------------------------
def load(file):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, the script runs under signoff")
    plot = raw.read(Path(folder) / file)
    if plot.complex:
        raise MeasureError(f"{file} holds a {plot.plot} plot, not a transient")
    return plot


def vector(plot, name):
    for key in (name, f"v({name})", f"i({name})"):
        if key in plot.vectors:
            return plot.vectors[key]
    raise MeasureError(f"no vector {name} in the {plot.plot} plot (only {', '.join(plot.vectors)})")


def tone_name(frequency):
    return f"{frequency:g}".replace(".", "p").replace("+", "")


def ratio(plot, top, bottom, tones, start, stop):
    time = vector(plot, "time")
    numerator, denominator = vector(plot, top), vector(plot, bottom)
    reference = clocked.phasors(time, denominator, tones, start, stop)
    strongest = np.max(np.abs(reference))
    for tone, value in zip(tones, reference):
        if not abs(value) > MISSING_TONE * strongest:
            raise MeasureError(f"no {tone:g} Hz tone in {bottom}")
    return clocked.phasors(time, numerator, tones, start, stop) / reference


def decibels(value):
    if not value > 0:
        raise MeasureError(f"gain {value:.4g} has no value in dB")
    return 20 * math.log10(value)


#---------------------------------------------------------------------
# Subcommands
#---------------------------------------------------------------------
def tones_figures(options):
    if not options.dc and (options.offset_start is not None or options.offset_stop is not None):
        raise MeasureError("--offset-start and --offset-stop need --dc")
    if options.dc and (options.offset_start is None or options.offset_stop is None):
        raise MeasureError("--dc needs --offset-start and --offset-stop")
    plot = load(options.file)
    tones = np.array(options.tones)
    gain = ratio(plot, "vo", "vd", tones, options.start, options.stop)
    gain_db = np.array([decibels(abs(value)) for value in gain])

    # polarity on the lowest tone
    lowest, highest = np.argmin(tones), np.argmax(tones)
    phase = math.degrees(np.angle(gain[lowest]))
    if abs(phase) > POLARITY_DEG:
        raise PolarityError(f"phase {phase:.1f} deg at {tones[lowest]:g} Hz, the output pair is swapped")

    figures = {f"gain_{tone_name(tone)}hz_db": value for tone, value in zip(tones, gain_db)}
    reference = gain_db[lowest]
    figures["fc_hz"] = clocked.corner_hz(tones, gain_db, reference)
    figures["stopband_db"] = reference - gain_db[highest]
    figures["dc_gain_db"] = dc_gain_db(plot, options) if options.dc else reference
    return figures


def dc_gain_db(plot, options):
    # The tones average out of the offset window only over whole periods.
    span = options.offset_stop - options.offset_start
    for tone in options.tones:
        cycles = span * tone
        if round(cycles) < 1 or abs(cycles - round(cycles)) > clocked.WHOLE_PERIODS:
            raise MeasureError(f"offset window holds {cycles:.7g} periods of {tone:g} Hz, not a whole number")

    time = vector(plot, "time")
    steps = {}
    for name in ("vo", "vd"):
        wave = vector(plot, name)
        means = [clocked.window_mean(time, wave, stop, stop - start, 1)
                 for start, stop in ((options.start, options.stop), (options.offset_start, options.offset_stop))]
        steps[name] = means[0] - means[1]
    if steps["vd"] == 0:
        raise MeasureError("vd has the same mean in both windows")
    gain = steps["vo"] / steps["vd"]
    if gain < 0:
        raise PolarityError(f"DC gain {gain:.4g} is negative, the output pair is swapped")
    return decibels(gain)


def settle_figures(options):
    names = [name for name, _ in options.tolerance]
    if len(set(names)) != len(names):
        raise MeasureError(f"a wave is named twice in {', '.join(names)}")
    plot = load(options.file)
    time = vector(plot, "time")
    figures = {}
    settled = []
    for name, band in options.tolerance:
        wave = vector(plot, name)
        final = clocked.window_mean(time, wave, time[-1], options.period, FINAL_PERIODS)

        # A record cut short still drifts at its end, and its last periods
        # would pass for the final value. It is refused when the mean moves
        # by more than the tolerance from one group of periods to the next.
        before = clocked.window_mean(time, wave, time[-1] - FINAL_PERIODS * options.period, options.period, FINAL_PERIODS)
        if abs(final - before) > band:
            raise MeasureError(f"{name} still moves {final - before:.4g} over the last {2 * FINAL_PERIODS} periods, "
                               f"more than its tolerance of {band:g}")

        ends, means = clocked.running_mean(time, wave, options.period)
        settled.append(clocked.settle_time(ends, means, final, band, start=ends[0]))
        figures[f"{name}_final"] = final
    figures = {"settle_ms": 1e3 * max(settled)} | figures
    if options.event is not None:
        figures[f"{MOVING}_move_mv"] = 1e3 * move(time, vector(plot, MOVING), options.period, options.event)
    return figures


def move(time, wave, period, event):
    """Largest departure of the period means after event from the mean of the period before it."""
    if event - period < time[0] or event >= time[-1]:
        raise MeasureError(f"event at {event:g} s leaves no period before it or no record after it "
                           f"({time[0]:g} to {time[-1]:g} s)")
    time, wave = clocked.record(time, wave)
    before = clocked.window_mean(time, wave, event, period, 1)

    # The mean of a kick peaks where the window's start meets the kick,
    # one period after a point of the record, so those ends are taken too.
    ends = np.union1d(time, time + period)
    ends = ends[(ends > event) & (ends >= time[0] + period) & (ends <= time[-1])]
    means = clocked.Integral(time, wave).mean(ends - period, ends)
    departure = means - before
    return float(departure[np.argmax(np.abs(departure))])


#---------------------------------------------------------------------
# Main
#---------------------------------------------------------------------
COMMANDS = {"tones": tones_figures, "settle": settle_figures}


def main():
    options = parser().parse_args()
    figures = COMMANDS[options.command](options)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, raw.RawError) as error:
        print(f"clock_post: {error}", file=sys.stderr)
        sys.exit(1)
