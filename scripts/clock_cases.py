#!/usr/bin/env python3
#---------------------------------------------------------------------
# clock_cases.py  Clock-mode limit and mode-change cases
#---------------------------------------------------------------------
import argparse
import concurrent.futures
import datetime
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG  = "sweeps/clock_cases.toml"
RUNS    = "build/clock_cases"
RECORD  = "records/clock_cases.txt"
PYTHON  = "build/venv/bin/python"
CORNERS = ("tt", "slow", "fast")

# targets of the project; the specification's limit is 20 ms
SETTLE_MS     = 16.0
LIMIT_MS      = 20.0
MOVE_MV       = 20.0
DUTY_PCT      = 0.5

# post script of the clock_events bench, run again with the clock's return
FCLK_HZ       = 4096.0
PERIOD        = "244.140625u"
TOLERANCES    = ["vddl=1m", "balance=1m", "common=5m", "output=1m"]


#---------------------------------------------------------------------
# Cases
#---------------------------------------------------------------------
@dataclass
class Case:
    name: str
    about: str
    benches: list
    at: dict
    corners: tuple = CORNERS
    last_event_ms: float = 0.0
    clock_return: str = ""
    judges_move: bool = True
    cpu_minutes: float = 1.0
    reference: str = ""
    clock_change_pct: float = 0.0
    checks_duty: bool = False
    runs: list = field(default_factory=list)


# cpu_minutes is the estimate of one corner, for the order of the runs:
# about 35 CPU-seconds a clocked millisecond of the whole filter
CASES = [
    Case("late_clock", "no clock at power-up, the clock starts at 10 ms", ["clock_events"],
         {"clock_on": "10m", "tend": "40m"}, last_event_ms=10.0, clock_return="clock_on", judges_move=False,
         cpu_minutes=23),
    Case("clock_gap", "the clock stops at 15 ms and returns at 20 ms", ["clock_events"],
         {"clock_off": "15m", "clock_back": "20m", "tend": "45m"}, last_event_ms=20.0, clock_return="clock_back",
         cpu_minutes=26),
    Case("mode_to_resistor", "MODE falls at 15 ms", ["clock_events"],
         {"mode_off": "15m", "tend": "40m"}, last_event_ms=15.0, cpu_minutes=23),
    Case("mode_both_ways", "MODE falls at 15 ms and rises at 35 ms", ["clock_events"],
         {"mode_off": "15m", "mode_on": "35m", "tend": "60m"}, last_event_ms=35.0, cpu_minutes=35),
    Case("slow_ramp", "10 ms supply ramp with the clock running", ["startup"],
         {"tramp": "10m"}, cpu_minutes=12),
    Case("hold_droop", "clock path alone, CLK held low for 5 ms with Is on", ["hold_droop"],
         {}, cpu_minutes=0.5),
    Case("clock_nominal", "CLK 4.096 kHz, duty 50 %, the reference of the four below", ["ac", "clock_path"],
         {}, corners=("tt",), cpu_minutes=2),
    Case("duty_40", "CLK duty 40 %", ["ac", "clock_path"], {"duty": "0.4"}, corners=("tt",), cpu_minutes=2,
         reference="clock_nominal", checks_duty=True),
    Case("duty_60", "CLK duty 60 %", ["ac", "clock_path"], {"duty": "0.6"}, corners=("tt",), cpu_minutes=2,
         reference="clock_nominal", checks_duty=True),
    Case("clock_slow", "CLK 1 % slow, 4055.04 Hz", ["ac", "clock_path"], {"fclk": "4055.04"}, corners=("tt",),
         cpu_minutes=2, reference="clock_nominal", clock_change_pct=-1.0),
    Case("clock_fast", "CLK 1 % fast, 4136.96 Hz", ["ac", "clock_path"], {"fclk": "4136.96"}, corners=("tt",),
         cpu_minutes=2, reference="clock_nominal", clock_change_pct=1.0),
]

# "startup tt tramp=10m: settle_ms=16.7, vddl_final=1.34" and the like
RESULT = re.compile(r"^(?P<bench>\S+) (?P<corner>tt|slow|fast)(?P<at>(?: \S+=\S+)*): (?P<body>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
ENDING = re.compile(r"^# exit (?P<status>-?\d+), (?P<cpu>[\d.]+) CPU-seconds$")
SUFFIX = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
DROOP_FIGURES = ["vr_before_mv", "vr_end_mv", "droop_uv_per_ms", "droop_pct", "dcm_move_mv"]


#---------------------------------------------------------------------
# Runs
#---------------------------------------------------------------------
@dataclass
class Run:
    case: Case
    corner: str
    command: list = field(default_factory=list)
    status: int = -1
    cpu_s: float = 0.0
    text: str = ""
    results: dict = field(default_factory=dict)

    @property
    def out(self):
        return f"{RUNS}/{self.case.name}/{self.corner}"

    @property
    def log(self):
        return os.path.join(ROOT, RUNS, f"{self.case.name}_{self.corner}.log")


def sim_command(run):
    command = ["signoff", "sim", CONFIG, *run.case.benches, "--corner", run.corner, "-j", "1", "--out", run.out]
    for name, value in run.case.at.items():
        command += ["--at", f"{name}={value}"]
    return command


def simulate(run):
    # wait4 gives the CPU time of signoff and of every ngspice it waited for
    print("+ " + " ".join(run.command), flush=True)
    process = subprocess.Popen(run.command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    run.text = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = run.status = os.waitstatus_to_exitcode(status)
    run.cpu_s = usage.ru_utime + usage.ru_stime
    with open(run.log, "w") as handle:
        handle.write(run.text + f"# exit {run.status}, {run.cpu_s:.1f} CPU-seconds\n")
    print(f"  {run.case.name} {run.corner}: exit {run.status}, {run.cpu_s / 60:.1f} CPU-minutes", flush=True)
    return run


def read_log(run):
    # a run of an earlier call, for --no-run
    try:
        with open(run.log) as handle:
            run.text = handle.read()
    except OSError:
        run.text = ""
        run.status = None
        return run
    lines = run.text.splitlines()
    if lines and (ending := ENDING.match(lines[-1])):
        run.status, run.cpu_s = int(ending["status"]), float(ending["cpu"])
    return run


def results_of(text):
    """{(bench, corner, at): figures}, at being the run's settings as printed."""
    found = {}
    for line in text.splitlines():
        if line.startswith("row ") or not (match := RESULT.match(line)):
            continue
        values = {}
        for word in match["body"].split(", "):
            if item := FIGURE.match(word):
                values[item["name"]] = item["value"]
            else:
                values = {"fault": match["body"]}
                break
        found[(match["bench"], match["corner"], match["at"].strip())] = values
    return found


#---------------------------------------------------------------------
# Clock's return
#---------------------------------------------------------------------
def seconds(text):
    text = text.strip().lower()
    if text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def return_time(case):
    # benches/clock_events.sp moves every clock event to 0.95 of its period
    period = 1 / FCLK_HZ
    return (math.floor(seconds(case.at[case.clock_return]) / period) + 0.95) * period


def raw_folder(run, bench):
    base = os.path.join(ROOT, run.out, "spec", bench)
    folders = [name for name in os.listdir(base) if name == run.corner or name.startswith(run.corner + "_")] \
        if os.path.isdir(base) else []
    if len(folders) != 1:
        return None
    return os.path.join(base, folders[0])


def move_command(run):
    folder = raw_folder(run, "clock_events")
    event = f"{1e3 * return_time(run.case):.6f}m"
    command = [PYTHON, "benches/clock_post.py", "settle", "events.raw", "--period", PERIOD,
               "--tolerance", *TOLERANCES, "--event", event]
    return folder, command


def vddl_move(run):
    """VDDL's move at the clock's return in millivolts, or the reason why there is none."""
    folder, command = move_command(run)
    if folder is None:
        return None, f"no single run folder under {run.out}/spec/clock_events"
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=folder))
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name == "vddl_move_mv":
            return float(value), f"SIGNOFF_DIR={os.path.relpath(folder, ROOT)} " + " ".join(command)
    return None, done.stderr.strip() or "no vddl_move_mv"


#---------------------------------------------------------------------
# Verdicts
#---------------------------------------------------------------------
def settle_cells(case, values, verdicts, where):
    settle = values.get("settle_ms")
    if settle is None:
        verdicts.append((where, "no settle_ms", False))
        return ["no settle_ms"]
    after = float(settle) - case.last_event_ms
    meets = after <= SETTLE_MS
    note = "meets" if meets else ("MISSES, over the 20 ms limit" if after > LIMIT_MS else "MISSES")
    what = "from the ramp's start" if case.last_event_ms == 0 else "after the last event"
    verdicts.append((where, f"settled {after:.2f} ms {what}", meets))
    return [f"settle_ms={settle}", f"after_event_ms={after:.3f}", note]


def judge(runs, nominal):
    """Lines of each case and the list of (where, what, met or None)."""
    lines, verdicts = [], []
    for case in dict.fromkeys(run.case.name for run in runs):
        case_runs = [run for run in runs if run.case.name == case]
        first = case_runs[0].case
        lines.append(f"{first.name}: {first.about}")
        for run in case_runs:
            lines.append(f"  {run.corner:<5} command  {' '.join(run.command)}")
            if run.status is None:
                lines.append(f"        no log at {os.path.relpath(run.log, ROOT)}")
                verdicts.append((f"{first.name} {run.corner}", "not run", False))
                continue
            if run.status < 0:
                lines.append("        exit status and CPU time not in the log")
            else:
                lines.append(f"        exit {run.status}, {run.cpu_s / 60:.1f} CPU-minutes")
            lines += run_lines(run, nominal, verdicts)
        lines.append("")
    return lines, verdicts


def run_lines(run, nominal, verdicts):
    case = run.case
    lines = []
    for bench in case.benches:
        found = {key: values for key, values in run.results.items() if key[0] == bench and key[1] == run.corner}
        if not found:
            lines.append(f"        {bench}: no result line")
            verdicts.append((f"{case.name} {run.corner} {bench}", "no result", False))
            continue
        for (_, corner, at), values in sorted(found.items()):
            # only the settings of the bench's own rows, not the case's
            own = " ".join(word for word in at.split() if word.split("=")[0] not in case.at)
            where = " ".join(filter(None, [case.name, corner, own]))
            label = " ".join(filter(None, [bench, own]))
            if "fault" in values:
                lines.append(f"        {label}: FAILED {values['fault']}")
                verdicts.append((where, "failed", False))
                continue
            if bench in ("clock_events", "startup"):
                cells = settle_cells(case, values, verdicts, where)
            elif bench == "ac":
                cells = [f"fc_hz={values.get('fc_hz', 'none')}"] + shift_cells(case, values, nominal, verdicts, where)
            elif bench == "clock_path":
                cells = [f"vr_mv={values.get('vr_mv', 'none')}", f"vr_error_pct={values.get('vr_error_pct', 'none')}"]
            elif bench == "hold_droop":
                cells = [f"{name}={values.get(name, 'none')}" for name in DROOP_FIGURES]
                if "droop_pct" in values:
                    verdicts.append((where, f"held Vr moved {float(values['droop_pct']):+.2f} % "
                                            f"({values.get('droop_uv_per_ms')} uV/ms) over the 5 ms stop", None))
            else:
                cells = [f"{name}={value}" for name, value in values.items()]
            lines.append(f"        {label}: " + " ".join(cells))

        if case.clock_return and bench == "clock_events":
            move, source = vddl_move(run)
            where = f"{case.name} {run.corner}"
            if move is None:
                lines.append(f"        vddl_move_mv: none, {source}")
                verdicts.append((where, "no VDDL move", False))
            elif not case.judges_move:
                lines.append(f"        vddl_move_mv={move:.3f} (change of reference, not judged)")
                lines.append(f"          from  {source}")
                verdicts.append((where, f"VDDL moved {move:+.2f} mV from the resistor mode's rail "
                                        f"to the clock mode's", None))
            else:
                meets = abs(move) < MOVE_MV
                lines.append(f"        vddl_move_mv={move:.3f} {'meets' if meets else 'MISSES'}")
                lines.append(f"          from  {source}")
                verdicts.append((where, f"VDDL moved {move:+.2f} mV at the clock's return", meets))
    return lines


def shift_cells(case, values, nominal, verdicts, where):
    if not case.reference:
        return []
    reference = nominal.get(case.reference)
    if reference is None or "fc_hz" not in values:
        verdicts.append((where, f"no cutoff of {case.reference} to compare", False))
        return [f"no fc_hz of {case.reference}"]
    shift = 100 * (float(values["fc_hz"]) / reference - 1)
    cells = [f"fc_shift_pct={shift:+.3f}"]
    if case.checks_duty:
        meets = abs(shift) < DUTY_PCT
        cells.append("meets" if meets else "MISSES")
        verdicts.append((where, f"cutoff moved {shift:+.3f} % with the duty", meets))
    else:
        cells.append(f"against the clock's {case.clock_change_pct:+g} %")
        verdicts.append((where, f"cutoff moved {shift:+.3f} % with the clock's {case.clock_change_pct:+g} %", None))
    return cells


def nominal_cutoffs(runs):
    found = {}
    for run in runs:
        for (bench, corner, at), values in run.results.items():
            if bench == "ac" and corner == "tt" and not at and "fc_hz" in values:
                found[run.case.name] = float(values["fc_hz"])
    return found


#---------------------------------------------------------------------
# Record
#---------------------------------------------------------------------
def tree_state():
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.rstrip() if done.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "no commit"
    # new files count too, since a new deck changes what a case runs
    status = git("status", "--porcelain", "--", "spice", "benches", "signoff", "sweeps").splitlines()
    changed = [line[3:] for line in status if line[3:] != "signoff/pending"]
    return commit + (" with uncommitted edits to " + " ".join(changed) if changed else ", no uncommitted edit")


HEADER = [
    "#---------------------------------------------------------------------",
    "# clock_cases.txt  Clock-mode limit and mode-change cases",
    "#---------------------------------------------------------------------",
]

TERMS = f"""\
The project's targets, tighter than the specification's 20 ms:
  settling     within {SETTLE_MS:g} ms of the case's last event
  VDDL         moves under {MOVE_MV:g} mV when the clock returns (clock_gap)
  10 ms ramp   settled within {SETTLE_MS:g} ms of the ramp's start (slow_ramp)
  duty         40 and 60 % move the cutoff under {DUTY_PCT:g} % from clock_nominal

A case settles when VDDL and the replica balance stay within 1 mV of their
final values, the output common mode within 5 mV and the differential output
within 1 mV, all on one-period running means. settle_ms counts from the supply
ramp's start (100 us unless the case says otherwise) and after_event_ms from
the case's last event. vddl_move_mv is the largest departure of VDDL's
one-period mean, once the clock is enabled again, from its mean over the
period just before, with its sign. The move is counted from the rail's level
when the clock returns, so that a kick shows at its full size whatever the
final level, and a change of reference between the two levels counts in it
too. A late first clock finds the replica on the R pair, which it keeps
until the hold is valid, so the late clock's move is the step from the
resistor mode's rail to the clock mode's. It is printed, and not judged
against the target, which is about a kick at the clock's return.
fc_hz comes from the held pair with the clock path run at the case's
settings, at tt only. The hold's droop is the change of the held Vr from its
mean over the eight periods before the clock stops to its mean over the stop's
last period, per millisecond of the stop and in % of Vr, positive when Vr
grows. dcm_move_mv is the hold pair's common-mode change over the same stop.
The CPU time of each run covers signoff and its ngspice runs."""


def summary(verdicts):
    if not verdicts:
        return []
    lines = ["Targets, case by case:"]
    width = max((len(where) for where, _, _ in verdicts), default=0)
    for where, what, met in verdicts:
        mark = "figure only" if met is None else ("meets" if met else "MISSES")
        lines.append(f"  {where:<{width}}  {mark:<11}  {what}")
    return lines


#---------------------------------------------------------------------
# Main
#---------------------------------------------------------------------
def arguments(argv):
    parser = argparse.ArgumentParser(description="Run the clock mode's limit and mode-change cases.")
    parser.add_argument("--cases", help="cases to run, with commas between them (default: all)")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners, with commas between them; each case runs at those of its own corners")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="signoff runs at once, the longest first")
    parser.add_argument("--append", action="store_true",
                        help="add this run's block to the record instead of writing it anew")
    parser.add_argument("--list", action="store_true", help="print the runs in their order and stop")
    parser.add_argument("--no-run", action="store_true",
                        help=f"record from the logs and runs already in {RUNS}")
    options = parser.parse_args(argv)
    names = {case.name for case in CASES}
    if options.cases:
        unknown = set(options.cases.split(",")) - names
        if unknown:
            parser.error(f"no such case: {', '.join(sorted(unknown))}")
    corners = options.corners.split(",")
    if set(corners) - set(CORNERS):
        parser.error(f"corners are {', '.join(CORNERS)}")
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    return options, corners


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options, corners = arguments(argv)
    chosen = [case for case in CASES if not options.cases or case.name in options.cases.split(",")]

    # one signoff run a case and corner, the longest first
    runs = [Run(case, corner) for case in chosen for corner in case.corners if corner in corners]
    if not runs:
        print("no case runs at these corners")
        return 1
    for run in runs:
        run.command = sim_command(run)
    order = sorted(runs, key=lambda run: -run.case.cpu_minutes)
    if options.list:
        for run in order:
            print(f"{run.case.cpu_minutes:>5g} CPU-minutes  {' '.join(run.command)}")
        return 0

    os.makedirs(os.path.join(ROOT, RUNS), exist_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    if options.no_run:
        for run in runs:
            read_log(run)
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            list(pool.map(simulate, order))
    for run in runs:
        run.results = results_of(run.text)

    path = os.path.join(ROOT, RECORD)
    appending = options.append and os.path.exists(path)
    lines = [
        "command    python3 scripts/clock_cases.py" + "".join(f" {word}" for word in argv),
        f"date       {started}",
        f"tree       {tree_state()}",
        f"config     {CONFIG}",
        "",
    ]
    if not appending:
        lines += [TERMS, ""]
    # a reference case not run this time is read from its last log
    references = {case.reference for case in chosen} - {case.name for case in chosen} - {""}
    kept = [read_log(Run(case, "tt")) for case in CASES if case.name in references]
    for run in kept:
        run.results = results_of(run.text)
    case_lines, verdicts = judge(runs, nominal_cutoffs(runs + kept))
    lines += case_lines + summary(verdicts)
    misses = sum(met is False for _, _, met in verdicts)
    lines += ["", f"{len(chosen)} cases, {len(runs)} runs, {misses} misses or failures"]

    os.makedirs(os.path.join(ROOT, "records"), exist_ok=True)
    if appending:
        with open(path, "a") as handle:
            handle.write("\n" + "\n".join(lines) + "\n")
    else:
        with open(path, "w") as handle:
            handle.write("\n".join(HEADER + lines) + "\n")
    print(f"{RECORD}: {len(chosen)} cases, {len(runs)} runs, {misses} misses or failures")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
