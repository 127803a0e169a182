#!/usr/bin/env python3
#---------------------------------------------------------------------
# noise_contributors.py  Main input-referred noise contributors
#---------------------------------------------------------------------
"""Group the device noise of a noise_parts run by block and device kind,
refer it to the input, and print the largest groups at each frequency."""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spar_measure.raw import RawError, read  # noqa: E402

DEFAULT_RAW   = "build/signoff/spar_ladder.sim.noise_parts/spec/noise_parts/tt/noise_parts.raw"
SPECTRUM_PLOT = "Noise Spectral Density Curves"

# device totals only: onoise.m.<path> or onoise_<name>, no component suffix
DEVICE = re.compile(r"^onoise(?:\.m\.|_)(?P<path>[^.]+(?:\.[^.]+)*?)$")
COMPONENT = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$|_(1overf|thermal|shot)$")


def group_of(path):
    parts = path.lower().split(".")
    kind = "nfet" if "nfet" in parts[-1] else "pfet" if "pfet" in parts[-1] else "resistor"
    names = [part for part in parts if part.startswith("x")]
    if "xladder" in names:
        index = names.index("xladder")
        block = "ladder " + names[index + 1][1:].upper() if index + 1 < len(names) else "ladder"
    elif "xtune" in names:
        block = "tune"
        for inner in names:
            if inner.startswith("xbias"):
                block = "tune bias"
            elif inner.startswith("xota"):
                block = "tune OTA"
            elif re.fullmatch(r"xr\d+", inner):
                block = "tune replica"
            elif re.fullmatch(r"xv\d+", inner):
                block = "tune VCM inverter"
            elif inner in ("xrt", "xrb"):
                block = "tune resistor"
    elif "xsrc" in names:
        block = "source resistors"
    else:
        block = "other"
    return f"{block}, {kind}"


def contributors(columns):
    try:
        frequency = columns["frequency"]
        onoise = columns["onoise_spectrum"]
        inoise = columns["inoise_spectrum"]
    except KeyError as error:
        raise RawError(f"missing vector {error}") from None

    groups = {}
    flicker = [0.0] * len(frequency)
    for name, values in columns.items():
        if COMPONENT.search(name):
            if name.endswith("1overf"):
                for point, value in enumerate(values):
                    flicker[point] += value * value
            continue
        match = DEVICE.match(name)
        if not match or name in ("onoise_spectrum",):
            continue
        key = group_of(match.group("path"))
        sums = groups.setdefault(key, [0.0] * len(frequency))
        for point, value in enumerate(values):
            sums[point] += value * value
    if not groups:
        raise RawError("no device noise vectors")

    table = []
    for point, freq in enumerate(frequency):
        if onoise[point] <= 0:
            raise RawError("zero output noise")
        gain = onoise[point] / inoise[point]
        total = inoise[point]
        rows = sorted(
            ((math.sqrt(power[point]) / gain, key) for key, power in groups.items()),
            reverse=True,
        )
        share = flicker[point] / onoise[point] ** 2
        table.append((freq, total, share, rows))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", default=DEFAULT_RAW)
    parser.add_argument("--top", type=int, default=8)
    args = parser.parse_args()

    try:
        table = contributors(read(args.raw, plot=SPECTRUM_PLOT).vectors)
    except RawError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for freq, total, flicker, rows in table:
        print(f"{freq:.0f} Hz: input-referred {1e9 * total:.1f} nV/rtHz, "
              f"{100 * flicker:.0f} % of power flicker (tt)")
        for density, key in rows[: args.top]:
            share = 100 * (density / total) ** 2
            print(f"  {key:<28s} {1e9 * density:8.1f} nV/rtHz  {share:5.1f} % of power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
