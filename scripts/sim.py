#!/usr/bin/env python3
"""Run benches of signoff/jialf.toml at one range through `signoff sim`, side by side, for make typ/corners.

    python3 scripts/sim.py --narrow 0|1 --corner tt[,ss_cold,...] [--samples N] --log FILE BENCH [BENCH ...]

`signoff sim` also judges rows whose range is the other one (idd_narrow against a wide run, settle against
a narrow run) and then exits 1, the same status as a run that crashed. So this script does not go by that
status: it fails when a bench printed no figures (a crashed or void run, "=none", no 'name = number' line,
no summary line at all), and marks the rows it judged outside their own range as not judged here.
Everything signoff printed goes to the log and the terminal.
"""
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

LIMITS = Path("signoff/jialf.limits.toml")


def row_ranges():
    """Row name -> the narrow values its `at` holds (from the locked limits and the project's own rows)."""
    ranges = {}
    for path in (LIMITS, Path("signoff/jialf.toml")):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            at = spec.get("at", {}).get("narrow", [0, 1])
            ranges[spec["name"]] = {float(v) for v in (at if isinstance(at, list) else [at])}
    return ranges


def check(text, benches, narrow, ranges):
    """Problems in signoff's output: a bench with no summary, or a summary that says a run gave no figure."""
    problems = []
    for bench in benches:
        lines = [l for l in text.splitlines() if re.match(rf"{re.escape(bench)} \S+ .*: ", l)]
        if not lines:
            problems.append(f"{bench}: signoff printed no summary line")
        for line in lines:
            # a run that gave figures prints "name=number, ..."; anything else (a missing file, a crash, a
            # void run, "=none") is a bench with no figures
            figures = line.split(": ", 1)[1]
            if not re.search(r"\w+=-?[\d.]", figures) or re.search(r"runs? failed|no line 'name = number'|=none\b|Error", figures):
                problems.append(f"{bench}: no figures: {line}")
    notes = []
    for name, status in re.findall(r"(?m)^row (\w+), (\w+)", text):
        if narrow not in ranges.get(name, {narrow}):
            notes.append(f"sim: row {name} ({status}) holds at narrow={sorted(ranges[name])} only: not judged by this run")
    return problems, notes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--narrow", type=float, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int)
    parser.add_argument("--log", required=True)
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args()
    command = ["signoff", "sim", "signoff/jialf.toml", *args.benches, "--corner", args.corner,
               "--at", f"narrow={args.narrow:g}"] + (["--samples", str(args.samples)] if args.samples is not None else [])
    print("sim: " + " ".join(command), flush=True)
    run = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(run.stdout, end="", flush=True)
    problems, notes = check(run.stdout, args.benches, args.narrow, row_ranges())
    with open(args.log, "a") as log:
        log.write("$ " + " ".join(command) + "\n" + run.stdout + "".join(n + "\n" for n in notes + problems))
    for line in notes + problems:
        print(line)
    if problems:
        print(f"sim: FAILED, {len(problems)} bench run(s) gave no figures (signoff exit {run.returncode}); see {args.log}")
        return 1
    print(f"sim: every bench gave its figures (signoff exit {run.returncode}: its rows are judged above)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
