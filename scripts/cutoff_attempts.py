#!/usr/bin/env python3
#---------------------------------------------------------------------
# cutoff_attempts.py  Writes the three cutoff attempt records
#---------------------------------------------------------------------
"""Run the ac bench on each tuning-resistor choice and record the cutoff.

Each attempt is a copy of the tree under build/cutoff/ with only the
tuning resistor of spice/tune.spice replaced. The records go to
records/cutoff_attempt_N.txt.
"""
import datetime
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/spar_ladder.toml"

ORIGINAL = (
    "xrt  rtop vcm  vss  sky130_fd_pr__res_high_po w=1 l=460.6\n"
    "xrb  vcm  rbot vss  sky130_fd_pr__res_high_po w=1 l=460.6\n"
)

ATTEMPTS = [
    (1, "res_high_po, 2 x 460.6 um at w = 1 um (the design as built)", ORIGINAL),
    (2, "n-diffusion resistor res_generic_nd, 2 x 1271 um at w = 1 um, "
        "body on vss",
     "xrt  rtop vcm  vss  sky130_fd_pr__res_generic_nd w=1 l=1271\n"
     "xrb  vcm  rbot vss  sky130_fd_pr__res_generic_nd w=1 l=1271\n"),
    (3, "each half equal parts of res_high_po (230.2 um) and res_generic_nd "
        "(635.5 um) in series",
     "xrt1 rtop rtm  vss  sky130_fd_pr__res_high_po w=1 l=230.2\n"
     "xrt2 rtm  vcm  vss  sky130_fd_pr__res_generic_nd w=1 l=635.5\n"
     "xrb1 vcm  rbm  vss  sky130_fd_pr__res_generic_nd w=1 l=635.5\n"
     "xrb2 rbm  rbot vss  sky130_fd_pr__res_high_po w=1 l=230.2\n"),
]

# case name, corner, extra options
CASES = [
    ("tt", "tt", []),
    ("slow", "slow", []),
    ("fast", "fast", []),
    ("slow at 70 C", "slow", ["--at", "temp=70"]),
    ("fast at 0 C", "fast", ["--at", "temp=0"]),
]


def make_copy(number, lines):
    """Copy the tracked tree and swap the tuning resistor."""
    dest = os.path.join(ROOT, "build", "cutoff", f"attempt{number}")
    shutil.rmtree(dest, ignore_errors=True)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split()
    for name in files:
        if name.startswith("records/"):
            continue
        target = os.path.join(dest, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, name), target)
    gds = os.path.join(ROOT, "build", "gds")
    if os.path.isdir(gds):
        shutil.copytree(gds, os.path.join(dest, "build", "gds"))
    tune = os.path.join(dest, "spice", "tune.spice")
    with open(tune, encoding="ascii") as handle:
        text = handle.read()
    if ORIGINAL not in text:
        sys.exit("cutoff_attempts: tuning resistor lines not found in spice/tune.spice")
    with open(tune, "w", encoding="ascii") as handle:
        handle.write(text.replace(ORIGINAL, lines))
    return dest


def run_case(folder, case):
    label, corner, extra = case
    out = os.path.join("build", "run_" + re.sub(r"\W+", "_", label))
    # vcmoff=0 runs the plain response alone, not the input common-mode row
    command = ["signoff", "sim", CONFIG, "ac", "--corner", corner, "-j", "1",
               "--at", "vcmoff=0", "--out", out] + extra
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    match = re.search(r"^ac .*\bfc_hz=([-+0-9.eE]+)", text, re.M)
    listed = re.search(r"Schematic of ([^;]+);", text)
    schematic = listed is not None and "fddta" in listed.group(1).split(", ")
    netlist = "schematic" if schematic else "extracted"
    # signoff sim exits 1 when a row misses, so only a missing figure fails
    if match is None:
        return label, " ".join(command), None, netlist, text[-400:]
    return label, " ".join(command), float(match.group(1)), netlist, ""


def main():
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    failed = False
    for number, what, lines in ATTEMPTS:
        folder = make_copy(number, lines)
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda case: run_case(folder, case), CASES))
        out = [
            f"Cutoff attempt {number}",
            "",
            "Made by: make cutoff-attempts (scripts/cutoff_attempts.py), "
            f"run {stamp}",
            f"Change: {what}",
            "Tuning resistor lines of spice/tune.spice in this attempt:",
        ]
        out += ["    " + line for line in lines.splitlines()]
        out += ["", "Row: cutoff, 200 to 300 Hz", ""]
        out.append(f"{'case':<14}{'fc (Hz)':>10}  {'row':<6}FDDTA     command")
        for label, command, fc, netlist, tail in results:
            if fc is None:
                failed = True
                out.append(f"{label:<14}{'failed':>10}  {'FAIL':<6}{netlist:<10}{command}")
                out += ["    " + line for line in tail.splitlines()]
            else:
                verdict = "met" if 200 <= fc <= 300 else "unmet"
                out.append(f"{label:<14}{fc:>10.1f}  {verdict:<6}{netlist:<10}{command}")
        path = os.path.join(ROOT, "records", f"cutoff_attempt_{number}.txt")
        with open(path, "w", encoding="ascii") as handle:
            handle.write("\n".join(out) + "\n")
        print("\n".join(out) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
