#!/usr/bin/env python3
#---------------------------------------------------------------------
# mismatch_record.py  Fixed-seed mismatch sweeps and their records
#---------------------------------------------------------------------
"""Run one mismatch sweep with signoff sim and write its record under
records/, one line a sample, failed samples included."""

import argparse
import dataclasses
import datetime
import hashlib
import math
import re
import shlex
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/mismatch.toml"
LIMITS = "signoff/spar_ladder.limits.toml"
RUNS = "build/mismatch"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|nan|-?inf)\s*$", re.I)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|Undefined parameter|"
                   r"Unable to open input file")
SEED = re.compile(r"(?m)^\.option\s+seed\s*=\s*(\d+)")
MISMATCH_ON = re.compile(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*1\b")


#---------------------------------------------------------------------
# Sweeps
#---------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Figure:
    name: str
    heading: str
    form: str


@dataclasses.dataclass(frozen=True)
class Sweep:
    title: str
    bench: str
    corner: str
    figures: tuple
    summary: tuple
    method: str
    row: str = ""
    row_figure: str = ""
    nominal: tuple = ()
    config: str = CONFIG


SWEEPS = {
    "startup": Sweep(
        title="Power-up over mismatch samples at slow",
        bench="startup_mismatch",
        corner="slow",
        figures=(Figure("settle_ms", "settle (ms)", "{:.3f}"),
                 Figure("replica_mv", "replica (mV)", "{:+.4f}"),
                 Figure("unlatched", "unlatched", "{:.0f}"),
                 Figure("offset_mv", "offset (mV)", "{:+.3f}"),
                 Figure("vddl_v", "VDDL (V)", "{:.4f}"),
                 Figure("vcm_v", "VCM (V)", "{:.4f}")),
        summary=("settle_ms", "replica_mv", "offset_mv", "vddl_v", "vcm_v"),
        method=("Each sample ramps VDD from zero in 100 us with IREF present and runs 40 ms. "
                "Settling is the last time at which VDDL is off its final value by more than 1 %, "
                "the output common mode by more than 5 mV or the output differential by more than 1 mV. "
                "The replica balance is rp - rn of the replica loop, averaged over 38 to 40 ms. "
                "A sample is unlatched when, at 20.1 ms, VDDL is within 2 % of its settled value, "
                "the replica outputs agree within 1 mV and the output differential is inside 50 mV "
                "(the offset bench's definition)."),
        row="startup",
        row_figure="settle_ms",
        nominal=("slow",)),
    "vcm": Sweep(
        title="VCM against the ladder's trip point, and cutoff, at slow",
        bench="ac_vcm",
        corner="slow",
        figures=(Figure("vcm_v", "VCM (V)", "{:.5f}"),
                 Figure("ladder_cm_v", "ladder CM (V)", "{:.5f}"),
                 Figure("vcm_error_mv", "VCM error (mV)", "{:+.3f}"),
                 Figure("fc_hz", "fc (Hz)", "{:.2f}"),
                 Figure("dc_gain_db", "DC gain (dB)", "{:+.3f}"),
                 Figure("vddl_v", "VDDL (V)", "{:.4f}")),
        summary=("vcm_error_mv", "fc_hz", "vcm_v", "ladder_cm_v", "dc_gain_db", "vddl_v"),
        method=("The ladder's trip point is taken as the mean common mode of its three node pairs "
                "(xdut.xladder.n1p/n1n, xdut.xladder.n2p/n2n and outp/outn) at the operating point, "
                "because those nodes are held mostly by the ladder's own self-connected and cross-coupled "
                "inverters, and the VCM error is VCM less that mean. "
                "The cutoff comes from the AC run that follows, as in the ac bench."),
        row="cutoff",
        row_figure="fc_hz",
        nominal=("slow",)),
    "fc": Sweep(
        title="Cutoff over mismatch samples at typical",
        bench="ac_vcm",
        corner="tt",
        figures=(Figure("fc_hz", "fc (Hz)", "{:.2f}"),
                 Figure("dc_gain_db", "DC gain (dB)", "{:+.3f}"),
                 Figure("stopband_db", "stopband (dB)", "{:.2f}"),
                 Figure("vcm_error_mv", "VCM error (mV)", "{:+.3f}"),
                 Figure("vcm_v", "VCM (V)", "{:.4f}"),
                 Figure("vddl_v", "VDDL (V)", "{:.4f}")),
        summary=("fc_hz", "dc_gain_db", "stopband_db", "vcm_error_mv", "vcm_v", "vddl_v"),
        method=("The kit's mismatch switch varies each device's own resistance and capacitance, a "
                "local term that shrinks with its area, but not the global sheet resistance of "
                "res_high_po or the MIM capacitance per area, which move only with the corners. "
                "These samples therefore give only the tuning part of the cutoff spread (replica, mirrors, "
                "R feed copies, VCM bank and error OTA). The R*C corner terms come from the nominal "
                "runs at slow and fast below, and add to it. The ac_vcm bench makes the ac bench's "
                "AC measurement and adds the VCM probes of the vcm sweep."),
        row="cutoff",
        row_figure="fc_hz",
        nominal=("tt", "slow", "fast")),
    "thd": Sweep(
        title="Distortion over mismatch samples at slow",
        bench="thd",
        corner="slow",
        figures=(Figure("thd_pct", "THD (%)", "{:.4f}"),
                 Figure("fund_mv", "fundamental (mV)", "{:.3f}")),
        summary=("thd_pct", "fund_mv"),
        method=("50 Hz, 100 mVpp differential about VCM, harmonics 2 to 9 by Fourier sums "
                "over the last two periods of a 140 ms run (the thd bench)."),
        row="thd",
        row_figure="thd_pct"),
    "fc_clock": Sweep(
        title="Cutoff over mismatch samples at typical in clock mode",
        bench="ac",
        corner="tt",
        figures=(Figure("fc_hz", "fc (Hz)", "{:.2f}"),
                 Figure("dc_gain_db", "DC gain (dB)", "{:+.3f}"),
                 Figure("stopband_db", "stopband (dB)", "{:.2f}"),
                 Figure("vr_held_mv", "held Vr (mV)", "{:.4f}"),
                 Figure("dcm_mv", "held CM (mV)", "{:+.4f}")),
        summary=("fc_hz", "dc_gain_db", "stopband_db", "vr_held_mv", "dcm_mv"),
        method=("The clock mode's ac bench works in two ngspice runs a sample. The first is the clock path "
                "alone, clocked (benches/clock_path.sp), run for 8 ms from the supply ramp. The held pair's "
                "Vr and its common mode against VCM are the means of its last eight clock periods, shown "
                "here as held Vr and held CM. The second is the resistor mode's ac deck with MODE high, "
                "CLK low and the replica's hold nodes driven to VCM + dcm +/- vr/2 from those levels. "
                "It gives the cutoff, DC gain and stopband by .ac, as in the resistor mode. Both runs "
                "carry the sample's seed with the mismatch switched on, but each run draws its own "
                "mismatch. The clock path's devices in the second run therefore differ from those that set "
                "the held pair in the first."),
        row="cutoff",
        row_figure="fc_hz",
        nominal=("tt", "slow", "fast"),
        config="signoff/spar_ladder_clk.toml"),
}


#---------------------------------------------------------------------
# Runs
#---------------------------------------------------------------------
def simulation(sweep, name, corners, samples, seed, jobs):
    words = ["signoff", "sim", sweep.config, sweep.bench, "--corner", corners]
    if samples:
        words += ["--samples", str(samples), "--seed", str(seed)]
    return words + ["--out", f"{RUNS}/{name}", "-j", str(jobs)]


def tree_state():
    """The commit, and the netlists and benches that differ from it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
        return done.stdout.rstrip() if done.returncode == 0 else ""

    head = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    changed = [line.split(None, 1)[1] for line in
               git("status", "--porcelain", "--", "spice", "benches", "sweeps", "signoff").splitlines() if line.strip()]
    return f"commit {head}" + (", with local changes to " + ", ".join(changed) if changed else ", no local changes")


def run_logged(words, log):
    """Run a signoff command from the project's root. Its output goes to log,
    after head lines that hold the date, the command and the tree."""
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    tree = tree_state()
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        output, status = done.stdout, done.returncode
    except OSError as error:
        output, status = f"{error}\n", 127
    head = {"date": started, "command": shlex.join(words), "tree": tree, "exit": status}
    log.write_text("".join(f"# {key}: {value}\n" for key, value in head.items()) + output)
    return status


def read_log(log):
    """The head lines of a log that run_logged wrote, and the output after them."""
    head = {"date": "", "command": "", "tree": "", "exit": None}
    if not log.is_file():
        return head, ""
    lines = log.read_text().splitlines(keepends=True)
    while lines and (match := re.match(r"# (\w+): (.*)", lines[0])):
        head[match[1]] = match[2]
        lines.pop(0)
    if head["exit"] is not None:
        head["exit"] = int(head["exit"]) if head["exit"].lstrip("-").isdigit() else None
    return head, "".join(lines)


#---------------------------------------------------------------------
# Samples
#---------------------------------------------------------------------
@dataclasses.dataclass
class Sample:
    label: str
    seed: str = ""
    values: dict = dataclasses.field(default_factory=dict)
    fault: str = ""
    notes: list = dataclasses.field(default_factory=list)
    netlist: str = ""


def is_command(folder):
    """A command bench's run folder holds its own ngspice runs in subfolders."""
    return (folder / "command.log.cmd").is_file() or (folder / "command.log").is_file()


def netlist_print(folder):
    """A hash of the cells and the decks that a run simulated, without the
    lines that the corner, the seed and the mismatch switch change."""
    try:
        cells = (folder / "cells.spice").read_text()
        if is_command(folder):
            decks = [path.read_text() for path in sorted(folder.glob("*/*.sp"))]
            if not decks:
                return ""
        else:
            decks = [(folder / "run.sp").read_text().split(".include cells.spice", 1)[-1]]
    except OSError:
        return ""

    # a command bench's decks include the header and cells by the run folder's path
    kept = [line for deck in decks for line in deck.splitlines()
            if not re.match(r"\.(param|option|temp)\b", line, re.I) and str(folder) not in line]
    return hashlib.sha256((cells + "\n".join(kept)).encode()).hexdigest()[:12]


def read_sample(folder, label, wanted):
    sample = Sample(label, netlist=netlist_print(folder))
    command = is_command(folder)
    deck = folder / ("header.spice" if command else "run.sp")
    log = folder / ("command.log" if command else "run.log")

    # a nominal run carries a seed too, with the mismatch switched off
    if deck.is_file() and (match := SEED.search(text := deck.read_text())) and MISMATCH_ON.search(text):
        sample.seed = match[1]
    if not log.is_file():
        sample.fault = f"no {log.name}"
        return sample

    # A command bench prints its figures in command.log and leaves each
    # ngspice run's log in a subfolder. Any other line it printed is its
    # own message, as on a failed run.
    text = log.read_text(errors="replace")
    runs = [path.read_text(errors="replace") for path in sorted(folder.glob("*/*.log"))] if command else [text]
    failed, errors, said = [], [], []
    for line in "\n".join(runs).splitlines():
        if match := FAILED_MEASURE.match(line):
            failed.append(match[1] or match[2])
        elif ERROR.search(line):
            errors.append(line.strip())
    for line in text.splitlines():
        if match := VALUE.match(line):
            sample.values[match[1].lower()] = float(match[2])
        elif command and line.strip():
            said.append(line.strip())
    if any("Transient op finished" in run for run in runs):
        sample.notes.append("operating point by transient fallback")
    missing = [name for name in wanted if not math.isfinite(sample.values.get(name, math.nan))]
    if errors:
        sample.fault = "ngspice: " + "; ".join(dict.fromkeys(errors[:2]))
    elif failed:
        sample.fault = "failed measure " + ", ".join(dict.fromkeys(failed))
    elif missing:
        sample.fault = "printed no " + ", ".join(missing) + (f" ({said[-1]})" if said else "")
    return sample


def read_samples(sweep, name, count):
    wanted = [figure.name for figure in sweep.figures]
    base = ROOT / RUNS / name / "spec" / sweep.bench
    samples = [read_sample(base / f"{sweep.corner}_sample_{k}", str(k), wanted) for k in range(1, count + 1)]

    # nominal runs: the rows of a locked bench add one at the sweep's corner
    nominal = {}
    for corner in dict.fromkeys((sweep.corner, *sweep.nominal)):
        folder = base / corner
        if not folder.is_dir():
            folder = ROOT / RUNS / f"{name}_nominal" / "spec" / sweep.bench / corner
        if folder.is_dir() or corner in sweep.nominal:
            nominal[corner] = read_sample(folder, f"{corner} nominal", wanted)
    return samples, nominal


def netlist_kind(output):
    """What signoff said it simulated for the FDDTA."""
    match = re.search(r"Schematic of ([^;]*);", output)
    if match:
        cells = [cell.strip() for cell in re.split(r",| and ", match[1])]
        return ("schematic" if "fddta" in cells else "extracted"), match[0].rstrip(";")
    if "Configured netlists" in output or "Extracted netlists" in output:
        return "extracted", "signoff named no schematic"
    return "unknown", "signoff printed no netlist line"


def row_limits(name):
    try:
        limits = tomllib.loads((ROOT / LIMITS).read_text())
    except (OSError, tomllib.TOMLDecodeError):
        return None
    for row in limits.get("spec", []):
        if row.get("name") == name:
            return row.get("min"), row.get("max"), row.get("unit", "")
    return None


#---------------------------------------------------------------------
# Record
#---------------------------------------------------------------------
def statistics(numbers):
    values = numpy.asarray(numbers, dtype=float)
    sigma = float(numpy.std(values, ddof=1)) if len(values) > 1 else math.nan
    return float(numpy.mean(values)), sigma, float(numpy.min(values)), float(numpy.max(values))


def sample_lines(sweep, samples):
    headings = ["sample", "ngspice seed"] + [figure.heading for figure in sweep.figures] + ["status"]
    rows = []
    for sample in samples:
        cells = [sample.label, sample.seed or "-"]
        for figure in sweep.figures:
            value = sample.values.get(figure.name, math.nan)
            cells.append(figure.form.format(value) if math.isfinite(value) else "-")
        status = "FAILED: " + sample.fault if sample.fault else "ok"
        cells.append("; ".join([status, *sample.notes]))
        rows.append(cells)
    widths = [max(len(row[i]) for row in [headings, *rows]) for i in range(len(headings) - 1)]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(headings, widths)) + "  " + headings[-1]]
    lines += ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) + "  " + row[-1] for row in rows]
    return lines


def summary_lines(sweep, passed):
    if not passed:
        return ["No sample printed its figures."]
    figures = {figure.name: figure for figure in sweep.figures}
    lines = [f"{'figure':<14}{'mean':>12}{'sigma':>12}{'min':>12}{'max':>12}"]
    for name in sweep.summary:
        mean, sigma, low, high = statistics([sample.values[name] for sample in passed])
        form = figures[name].form.replace("+", "")
        lines.append(f"{name:<14}" + "".join(f"{form.format(value) if math.isfinite(value) else '-':>12}"
                                             for value in (mean, sigma, low, high)))
    return lines


def findings(sweep, name, passed, count, output):
    lines = []
    if name == "startup" and passed:
        worst_settle = max(passed, key=lambda sample: sample.values["settle_ms"])
        worst_balance = max(passed, key=lambda sample: abs(sample.values["replica_mv"]))
        unlatched = sum(sample.values["unlatched"] == 1 for sample in passed)
        lines += [f"Worst settling time: {worst_settle.values['settle_ms']:.3f} ms (sample {worst_settle.label}).",
                  f"Worst replica balance: {worst_balance.values['replica_mv']:+.4f} mV (sample {worst_balance.label}).",
                  f"Settled unlatched: {unlatched} of {count} samples."]
    if name == "vcm" and len(passed) > 2:
        error = numpy.array([sample.values["vcm_error_mv"] for sample in passed])
        fc = numpy.array([sample.values["fc_hz"] for sample in passed])
        slope = numpy.polyfit(error, fc, 1)[0]
        correlation = numpy.corrcoef(error, fc)[0, 1]
        worst = max(passed, key=lambda sample: abs(sample.values["vcm_error_mv"]))
        lines += [f"Worst VCM error: {worst.values['vcm_error_mv']:+.3f} mV (sample {worst.label}).",
                  f"Fit of fc against VCM error: {100 * slope / fc.mean():+.3f} %/mV, correlation {correlation:+.2f}."]
    if sweep.row and passed and (limits := row_limits(sweep.row)):
        low, high, unit = limits
        outside = [sample.label for sample in passed
                   if (low is not None and sample.values[sweep.row_figure] < low)
                   or (high is not None and sample.values[sweep.row_figure] > high)]
        window = " to ".join(f"{value:g}" for value in (low, high) if value is not None)
        bound = f"{window} {unit}" if low is not None and high is not None else \
                f"at least {low:g} {unit}" if low is not None else f"at most {high:g} {unit}"
        lines.append(f"Samples outside the row {sweep.row} ({bound}): {len(outside)} of {count}"
                     + (f" (samples {', '.join(outside)})." if outside else "."))
    summary = [line for line in output.splitlines() if re.match(rf"{re.escape(sweep.bench)} .*mismatch: .*runs failed", line)]
    lines += [f"signoff: {line}" for line in summary]
    return lines


def corner_terms(passed, nominal):
    """Nominal fc at each corner beside the tuning spread of the samples."""
    fc = numpy.array([sample.values["fc_hz"] for sample in passed])
    tuning = float(numpy.std(fc, ddof=1) / numpy.mean(fc)) if len(fc) > 1 else math.nan
    value = {corner: math.nan if sample.fault else sample.values["fc_hz"] for corner, sample in nominal.items()}
    if not all(math.isfinite(value.get(corner, math.nan)) for corner in ("tt", "slow", "fast")):
        return ["Corner terms: a nominal run at tt, slow or fast failed, so none is given."]
    return [f"Corner terms against tt (process, R*C, supply and temperature): slow {100 * (value['slow'] / value['tt'] - 1):+.1f} %, "
            f"fast {100 * (value['fast'] / value['tt'] - 1):+.1f} %.",
            f"Tuning term, sigma over mean of the samples at tt: {100 * tuning:.2f} %.",
            f"Nominal corners widened by 3 sigma of tuning: {value['slow'] * (1 - 3 * tuning):.1f} to "
            f"{value['fast'] * (1 + 3 * tuning):.1f} Hz, taking the tt sigma at both extremes."]


def write_record(name, sweep, args):
    head, output = read_log(ROOT / RUNS / f"{name}.log")
    samples, nominal = read_samples(sweep, name, args.samples)
    kind, said = netlist_kind(output)
    passed = [sample for sample in samples if not sample.fault]
    failed = [sample for sample in samples if sample.fault] + [sample for sample in nominal.values() if sample.fault]
    prints = {sample.netlist for sample in [*samples, *nominal.values()] if sample.netlist}

    # head
    lines = [f"Mismatch sweep: {sweep.title}", ""]
    if args.target:
        lines.append(f"Command:      make {args.target}")
    lines += [f"Script:       python3 scripts/mismatch_record.py {name} --samples {args.samples} --seed {args.seed} --jobs {args.jobs}",
              f"Simulation:   {head['command'] or 'not run'}"]
    if sweep.nominal:
        extra, extra_output = read_log(ROOT / RUNS / f"{name}_nominal.log")
        lines.append(f"Nominal runs: {extra['command'] or 'not run'} (exit {extra['exit']})")
        if extra_output and netlist_kind(extra_output)[0] != kind:
            kind += ", but " + netlist_kind(extra_output)[0] + " in the nominal runs"
    lines += [f"Run date:     {head['date'] or 'unknown'}",
              f"Netlists:     {head['tree'] or 'unknown'}",
              f"Exit status:  {head['exit']} (signoff sim, which also gives 1 where a nominal run misses a row)",
              f"Corner:       {sweep.corner}",
              f"Seed:         {args.seed}{' (signoff default)' if args.seed == 0 else ''}, "
              "and each sample's ngspice seed is in its line",
              f"Samples:      {args.samples}, {len(passed)} ran and printed their figures, {args.samples - len(passed)} failed",
              f"FDDTA:        {kind} ({said})",
              f"Netlist hash: {', '.join(sorted(prints)) or 'none'}"
              + (" (the runs differ, so the tree changed during the sweep)" if len(prints) > 1 else ""),
              "", *textwrap.wrap(sweep.method, 90)]

    # per sample, with the nominal runs in the same columns
    table = sample_lines(sweep, samples + list(nominal.values()))
    lines += ["", "Samples", "-------"] + table[:len(samples) + 1]
    if nominal:
        lines += ["", "Nominal runs, no mismatch, not in the statistics:"] + table[len(samples) + 1:]

    # statistics
    lines += ["", "Summary over the samples that ran", "---------------------------------"]
    lines += summary_lines(sweep, passed)
    lines += [""] + findings(sweep, name, passed, args.samples, output)
    if name == "fc" and passed:
        lines += corner_terms(passed, nominal)
    lines += ["", "Failed: " + (", ".join(f"{sample.label} ({sample.fault})" for sample in failed) if failed else "none")]

    record = ROOT / "records" / f"mismatch_{name}.txt"
    record.parent.mkdir(exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print(f"{record.relative_to(ROOT)}: {len(passed)} of {args.samples} samples ran, {len(failed)} failed")
    return bool(passed) and not failed and head["exit"] is not None and len(prints) == 1


#---------------------------------------------------------------------
# Main
#---------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--target", default="", help="make target named in the record")
    parser.add_argument("--record-only", action="store_true", help="write the record from the last run")
    args = parser.parse_args(argv)
    sweep = SWEEPS[args.sweep]

    if not args.record_only:
        runs = [(args.sweep, sweep.corner, args.samples)]
        if sweep.nominal:
            runs.append((f"{args.sweep}_nominal", ",".join(sweep.nominal), 0))
        for name, corners, samples in runs:
            shutil.rmtree(ROOT / RUNS / name, ignore_errors=True)
            words = simulation(sweep, name, corners, samples, args.seed, args.jobs)
            print("==", shlex.join(words), flush=True)
            run_logged(words, ROOT / RUNS / f"{name}.log")

    return 0 if write_record(args.sweep, sweep, args) else 1


if __name__ == "__main__":
    sys.exit(main())
