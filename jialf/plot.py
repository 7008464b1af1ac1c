"""Plot of a filter bench run: the differential output and its sampled spectrum.

    python3 -m jialf.plot RUNS_FOLDER OUT.png

RUNS_FOLDER is searched for the newest filter.dat (a `signoff sim` run folder).
"""
import sys
from pathlib import Path

import numpy as np

from jialf.measure import falling_edges, sample, tone_phasors
from jialf.post import COUNT, SETTLE, TONES, clk_rises
from jialf.waves import read_table


def newest_table(folder, name="filter.dat"):
    found = sorted(Path(folder).rglob(name), key=lambda p: p.stat().st_mtime)
    if not found:
        raise SystemExit(f"plot: no {name} under {folder}")
    return found[-1]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m jialf.plot RUNS_FOLDER OUT.png", file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    table = newest_table(argv[0])
    data = read_table(table, wanted=("vin", "vout", "clk", "vdd"))
    t = data["time"]
    edges = falling_edges(t, clk_rises(data), 0.5 * float(data["vdd"][-1]))[SETTLE:SETTLE + COUNT] - 5e-9
    ys, xs = sample(t, data["vout"], edges), sample(t, data["vin"], edges)
    tclk = float(np.median(np.diff(edges)))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6))
    top.plot(1e6 * t, 1e3 * data["vin"], lw=0.6, label="input (source, differential)")
    top.plot(1e6 * t, 1e3 * data["vout"], lw=0.6, label="output (differential)")
    top.plot(1e6 * edges, 1e3 * ys, ".", ms=3, label="output 5 ns before each clk rise")
    top.set_xlabel("time (us)")
    top.set_ylabel("mV")
    top.legend(fontsize=7, loc="upper right")
    # the three tones as the filter bench measures them: amplitudes fitted to the sampled record
    freq = np.array(TONES) / tclk / 1e3
    dbv = lambda v: 20 * np.log10(np.maximum(np.abs(tone_phasors(v, TONES)), 1e-9))
    bottom.stem(freq, dbv(xs), linefmt="C0-", markerfmt="C0o", basefmt=" ", bottom=-100, label="input, sampled")
    bottom.stem(freq * 1.03, dbv(ys), linefmt="C1-", markerfmt="C1s", basefmt=" ", bottom=-100, label="output, sampled")
    bottom.set_xscale("log")
    bottom.set_xlabel(f"frequency (kHz): the tones fc/4, fc, 4 fc fitted to {COUNT} samples at the clock rate")
    bottom.set_ylabel("dBV")
    bottom.set_ylim(-60, 0)
    bottom.legend(fontsize=7)
    fig.suptitle(f"Jialf filter bench, OTA core extracted, {table.parent.name} ({1e6 * tclk:.0f} us clock)", fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=90)
    print(f"plot: {argv[1]} from {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
