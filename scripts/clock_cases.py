#!/usr/bin/env python3
#---------------------------------------------------------------------
# clock_cases.py  Clock-mode limit and mode-change cases
#---------------------------------------------------------------------
import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "sweeps/clock_cases.toml"
RUNS = "build/clock_cases"
RECORD = "records/clock_cases.txt"
LIMIT_MS = 20

# name, what it shows, benches, --at settings, time of the last event (ms)
CASES = [
    ("duty_40", "CLK duty 40 %", ["ac", "startup"], {"duty": "0.4"}, 0.0),
    ("duty_60", "CLK duty 60 %", ["ac", "startup"], {"duty": "0.6"}, 0.0),
    ("clock_slow", "CLK 1 % slow, 4055.04 Hz", ["ac", "startup"], {"fclk": "4055.04"}, 0.0),
    ("clock_fast", "CLK 1 % fast, 4136.96 Hz", ["ac", "startup"], {"fclk": "4136.96"}, 0.0),
    ("late_clock", "no clock at power-up, the clock starts at 10 ms", ["clock_events"],
     {"clock_on": "10m", "tend": "40m"}, 10.0),
    ("clock_gap", "the clock stops at 15 ms for 5 ms", ["clock_events"],
     {"clock_off": "15m", "clock_back": "20m", "tend": "45m"}, 20.0),
    ("mode_to_resistor", "MODE falls at 15 ms", ["clock_events"],
     {"mode_off": "15m", "tend": "40m"}, 15.0),
    ("mode_both_ways", "MODE falls at 15 ms and rises at 35 ms", ["clock_events"],
     {"mode_off": "15m", "mode_on": "35m", "tend": "60m"}, 35.0),
    ("slow_ramp", "10 ms supply ramp with the clock running", ["startup"], {"tramp": "10m"}, 0.0),
]

RESULT = re.compile(r"^(?P<bench>\S+) (?P<corner>tt|slow|fast)(?P<at>(?: \S+=\S+)*): (?P<body>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")


def run(case, benches, at, corners, jobs):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corners, "-j", str(jobs),
               "--out", f"{RUNS}/{case}"]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    print("+ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return command, done.returncode, done.stdout + done.stderr


def figures_of(text):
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
        found[(match["bench"], match["corner"])] = values
    return found


def tree_state():
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "no commit"
    changed = [name for name in git("diff", "--name-only", "HEAD", "--", "spice", "benches", "signoff", "sweeps").split()
               if name != "signoff/pending"]
    return commit + (" with uncommitted edits to " + " ".join(changed) if changed else ", no uncommitted edit")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the clock mode's limit and mode-change cases.")
    parser.add_argument("--cases", help="cases to run, with commas between them (default: all)")
    parser.add_argument("--corners", default="tt,slow,fast", help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, shared by the cases")
    parser.add_argument("--benches", help="run only these of each case's benches, with commas between them")
    parser.add_argument("--append", action="store_true",
                        help="add this run's block to the record instead of writing it anew")
    args = parser.parse_args(argv)
    chosen = [case for case in CASES if not args.cases or case[0] in args.cases.split(",")]
    if args.cases:
        unknown = set(args.cases.split(",")) - {case[0] for case in CASES}
        if unknown:
            parser.error(f"no such case: {', '.join(sorted(unknown))}")
    if args.benches:
        keep = args.benches.split(",")
        chosen = [(name, about, [bench for bench in benches if bench in keep], at, event_ms)
                  for name, about, benches, at, event_ms in chosen]
        empty = [case[0] for case in chosen if not case[2]]
        if empty:
            parser.error(f"--benches leaves no bench in {', '.join(empty)}")

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    header = [
        "#---------------------------------------------------------------------",
        "# clock_cases.txt  Clock-mode limit and mode-change cases",
        "#---------------------------------------------------------------------",
    ]
    lines = [
        "command    python3 scripts/clock_cases.py" + "".join(f" {word}" for word in (argv or sys.argv[1:])),
        f"date       {started}",
        f"tree       {tree_state()}",
        f"config     {CONFIG}",
        "",
        f"Each case runs at {args.corners} from a 100 us supply ramp unless it says",
        "otherwise. settle_ms is when VDDL and the replica balance last left 1 mV of",
        "their final values (one-period running means), counted from the ramp's start.",
        f"after_event_ms is settle_ms less the last event's time, which must be at most {LIMIT_MS} ms.",
        "fc_hz comes from the clock mode's ac bench in the same run.",
        "",
    ]
    failed = 0
    # The cases run side by side, each with its share of the jobs.
    share = max(1, args.jobs // len(chosen))
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(chosen), args.jobs)) as pool:
        done = list(pool.map(lambda case: run(case[0], case[2], case[3], args.corners, share), chosen))
    for (name, about, benches, at, event_ms), (command, status, text) in zip(chosen, done):
        with open(os.path.join(ROOT, RUNS, f"{name}.log"), "w") as handle:
            handle.write(text)
        found = figures_of(text)
        lines += [f"{name}: {about}", f"  command  {' '.join(command)}", f"  exit     {status}"]
        for corner in args.corners.split(","):
            cells = []
            for bench in benches:
                values = found.get((bench, corner))
                if values is None:
                    cells.append(f"{bench}: no result line")
                    failed += 1
                    continue
                if "fault" in values:
                    cells.append(f"{bench}: FAILED {values['fault']}")
                    failed += 1
                    continue
                if bench == "ac":
                    cells.append(f"fc_hz={values.get('fc_hz', 'none')} dc_gain_db={values.get('dc_gain_db', 'none')}")
                else:
                    settle = values.get("settle_ms")
                    if settle is None:
                        cells.append(f"{bench}: no settle_ms")
                        failed += 1
                        continue
                    after = float(settle) - event_ms
                    verdict = "ok" if after <= LIMIT_MS else "MISS"
                    failed += verdict != "ok"
                    cells.append(f"settle_ms={settle} after_event_ms={after:.3f} {verdict}")
            lines.append(f"  {corner:<5}  " + "; ".join(cells))
        lines.append("")
    lines.append(f"{len(chosen)} cases, {failed} misses or failures")
    os.makedirs(os.path.join(ROOT, "records"), exist_ok=True)
    path = os.path.join(ROOT, RECORD)
    if args.append and os.path.exists(path):
        with open(path, "a") as handle:
            handle.write("\n" + "\n".join(lines) + "\n")
    else:
        with open(path, "w") as handle:
            handle.write("\n".join(header + lines) + "\n")
    print(f"{RECORD}: {len(chosen)} cases, {failed} misses or failures")
    return 1 if failed else 0


if __name__ == "__main__":
    os.makedirs(os.path.join(ROOT, RUNS), exist_ok=True)
    sys.exit(main())
