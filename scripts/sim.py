#!/usr/bin/env python3
"""Run benches of signoff/jialf.toml at one range through `signoff sim`, side by side, for make typ/corners.

    python3 scripts/sim.py --narrow 0|1 --corner tt[,ss_cold,...] [--samples N] --log FILE BENCH [BENCH ...]

`signoff sim` also judges rows whose range is the other one (idd_narrow against a wide run, settle against
a narrow run) and exits 1 when one of them misses (idd_narrow does, against every wide filter run), the same
status as a run that crashed. So this script does not go by that status: it fails when a bench printed no figures (a crashed or void run, "=none", no 'name = number' line,
no summary line at all), and marks the rows it judged outside their own range as not judged here.
Everything signoff printed goes to the log and the terminal. signoff prints only when every run is done, so
scripts/progress.py watches the run folder meanwhile and prints each run's figures as it ends, and how many
runs are left.
"""
import argparse
import re
import shutil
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


def expected_runs(benches, corners, samples=None):
    """Runs that `signoff sim` makes of these benches at one range: one a corner, and the mismatch samples of a
    row that a bench feeds (at the typical corner only; --samples overrides their count)."""
    count = 0
    specs = [s for path in (LIMITS, Path("signoff/jialf.toml")) for s in tomllib.loads(path.read_text()).get("spec", [])]
    for bench in benches:
        count += len(corners)
        fed = [s.get("samples", 0) for s in specs if s["figure"].startswith(bench + ".")]
        if "tt" in corners and max(fed, default=0):
            count += max(fed) if samples is None else samples
    return count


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
    folder = Path("build/signoff") / ("jialf.sim." + "+".join(args.benches))
    shutil.rmtree(folder, ignore_errors=True)      # signoff empties it too; the watcher must not read old runs
    expect = expected_runs(args.benches, args.corner.split(","), args.samples)
    watch = subprocess.Popen([sys.executable, str(Path(__file__).with_name("progress.py")), str(folder),
                              "--expect", str(expect)])
    try:
        run = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    finally:
        watch.terminate()
        watch.wait()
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
