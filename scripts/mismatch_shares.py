#!/usr/bin/env python3
#---------------------------------------------------------------------
# mismatch_shares.py  Contributors to the clock mode's cutoff spread
#---------------------------------------------------------------------
"""Rerun the samples of the fc_clock sweep with the mismatch of one group
of devices at a time, and add each group's share to its record."""

import argparse
import concurrent.futures
import math
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
SWEEP = "build/mismatch/fc_clock"
NOMINAL = "build/mismatch/fc_clock_nominal"
RUNS = "build/mismatch/fc_clock_shares"
RECORD = ROOT / "records" / "mismatch_fc_clock.txt"
HEADING = "Shares of the spread"

# A kit device is switched out of the draw by a huge mult. The kit's
# MOSFETs, poly resistors and MIM plates use mult only in their mismatch
# term (AGAUSS(0,1,1)/sqrt(l*w*mult)), and every draw is still taken, so
# the devices left on keep the values of the full sample.
OFF = "1e12"

KIT = re.compile(r"^(x\S+)\s.*\bsky130_fd_pr__\w+", re.I)
OWN = re.compile(r"^(x\S+)\s.*\s(fddta|fddta_inv)\s*$", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
FIGURE = re.compile(r"^(\w+) = (\S+)$")

#---------------------------------------------------------------------
# Groups
#---------------------------------------------------------------------
# (subcircuit, instance) patterns, first match wins; "" is the top level
RULES = [
    ("bias",       r"x(ref\d+|ik)[a-d]\d?",     "kcopy"),
    ("bias",       r"xdiv[ab]\d?",              "first"),
    ("bias",       r".*",                       "rest"),
    ("is_divider", r"xpd\d+[ab]\d?",            "pdiode"),
    ("is_divider", r"xsrc[ab]\d?",              "source"),
    ("is_divider", r"xfd[ab]\d?",               "feed"),
    ("is_divider", r"x(nd|sn)\w+",              "sink"),
    ("ota5t",      r".*",                       "ota"),
    ("phase_gen",  r".*",                       "sc"),
    ("sc_ref",     r".*",                       "sc"),
    ("tune_open",  r"xr\d+",                    "replica"),
    ("tune_open",  r"xg\d+",                    "guard"),
    ("tune_open",  r"xv\d+",                    "vcm"),
    ("tune_open",  r".*",                       "rest"),
    ("ladder",     r".*",                       "ladder"),
    ("",           r"x(mc[tb]|l[tb]\d+|cm\d+)", "sc"),
]

DIVIDER = ("first", "pdiode", "source", "feed", "sink")
GROUPS = ("kcopy", *DIVIDER, "ota", "sc", "replica", "guard", "vcm", "ladder", "rest")

NAMES = {
    "kcopy":   "k:1 copy and the reference diode (bias xik, xref)",
    "first":   "Is divider, first stage Iref/10 (bias xdiv)",
    "pdiode":  "Is divider, PMOS diode (xpd)",
    "source":  "Is divider, source output (xsrc)",
    "feed":    "Is divider, sink feed (xfd)",
    "sink":    "Is divider, NMOS sink pair (xnd, xsn)",
    "divider": "Is divider, all of it",
    "ota":     "error OTA",
    "sc":      "phase generator, SC pair, mode switches, gate load",
    "replica": "replica FDDTAs (xr1 to xr10)",
    "guard":   "replica latch guards (xg1, xg2)",
    "vcm":     "VCM bank (xv1 to xv24)",
    "ladder":  "ladder FDDTAs and capacitors",
    "rest":    "the rest (other bias copies, pass device, start-up, R path)",
    "balance": "replica FDDTAs, latch guards and error OTA",
    "others":  "VCM bank and the rest",
}

# the groups of each split; a group not listed is off
LAYER1 = {"divider": DIVIDER, "sc": ("sc",), "kcopy": ("kcopy",)}
LAYER2 = {"all": GROUPS, "balance": ("replica", "guard", "ota"), "kcopy": ("kcopy",), "ladder": ("ladder",),
          "others": ("vcm", "rest")}


# Extraction renames the drawn bias block's devices, so its copies are
# also found by their series chain from the output down to vss.
CHAINS = {"iref": "kcopy", "ik": "kcopy", "idiv": "first"}


def chains_of(text):
    """The group of each device in a chain of the bias block that ends on one of CHAINS."""
    pins, subckt = {}, ""
    for line in text.splitlines():
        if match := SUBCKT.match(line):
            subckt = match[1].lower()
        elif re.match(r"^\.ends\b", line, re.I):
            subckt = ""
        elif subckt == "bias" and (match := KIT.match(line)):
            drain, _, source = line.split()[1:4]
            pins[match[1]] = (drain.lower(), source.lower())
    groups = {}
    for output, group in CHAINS.items():
        ends = [output]
        while ends:
            net = ends.pop()
            for name, (drain, source) in pins.items():
                if name not in groups and net in (drain, source):
                    groups[name] = group
                    other = source if drain == net else drain
                    if other != "vss":
                        ends.append(other)
    return groups


def group_of(subckt, instance):
    for pattern, name, group in RULES:
        if re.fullmatch(pattern, subckt, re.I) and re.fullmatch(name, instance, re.I):
            return group
    return "rest"


def masked(text):
    """The netlist with every kit device's mult and every FDDTA's mm set by its group's parameter."""
    lines, subckt, chains = [], "", chains_of(text)
    for line in text.splitlines():
        if match := SUBCKT.match(line):
            subckt = match[1].lower()
            if subckt in ("fddta", "fddta_inv"):
                line += " mm=1"
        elif re.match(r"^\.ends\b", line, re.I):
            subckt = ""
        elif match := KIT.match(line):
            own = subckt in ("fddta", "fddta_inv")
            group = (subckt == "bias" and chains.get(match[1])) or group_of(subckt, match[1])
            line += " mult={mm}" if own else f" mult={{mm_{group}}}"
        elif match := OWN.match(line):
            line += " mm={mm}" if subckt in ("fddta", "fddta_inv") else f" mm={{mm_{group_of(subckt, match[1])}}}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def switches(on):
    return "\n".join(f".param mm_{group} = {1 if group in on else OFF}" for group in GROUPS) + "\n"


#---------------------------------------------------------------------
# Runs
#---------------------------------------------------------------------
def prepare(sample, place):
    """Masked copies of the sample's cells and of the decks' own netlists."""
    place.mkdir(parents=True, exist_ok=True)
    (place / "cells.spice").write_text(masked((sample / "cells.spice").read_text()))
    for name in ("spice/tune.spice", "spice/ladder.spice", "benches/clock_path.spice"):
        (place / Path(name).name).write_text(masked((ROOT / name).read_text()))


def deck_text(sample, place, deck, on, params):
    text = (sample / deck / f"{deck}.sp").read_text()
    text, count = re.subn(r"(?im)^\.include\s+\S*/cells\.spice$", f".include {place / 'cells.spice'}", text)
    if count != 1:
        raise RuntimeError(f"{deck}.sp includes cells.spice {count} times")
    for name in ("spice/tune.spice", "spice/ladder.spice", "benches/clock_path.spice"):
        text = text.replace(str(ROOT / name), str(place / Path(name).name))
    for key, value in params.items():
        text, count = re.subn(rf"(?im)^\.param {key} = \S+$", f".param {key} = {value}", text)
        if count != 1:
            raise RuntimeError(f"{deck}.sp sets {key} {count} times")
    title, _, body = text.partition("\n")
    return f"{title}\n{switches(on)}{body}"


def run(sample, place, deck, split, on, params):
    folder = place / f"{deck}_{split}"
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(deck_text(sample, place, deck, on, params))
    log = folder / "run.log"
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        if (match := FIGURE.match(line.strip())) and re.fullmatch(r"[-+.\deE]+", match[2]):
            figures[match[1]] = float(match[2])
    return figures


def nominal_pair():
    log = ROOT / NOMINAL / "spec" / "ac" / "tt" / "command.log"
    values = dict(FIGURE.match(line.strip()).groups() for line in log.read_text().splitlines()
                  if FIGURE.match(line.strip()))
    return {"vr": f"{1e-3 * float(values['vr_held_mv']):.9g}", "dcm": f"{1e-3 * float(values['dcm_mv']):.9g}"}


def jobs_of(count, layer):
    pair = nominal_pair()
    tasks = []
    for k in range(1, count + 1):
        sample = ROOT / SWEEP / "spec" / "ac" / f"tt_sample_{k}"
        place = ROOT / RUNS / f"sample_{k}"
        prepare(sample, place)
        if layer in ("1", "both"):
            tasks += [(k, sample, place, "clock_path", split, on, {}) for split, on in LAYER1.items()]
        if layer in ("2", "both"):
            tasks += [(k, sample, place, "ac", split, on, pair) for split, on in LAYER2.items()]
    return tasks


#---------------------------------------------------------------------
# Record
#---------------------------------------------------------------------
def spread(values):
    values = numpy.asarray([value for value in values if math.isfinite(value)], dtype=float)
    return (100 * numpy.std(values, ddof=1) / numpy.mean(values), len(values)) if len(values) > 2 else (math.nan, 0)


def section(results, count, command):
    full = [float(FIGURE.match(line.strip())[2]) for k in range(1, count + 1)
            for line in (ROOT / SWEEP / "spec" / "ac" / f"tt_sample_{k}" / "command.log").read_text().splitlines()
            if FIGURE.match(line.strip()) and line.startswith("fc_hz")]
    vr = [float(FIGURE.match(line.strip())[2]) for k in range(1, count + 1)
          for line in (ROOT / SWEEP / "spec" / "ac" / f"tt_sample_{k}" / "command.log").read_text().splitlines()
          if FIGURE.match(line.strip()) and line.startswith("vr_held_mv")]

    def figure(split, name):
        return [results.get((k, split), {}).get(name, math.nan) for k in range(1, count + 1)]

    rows = [("Both layers (the samples above)", "fc", *spread(full)),
            ("Layer 1 alone: held Vr of the samples above", "Vr", *spread(vr))]
    rows += [(f"Layer 1, {NAMES[split]} alone", "Vr", *spread(figure(f"clock_path_{split}", "vr_mv")))
             for split in LAYER1]
    rows += [("Layer 2 alone: every device on, nominal Vr", "fc", *spread(figure("ac_all", "fc_hz")))]
    rows += [(f"Layer 2, {NAMES[split]} alone", "fc", *spread(figure(f"ac_{split}", "fc_hz")))
             for split in LAYER2 if split != "all"]

    width = max(len(row[0]) for row in rows)
    lines = [HEADING, "-" * len(HEADING),
             f"Command:      make mismatch-fc_clock-shares",
             f"Script:       {command}",
             "",
             *wrap("Each sample of the sweep above is run again with the mismatch of one group of devices "
                   "and every other device at its nominal value: the group's kit devices get mult=1e12, "
                   "which the kit's MOSFET, poly resistor and MIM models use only in their mismatch term "
                   "AGAUSS(0,1,1)/sqrt(l*w*mult). The same seeds are used, but ngspice then takes its "
                   "random numbers in another order, so each split is a sample set of its own rather "
                   "than a part of the full samples. Layer 1 is the clock path deck with the "
                   "sample's seed (sigma of the held Vr). Layer 2 is the ac deck with the held pair at the "
                   "nominal tt level (sigma of fc). The cutoff moves one for one against Vr, so layer 1's "
                   "share of the fc spread is the Vr sigma. Shares add as variances when the groups are "
                   "independent."),
             "",
             f"{'split':<{width}}  figure  sigma (%)  samples"]
    lines += [f"{name:<{width}}  {kind:<6}  {value:9.2f}  {used:7d}" for name, kind, value, used in rows]
    return lines


def wrap(text):
    import textwrap
    return textwrap.wrap(text, 90)


def write_section(lines):
    text = RECORD.read_text()
    text = text.split("\n" + HEADING + "\n", 1)[0].rstrip("\n")
    RECORD.write_text(text + "\n\n" + "\n".join(lines) + "\n")


#---------------------------------------------------------------------
# Main
#---------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--layer", choices=("1", "2", "both"), default="both")
    parser.add_argument("--record-only", action="store_true", help="write the section from the last runs")
    args = parser.parse_args(argv)

    tasks = jobs_of(args.samples, args.layer)
    results = {}
    if args.record_only:
        for k, sample, place, deck, split, on, params in tasks:
            log = place / f"{deck}_{split}" / "run.log"
            if log.is_file():
                results[(k, f"{deck}_{split}")] = {m[1]: float(m[2]) for line in log.read_text(errors="replace").splitlines()
                                                   if (m := FIGURE.match(line.strip())) and re.fullmatch(r"[-+.\deE]+", m[2])}
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {pool.submit(run, *task[1:]): task for task in tasks}
            for future in concurrent.futures.as_completed(futures):
                k, _, _, deck, split, _, _ = futures[future]
                results[(k, f"{deck}_{split}")] = future.result()
    command = "python3 scripts/mismatch_shares.py " + shlex.join(argv if argv is not None else sys.argv[1:])
    lines = section(results, args.samples, command.strip())
    write_section(lines)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
