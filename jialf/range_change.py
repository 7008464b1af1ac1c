"""Settling error after a range change: the samples of a run that changes range against a run that stays.

    python3 -m jialf.range_change CHANGED_FOLDER STAYED_FOLDER

Each folder holds range_change.dat as benches/range_change.sp writes it (time vout p2 rdy vdd tc tw). The
output is sampled 5 ns before each falling edge of p2 (the end of the output-valid phase) in the run that
changes, for each phase 2 that began after the first pin change (the earlier of tc, the clock change, and tw,
the wide pin): a phase 2 that began before it holds the old range's output, even when the new clock's first
edge ends it; the run that stays is sampled at the same instants (its clock is on the same grid). Printed,
as "name = number":
  rdy_kept_samples    samples after the first pin change taken while rdy was still 1 (before it fell)
  rdy_kept_err_mv     the largest |error| among those (0 when there are none)
  rdy_back_us         from the first pin change to rdy's return (the first sample with rdy = 1 again)
  err_first_mv        |error| of the first sample after rdy's return
  err_max_mv          the largest |error| over every sample with rdy = 1 after the change (both groups)
  err_max_pct         err_max_mv against full scale (0.8 V differential)
  samples             samples with rdy = 1 after rdy's return
A missing or garbled table, rdy that never returns, a run that stays that ends too soon, or too few samples
are refused (exit 1, no figure). The run that stays has no control logic (its rdy is not read): the deck
starts its clock 34 or more periods before the first compared sample.
"""
import sys
from pathlib import Path

import numpy as np

from jialf.measure import MeasureError, falling_edges, sample
from jialf.waves import WaveError, read_table

FULL_SCALE = 0.8
BEFORE = 5e-9
MIN_SAMPLES = 10
COLUMNS = ("vout", "p2", "rdy", "vdd", "tc", "tw")


def compare(changed, stayed):
    """Figures of the comparison of two tables (dicts of arrays, as read_table returns)."""
    t = changed["time"]
    level = 0.5 * float(changed["vdd"][-1])
    first = min(float(changed["tc"][0]), float(changed["tw"][0]))
    ends = falling_edges(t, changed["p2"], level)
    starts = falling_edges(t, -np.asarray(changed["p2"], float), -level)
    began = np.array([starts[starts < end].max(initial=-np.inf) for end in ends])
    edges = ends[began > first] - BEFORE
    if edges.size < MIN_SAMPLES:
        raise MeasureError(f"{edges.size} phase-2 edges after the first pin change, fewer than {MIN_SAMPLES}")
    if edges[-1] > stayed["time"][-1]:
        raise MeasureError("the run that stays ends before the run that changes")
    rdy = sample(t, changed["rdy"], edges) > level
    err = sample(t, changed["vout"], edges) - sample(stayed["time"], stayed["vout"], edges)
    low = np.nonzero(~rdy)[0]
    if low.size == 0:
        kept, back = rdy.size, None
    else:
        kept = int(low[0])
        back = low[-1] + 1
    if back is None or back >= rdy.size:
        raise MeasureError("rdy did not return after the range change")
    after = np.arange(back, rdy.size)
    if after.size < MIN_SAMPLES:
        raise MeasureError(f"{after.size} samples after rdy returned, fewer than {MIN_SAMPLES}")
    valid = np.concatenate([np.arange(kept), after])
    worst = float(np.max(np.abs(err[valid])))
    return {
        "rdy_kept_samples": float(kept),
        "rdy_kept_err_mv": 1e3 * float(np.max(np.abs(err[:kept]))) if kept else 0.0,
        "rdy_back_us": 1e6 * (edges[back] + BEFORE - first),
        "err_first_mv": 1e3 * abs(float(err[back])),
        "err_max_mv": 1e3 * worst,
        "err_max_pct": 100 * worst / FULL_SCALE,
        "samples": float(after.size),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m jialf.range_change CHANGED_FOLDER STAYED_FOLDER", file=sys.stderr)
        return 2
    try:
        changed, stayed = (read_table(Path(f) / "range_change.dat", wanted=COLUMNS) for f in argv)
        figures = compare(changed, stayed)
    except (WaveError, MeasureError) as error:
        print(f"range_change: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
