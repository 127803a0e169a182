#!/usr/bin/env python3
#---------------------------------------------------------------------
# supply_ripple.py  Supply-ripple rejection at tt, slow and fast
#---------------------------------------------------------------------
import argparse
import datetime
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings import ROOT, fingerprint, moved, parse, record_head, table, tree_state  # noqa: E402

CONFIG = "sweeps/supply_ripple.toml"
RUNS = "build/crossings"
RECORD = "records/supply_ripple.txt"
CORNERS = ["tt", "slow", "fast"]
SAMPLES = 10
JOBS = 2

# figure, node
NODES = [
    ("vddl_rejection_db",    "VDDL"),
    ("vcm_rejection_db",     "VCM"),
    ("outcm_rejection_db",   "output common mode"),
    ("outdiff_rejection_db", "differential output"),
]

SPREAD = re.compile(r"^(?P<name>\w+)=(?P<low>[-+.\w]+)\.\.(?P<high>[-+.\w]+)\(sigma (?P<sigma>[-+.\w]+)\)$")
MISMATCH = re.compile(r"^supply_ripple (?P<corner>\S+) mismatch: (?P<body>.*)$")


def simulate(samples, out):
    command = ["signoff", "sim", CONFIG, "supply_ripple", "--corner", ",".join(CORNERS),
               "--samples", str(samples), "-j", str(JOBS), "--out", out]
    print("+ " + " ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text = done.stdout + done.stderr
    except OSError as error:
        text = f"signoff could not be started: {error}\n"
    with open(os.path.join(ROOT, out + ".log"), "w") as handle:
        handle.write(text)
    return text


def spreads(text):
    """Least, greatest and sigma of each figure, by corner."""
    found = {}
    for line in text.splitlines():
        if match := MISMATCH.match(line):
            figures = {}
            for word in match["body"].split(", "):
                if item := SPREAD.match(word):
                    figures[item["name"]] = (item["low"], item["high"], item["sigma"])
            found[match["corner"]] = figures
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the 100 Hz supply-ripple rejection.")
    parser.add_argument("--record", default=RECORD, help=f"record to write (default {RECORD})")
    args = parser.parse_args(argv)

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command = "python3 scripts/supply_ripple.py" + "".join(" " + word for word in (argv or sys.argv[1:]))
    if os.environ.get("MAKELEVEL") and args.record == RECORD:
        command = "make supply-ripple (" + command + ")"
    tree = tree_state()
    before = fingerprint()
    os.makedirs(os.path.join(ROOT, RUNS), exist_ok=True)

    nominal_text = simulate(0, f"{RUNS}/ripple")
    nominal, _, netlists, trouble = parse(nominal_text)
    mismatch_text = simulate(SAMPLES, f"{RUNS}/ripple_mismatch")
    mismatch = spreads(mismatch_text)
    _, _, more_netlists, more_trouble = parse(mismatch_text)
    netlists = netlists or more_netlists
    changed = moved(before, fingerprint())

    # nominal runs
    failed = 0
    rows = []
    for corner in CORNERS:
        result = nominal.get(("supply_ripple", corner, ()))
        names = ["vddl_v", "vcm_v"] + [name for name, _ in NODES]
        values = (result or {}).get("figures", {})
        if not result or result["fault"] or any(name not in values for name in names):
            failed += 1
            reason = (result or {}).get("fault") or trouble or "no figure printed"
            rows.append([corner, "FAILED", reason, "", "", "", ""])
            continue
        rows.append([corner, *[f"{values[name]:.4g}" if name.endswith("_v") else f"{values[name]:.1f}"
                               for name in names]])
    nominal_lines = table(rows, ["corner", "vddl (V)", "vcm (V)", *[node for _, node in NODES]])

    # mismatch samples
    rows = []
    for corner in CORNERS:
        figures = mismatch.get(corner)
        if not figures or any(name not in figures for name, _ in NODES):
            failed += 1
            rows.append([corner, "FAILED", more_trouble or "no mismatch line printed", "", ""])
            continue
        rows.append([corner, *[f"{float(figures[name][0]):.1f} to {float(figures[name][1]):.1f} "
                               f"(sigma {float(figures[name][2]):.2g})" for name, _ in NODES]])
    mismatch_lines = table(rows, ["corner", *[node for _, node in NODES]])

    out = [
        *record_head("supply_ripple.txt  Rejection of 100 Hz ripple on VDD", command, started, tree, changed,
                     netlists, CONFIG),
        "The bench puts a small-signal source of 1 V at 100 Hz on VDD, with the tuning",
        "loop closed and the input at DC. Each figure is the ripple on VDD over the",
        "ripple at the node, in dB, so a larger figure is better and the node's ripple",
        "is the negative of the figure relative to VDD.",
        "",
        "1. Nominal circuit",
        "",
        "The figures below come from one run at each corner with no mismatch. The",
        "differential figure then shows only the netlist's own asymmetry (none in a",
        "schematic FDDTA, the wiring's in an extracted one), so section 2 gives the",
        "differential rejection to use.",
        "",
        *nominal_lines,
        "",
        "2. Mismatch",
        "",
        f"The ranges below come from {SAMPLES} mismatch samples at each corner, at signoff's",
        "default seed.",
        "",
        *mismatch_lines,
        "",
    ]
    os.makedirs(os.path.dirname(os.path.join(ROOT, args.record)), exist_ok=True)
    with open(os.path.join(ROOT, args.record), "w") as handle:
        handle.write("\n".join(out))
    print(f"{args.record}: {len(CORNERS)} corners, {failed} failed")
    if changed:
        print(f"changed during the run: {' '.join(changed)}")
    return 1 if failed or changed else 0


if __name__ == "__main__":
    sys.exit(main())
