#!/usr/bin/env python3
#---------------------------------------------------------------------
# crossings.py  Block benches at the corner crossings
#---------------------------------------------------------------------
import argparse
import concurrent.futures
import datetime
import hashlib
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# configuration, run folder and record of each mode
MODES = {
    "resistor": ("sweeps/crossings.toml", "build/crossings", "records/crossings.txt"),
    "clock":    ("sweeps/crossings_clk.toml", "build/crossings_clk", "records/crossings_clk.txt"),
}
CONFIG, RUNS, RECORD = MODES["resistor"]
# the pending list changes no run, so an edit to it is not a change of the tree
PENDING = "signoff/pending"
JOBS = 2

# case, what it crosses
CASES = [
    ("slow",        "slow and cold, the slow corner itself"),
    ("ff_hot_1v62", "fast and hot at low supply"),
    ("ss_rc_low",   "slow transistors, low R and C"),
    ("ff_rc_high",  "fast transistors, high R and C"),
    ("sf",          "skewed process, NMOS fast and PMOS slow in the kit"),
    ("fs",          "skewed process, NMOS slow and PMOS fast in the kit"),
    ("ss_hot",      "slow corner at 70 C"),
    ("ff_cold",     "fast corner at 0 C"),
]

# bench, main figures; the block benches do not depend on the mode, so
# the clock mode runs the filter benches alone
BENCHES = [
    ("fddta_block", ["vddl_v", "gm_ns", "a0", "c3_c1"]),
    ("ota5t_block", ["vos_mv", "a0_db", "out_max_v", "out_min_v"]),
    ("bias_block",  ["ik_ratio", "d_rtop_rbot_na"]),
    ("loop",        ["phase_margin_deg", "crossover_hz"]),
    ("ac",          ["fc_hz", "dc_gain_db", "stopband_db"]),
    ("thd",         ["thd_pct"]),
    ("startup",     ["settle_ms", "vddl_v", "vcm_v", "gate_room_v"]),
]
CLOCK_BENCHES = [
    ("loop",       ["phase_margin_deg", "crossover_hz"]),
    ("ac",         ["fc_hz", "dc_gain_db", "stopband_db"]),
    ("thd",        ["thd_pct"]),
    ("clock_path", ["vr_mv", "dcm_mv", "vr_error_pct"]),
    ("startup",    ["settle_ms", "vddl_v", "vcm_v", "vr_held_mv", "gate_room_v"]),
]

# The clocked startup runs its default 100 us ramp alone, on one core of
# its own beside the filter benches. A second ramp at every crossing
# would double the longest runs here.
FIXED = {}
CLOCK_FIXED = {"startup": {"tramp": "100u"}}

# These two benches take the replica level (vcm) and the pass gate (vpg)
# from a table over VDD made for tt, slow and fast only. Every case here
# sets both from the startup run of the same case instead.
LEVELED = {"ota5t_block": ["vcm", "vpg"], "bias_block": ["vcm"]}
LEVEL_SOURCE = {"vcm": "vcm_v", "vpg": "pass_gate_v"}
LEVEL_TABLE = re.compile(r"^\.param\s+(?P<name>\w+)\s*=\s*['{]\s*vdd\s*<\s*(?P<low>[\d.]+)\s*\?\s*(?P<at_low>[\d.]+)\s*:"
                         r"\s*\(\s*vdd\s*>\s*(?P<high>[\d.]+)\s*\?\s*(?P<at_high>[\d.]+)\s*:\s*(?P<middle>[\d.]+)\s*\)\s*['}]",
                         re.M)

ROW = re.compile(r"^row (?P<row>[\w.-]+), (?P<verdict>met|missed)[^:]*: (?P<text>.*?) at (?P<case>\S+)(?P<at>(?: \S+=\S+)*)(?:;.*)?$")
RESULT = re.compile(r"^(?P<bench>\S+) (?P<case>\S+)(?P<at>(?: \S+=\S+)*)(?: mismatch)?: (?P<body>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
SCHEMATIC = re.compile(r"^Not a sign-off\. (?P<netlists>.*?); runs in ")


#----------------------------------------------------------------
# Configuration
#----------------------------------------------------------------
def load_config(path, seen=None):
    """Corners and rows of a configuration and everything it includes."""
    seen = seen if seen is not None else set()
    if path in seen:
        return [], []
    seen.add(path)
    with open(os.path.join(ROOT, path), "rb") as handle:
        data = tomllib.load(handle)
    corners, rows = [], []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load_config(name, seen)
        corners += more_corners
        rows += more_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


def limits_of(rows):
    """Bounds by figure, from every row that binds a single run."""
    limits = {}
    for row in rows:
        if row.get("stretch") or row.get("samples"):
            continue
        limits.setdefault(row["figure"], []).append(row)
    return limits


def listed(value):
    return [str(one) for one in (value if isinstance(value, list) else [value])]


def applies(row, case, at):
    """A row with an 'at' sweep judges those runs alone, a plain row the nominal run."""
    if "corners" in row and case not in row["corners"]:
        return False
    sweep = row.get("at", {})
    return set(sweep) == set(at) and all(str(at[key]) in listed(sweep[key]) for key in at)


#----------------------------------------------------------------
# Runs
#----------------------------------------------------------------
def simulate(benches, cases, out, log, at=None, reuse=False, jobs=None):
    """One signoff sim call, its printed lines kept in a log beside the runs."""
    if reuse:
        if not os.path.exists(os.path.join(ROOT, log)):
            return f"SIGNOFF ERROR: {log} is missing, so this bench was not run\n"
        with open(os.path.join(ROOT, log)) as handle:
            return handle.read()
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(cases),
               "--samples", "0", "-j", str(jobs or JOBS), "--out", out]
    for name, value in (at or {}).items():
        command += ["--at", f"{name}={value}"]
    print("+ " + " ".join(command) + "\n", end="", flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text = done.stdout + done.stderr
    except OSError as error:
        text = f"signoff could not be started: {error}\n"
    with open(os.path.join(ROOT, log), "w") as handle:
        handle.write(text)
    return text


def parse(text):
    """Results keyed by (bench, case, at), the netlist line and any error."""
    results, netlists, trouble = {}, None, None
    verdicts = []
    for line in text.splitlines():
        if match := ROW.match(line):
            at = tuple(sorted(tuple(word.split("=", 1)) for word in match["at"].split()))
            verdicts.append({"row": match["row"], "verdict": match["verdict"], "case": match["case"],
                             "at": at, "line": line.strip()})
            continue
        if line.startswith("SIGNOFF ") or line.startswith("signoff could not"):
            trouble = line.strip()
        if match := SCHEMATIC.match(line):
            netlists = match["netlists"]
            continue
        if line.startswith("row ") or not (match := RESULT.match(line)):
            continue
        at = tuple(sorted(tuple(word.split("=", 1)) for word in match["at"].split()))
        figures, fault = {}, None
        for word in match["body"].split(", "):
            if not (item := FIGURE.match(word)):
                fault = match["body"]
                break
            try:
                figures[item["name"]] = float(item["value"])
            except ValueError:
                figures[item["name"]] = math.nan
        results[(match["bench"], match["case"], at)] = {"figures": figures, "fault": fault}
    if not results and not trouble and text.strip():
        trouble = text.strip().splitlines()[-1]
    return results, verdicts, netlists, trouble


def table_levels(vdd):
    """The levels that the OTA bench's own table gives at this supply."""
    with open(os.path.join(ROOT, "benches", "ota5t_block.sp")) as handle:
        text = handle.read()
    found = {}
    for match in LEVEL_TABLE.finditer(text):
        low, high = float(match["low"]), float(match["high"])
        found[match["name"]] = float(match["at_low"] if vdd < low else match["at_high"] if vdd > high
                                     else match["middle"])
    return found


def round_level(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


#----------------------------------------------------------------
# Judging
#----------------------------------------------------------------
def judge(bench, wanted, result, verdicts, rows_of_bench, case, at):
    """Printed figures, signoff's missed rows and a fault for one run.

    The verdicts are signoff's own row lines; this script judges nothing."""
    if result is None:
        return [], [], "no result line was printed"
    if result["fault"]:
        return [], [], result["fault"]
    shown, missing = [], []
    for name in wanted:
        value = result["figures"].get(name)
        if value is None or not math.isfinite(value):
            missing.append(name)
            shown.append(f"{name}=none")
            continue
        shown.append(f"{name}={value:.5g}")
    misses = [line["line"].removeprefix("row ") for line in verdicts
              if line["case"] == case and line["at"] == at and line["verdict"] == "missed"
              and line["row"] in rows_of_bench]
    fault = f"no figure {', '.join(missing)}" if missing else None
    return shown, misses, fault


#----------------------------------------------------------------
# Record
#----------------------------------------------------------------
def table(rows, head):
    widths = [max(len(str(row[i])) for row in [head] + rows) for i in range(len(head))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [head] + rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def fddta_netlist(netlists):
    """Schematic or extracted, from signoff's closing line."""
    if not netlists:
        return "unknown"
    listed = netlists.removeprefix("Schematic of ").split(", ") if netlists.startswith("Schematic of ") else []
    if "fddta" in listed:
        return "schematic"
    return "unknown" if re.search(r"and \d+ more", netlists) else "extracted"


def tree_state():
    """Commit of the checkout and the circuit files that differ from it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "no commit"
    changed = [name for name in git("diff", "--name-only", "HEAD", "--", "spice", "benches", "signoff").split()
               if name != PENDING]
    return commit + (" with uncommitted edits to " + " ".join(changed) if changed else ", no uncommitted edit")


def fingerprint():
    """Content hash of every circuit, bench and configuration file."""
    found = {}
    for folder in ("spice", "benches", "signoff"):
        for base, _, names in os.walk(os.path.join(ROOT, folder)):
            for name in names:
                path = os.path.join(base, name)
                if os.path.relpath(path, ROOT) == PENDING:
                    continue
                with open(path, "rb") as handle:
                    found[os.path.relpath(path, ROOT)] = hashlib.sha1(handle.read()).hexdigest()
    return found


def moved(before, after):
    return sorted(name for name in set(before) | set(after) if before.get(name) != after.get(name))


def record_head(title, command, started, tree, changed, netlists, config):
    """Banner and run lines at the top of a record."""
    return [
        "#---------------------------------------------------------------------",
        f"# {title}",
        "#---------------------------------------------------------------------",
        f"command    {command}",
        f"date       {started}",
        f"tree       {tree}",
        *([f"WARNING    these files changed during the run, so runs may mix versions: {' '.join(changed)}"]
          if changed else []),
        f"fddta      {fddta_netlist(netlists)} (signoff: {netlists or 'no netlist line printed'})",
        f"config     {config}",
        "",
    ]


def write_record(path, command, started, tree, changed, netlists, corners, cases, lines, levels, limits, left_out=()):
    leveled = any(bench in LEVELED for bench, _ in BENCHES)
    title = "Block benches at the corner crossings" if leveled else "Clock mode's benches at the corner crossings"
    out = [
        *record_head(f"{os.path.basename(path)}  {title}", command, started, tree, changed, netlists, CONFIG),
        "1. Cases",
        "",
    ]
    if FIXED:
        fixed = " ".join(f"{bench} with --at " + " ".join(f"{key}={value}" for key, value in at.items())
                         for bench, at in FIXED.items())
        text = ("Each case runs every bench once, with no mismatch. The loop, ac and thd benches each run "
                "the clock path alone, clocked, and then the resistor mode's deck with MODE high on the "
                "held pair that it gives. The clock_path bench is that clock path run alone, and startup "
                "is a clocked run of the whole filter from the supply ramp. The filter benches share one "
                f"signoff sim call a case on {JOBS} cores. Beside it, one core runs {fixed}, a call of its "
                "own for each case, so that startup runs its default 100 us supply ramp alone.")
        if left_out:
            text += (" Rows that set another condition of those benches are left out here"
                     f" ({', '.join(left_out)}).")
        out += textwrap.wrap(text, 80) + [""]
    else:
        out += ["Each case runs every bench once, with no mismatch, in one signoff sim call a case.", ""]
    by_name = {corner["name"]: corner for corner in corners}
    rows = []
    for name, about in cases:
        corner = by_name[name]
        rows.append([name, corner["process"], corner.get("res", "typical"), corner.get("cap", "typical"),
                     f"{corner['temp']:g}", f"{corner['vdd']:g}", about])
    out += table(rows, ["case", "process", "res", "cap", "temp (C)", "vdd (V)", "crossing"])

    section = 2
    if leveled:
        out += ["", "2. Levels of the OTA and bias benches", "",
                "The OTA and bias benches hold their inputs at the replica level (vcm) and the",
                "pass gate (vpg). Each case sets both from its own startup run. The levels that",
                "the benches' table over VDD would give are shown beside them.", ""]
        rows = []
        for name, _ in cases:
            level, fixed = levels.get(name, {}), table_levels(by_name[name]["vdd"])
            rows.append([name, *[round_level(level[key]) if key in level else "none" for key in ("vcm", "vpg")],
                         *[round_level(fixed[key]) if key in fixed else "unread" for key in ("vcm", "vpg")]])
        out += table(rows, ["case", "vcm (V)", "vpg (V)", "table vcm (V)", "table vpg (V)"])
        section += 1

    out += ["", f"{section}. Results", "",
            "The last column holds signoff's own line for each row that it printed as",
            "missed in that run. A failed run printed no figure or stopped with the",
            "message shown.", ""]
    rows = []
    for case, bench, at, verdict, shown, note in lines:
        label = bench + "".join(f" {key}={value}" for key, value in at)
        rows.append([case, label, verdict, "  ".join(shown), note])
    out += table(rows, ["case", "bench", "verdict", "figures", "misses or fault"])

    out += ["", f"{section + 1}. Limits", "", "signoff sim judged the runs against these rows of the sign-off configuration.", ""]
    rows = []
    for figure, entries in sorted(limits.items()):
        if figure.split(".")[0] not in dict(BENCHES):
            continue
        for row in entries:
            where = [f"{key}=" + " or ".join(listed(values)) for key, values in row.get("at", {}).items()]
            where += ["only " + ", ".join(row["corners"])] if "corners" in row else []
            rows.append([row["name"], figure, f"{row['min']:g}" if "min" in row else "",
                         f"{row['max']:g}" if "max" in row else "", row.get("unit", ""), ", ".join(where)])
    out += table(rows, ["row", "figure", "min", "max", "unit", "runs"])

    counts = {verdict: sum(1 for line in lines if line[3] == verdict) for verdict in ("pass", "MISS", "FAILED")}
    out += ["", f"{len(lines)} runs: {counts['pass']} pass, {counts['MISS']} miss, {counts['FAILED']} failed", ""]
    os.makedirs(os.path.dirname(os.path.join(ROOT, path)), exist_ok=True)
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(out))
    return counts


#----------------------------------------------------------------
# Main
#----------------------------------------------------------------
def main(argv=None):
    global CONFIG, RUNS, RECORD, BENCHES, FIXED
    parser = argparse.ArgumentParser(description="Run the block benches at the corner crossings.")
    parser.add_argument("--cases", help="cases to run, with commas between them (default: all)")
    parser.add_argument("--mode", choices=sorted(MODES), default="resistor",
                        help="the filter's reference mode, which picks the configuration and the record")
    parser.add_argument("--record", help="record to write (default: that of the mode)")
    parser.add_argument("--from-logs", action="store_true",
                        help=f"write the record again from the logs of the last run in {RUNS}")
    args = parser.parse_args(argv)
    CONFIG, RUNS, RECORD = MODES[args.mode]
    if args.mode == "clock":
        BENCHES, FIXED = CLOCK_BENCHES, CLOCK_FIXED
    args.record = args.record or RECORD

    cases = CASES
    if args.cases:
        known = dict(CASES)
        unknown = [name for name in args.cases.split(",") if name not in known]
        if unknown:
            parser.error(f"unknown case {', '.join(unknown)}; there are {', '.join(known)}")
        cases = [(name, known[name]) for name in args.cases.split(",")]
    names = [name for name, _ in cases]

    corners, rows = load_config(CONFIG)

    # rows that sweep a condition which a bench here holds fixed
    left_out = [row["name"] for row in rows
                if set(row.get("at", {})) & set(FIXED.get(row["figure"].split(".")[0], {}))]
    rows = [row for row in rows if row["name"] not in left_out]
    limits = limits_of(rows)
    rows_of = {}
    for row in rows:
        rows_of.setdefault(row["figure"].split(".")[0], set()).add(row["name"])
    stamp = os.path.join(ROOT, RUNS, "started.txt")
    if args.from_logs:
        with open(stamp) as handle:
            command, started, tree, *rest = handle.read().splitlines()
        changed = rest[0].split() if rest else []
    else:
        started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        command = "python3 scripts/crossings.py" + "".join(" " + word for word in (argv or sys.argv[1:]))
        if os.environ.get("MAKELEVEL") and not args.cases and args.record == RECORD:
            target = "crossings" if args.mode == "resistor" else "crossings-clock"
            command = f"make {target} (" + command + ")"
        tree = tree_state()
        before = fingerprint()
        os.makedirs(os.path.join(ROOT, RUNS), exist_ok=True)
        with open(stamp, "w") as handle:
            handle.write(f"{command}\n{started}\n{tree}\n")

    # filter benches, one signoff call per case, so that signoff's row lines
    # give the verdict of that case alone
    plain = [bench for bench, _ in BENCHES if bench not in LEVELED and bench not in FIXED]
    results, verdicts, netlists = {}, [], None
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        pending = {(bench, name): pool.submit(simulate, [bench], [name], f"{RUNS}/{bench}_{name}",
                                              f"{RUNS}/{bench}_{name}.log", at=FIXED[bench],
                                              reuse=args.from_logs, jobs=1)
                   for name in names for bench in FIXED}
        for name in names:
            more, more_verdicts, more_netlists, trouble = parse(simulate(plain, [name], f"{RUNS}/filter_{name}",
                                                                         f"{RUNS}/filter_{name}.log", reuse=args.from_logs))
            results.update(more)
            verdicts += more_verdicts
            netlists = netlists or more_netlists
            for bench in plain:
                results.setdefault((bench, name, ()), {"figures": {}, "fault": trouble or "no result line was printed"})

        # held conditions are not a sweep: file each as the plain run
        for (bench, name), task in pending.items():
            more, more_verdicts, more_netlists, trouble = parse(task.result())
            results.update({(bench, case, ()): result for (bench, case, _), result in more.items()})
            verdicts += [dict(line, at=()) for line in more_verdicts if line["row"] not in left_out]
            results.setdefault((bench, name, ()), {"figures": {}, "fault": trouble or "no result line was printed"})
            netlists = netlists or more_netlists

    # OTA and bias at the levels of each case
    levels = {}
    for name in names:
        startup = results.get(("startup", name, ()))
        found = {key: startup["figures"].get(source) for key, source in LEVEL_SOURCE.items()} \
            if startup and not startup["fault"] else {}
        if not found or not all(value is not None and math.isfinite(value) for value in found.values()):
            continue
        levels[name] = found
        for bench in [one for one in LEVELED if one in dict(BENCHES)]:
            at = {key: round_level(levels[name][key]) for key in LEVELED[bench]}
            more, more_verdicts, more_netlists, trouble = parse(simulate([bench], [name], f"{RUNS}/{bench}_{name}",
                                                 f"{RUNS}/{bench}_{name}.log", at=at, reuse=args.from_logs))
            # the levels are set for the whole run, not swept: file it as the plain run
            results.update({(bench, case, ()): result for (bench, case, _), result in more.items()})
            verdicts += [dict(line, at=()) for line in more_verdicts]
            results.setdefault((bench, name, ()), {"figures": {}, "fault": trouble or "no result line was printed"})
            netlists = netlists or more_netlists

    # one line per case, bench and sweep point
    lines = []
    for name in names:
        for bench, wanted in BENCHES:
            points = sorted(at for (b, case, at) in results if b == bench and case == name) or [()]
            for at in points:
                if bench in LEVELED and name not in levels:
                    lines.append((name, bench, at, "FAILED", ["not run"], "no level from the startup run"))
                    continue
                # a sweep point shows only the figures that its rows judge
                figures = [figure for figure in wanted if not at or any(
                    applies(row, name, dict(at)) for row in limits.get(f"{bench}.{figure}", []))] or wanted
                shown, misses, fault = judge(bench, figures, results.get((bench, name, at)), verdicts,
                                             rows_of.get(bench, set()), name, at)
                verdict = "FAILED" if fault else "MISS" if misses else "pass"
                lines.append((name, bench, at, verdict, shown or ["none"], fault or "; ".join(misses)))

    if not args.from_logs:
        changed = moved(before, fingerprint())
        with open(stamp, "a") as handle:
            handle.write(" ".join(changed) + "\n")
    counts = write_record(args.record, command, started, tree, changed, netlists, corners, cases, lines, levels, limits,
                          left_out)
    print(f"{args.record}: {len(lines)} runs, {counts['pass']} pass, {counts['MISS']} miss, {counts['FAILED']} failed")
    if changed:
        print(f"changed during the run: {' '.join(changed)}")
    return 1 if counts["FAILED"] or changed else 0


if __name__ == "__main__":
    sys.exit(main())
