#!/usr/bin/env python3
"""Progress of a `signoff sim` run while it works: each run's figures as it ends, and how many are left.

    python3 scripts/progress.py FOLDER [--expect N] [--every SECONDS]

FOLDER is the run's signoff folder (build/signoff/jialf.sim.BENCH..., or the --out of scripts/mismatch.sh).
signoff prints its summary only when every run is done; this watches FOLDER/spec/BENCH/RUN/ instead. A run
has started when its deck (run.sp) or command (command.log.cmd) is there, and has ended when its log is
there and no process of this machine still works in it (ngspice on its deck or in its folder, or a post
script or command bench with SIGNOFF_DIR set to it). Each ended run prints its "name = number" lines; N, when
given, is the number of runs expected (signoff decides it; the count is only what this line says). It stops
when the process that started it ends (scripts/sim.py and scripts/mismatch.sh end it), printing nothing of
its own about success: the verdict is signoff's.
"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

WAIT_S = 60.0
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def busy_folders():
    """Folders that a live process works in: its working directory, a run.sp on its command line, or its
    SIGNOFF_DIR."""
    busy = set()
    for pid in filter(str.isdigit, os.listdir("/proc")):
        proc = Path("/proc", pid)
        try:
            busy.add(os.path.realpath(proc / "cwd"))
            for arg in (proc / "cmdline").read_bytes().split(b"\0"):
                if arg.endswith(b"/run.sp"):
                    busy.add(os.path.dirname(os.path.realpath(arg.decode(errors="replace"))))
            for entry in (proc / "environ").read_bytes().split(b"\0"):
                if entry.startswith(b"SIGNOFF_DIR="):
                    busy.add(os.path.realpath(entry[12:].decode(errors="replace")))
        except OSError:           # a process that ended while it was read, or one of another user
            continue
    return busy


def runs(folder):
    """Run folders that have started: {path: log file}."""
    found = {}
    for run in sorted(Path(folder, "spec").glob("*/*")):
        if (run / "run.sp").exists():
            found[run] = run / "run.log"
        elif (run / "command.log.cmd").exists():
            found[run] = run / "command.log"
    return found


def report(folder, done, expect, start, waiting=None):
    """Print the runs that ended since the last call; return how many have started. A run's figures are those
    of its log and of its post script's log (post.log); a run whose logs hold no figure yet is printed once its
    post script has written post.log, or after WAIT_S (a deck with no post script that printed nothing)."""
    waiting = {} if waiting is None else waiting
    started = runs(folder)
    busy = busy_folders()
    for run, log in started.items():
        if run in done or not log.exists() or os.path.realpath(run) in busy:
            continue
        post = run / "post.log"
        text = log.read_text(errors="replace") + ("\n" + post.read_text(errors="replace") if post.exists() else "")
        figures = ", ".join(f"{n}={v}" for n, v in FIGURE.findall(text))
        if not figures and not post.exists() and time.monotonic() - waiting.setdefault(run, time.monotonic()) < WAIT_S:
            continue
        done.add(run)
        left = f"{expect - len(done)} of {expect} left" if expect else f"{len(started) - len(done)} running"
        print(f"progress {(time.monotonic() - start) / 60:5.1f} min: {run.parent.name} {run.name} ended: "
              f"{figures or 'no figure in its log'} ({left})", flush=True)
    return len(started)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--expect", type=int)
    parser.add_argument("--every", type=float, default=10.0)
    args = parser.parse_args()
    parent, start, done, waiting = os.getppid(), time.monotonic(), set(), {}
    while os.getppid() == parent:
        report(args.folder, done, args.expect, start, waiting)
        time.sleep(args.every)
    return 0


if __name__ == "__main__":
    sys.exit(main())
