"""Post scripts of the benches: read the table a deck wrote in its run folder and print figures.

    python3 -m jialf.post filter [FOLDER]   gain_lo_db gain_fc_db gain_hi_db (tones at fc/4, fc, 4 fc), the
                                            output sampled 5 ns before each clk rise
    python3 -m jialf.post vocm [FOLDER]     vocm_mv: the OTA output common mode farther from 600 mV
    python3 -m jialf.post startup [FOLDER]  t_start_us: when both output common modes settle
    python3 -m jialf.post vcmi [FOLDER]     vocm_hi_mv vocm_lo_mv: vocm at the input window's diagonal corners,
                                            with each OTA's output and summing-node common modes
    python3 -m jialf.post thd [FOLDER]      thd_tran_db: THD of the sampled output (one tone, bin 1 of 80) after 60
                                            periods; thd_tran_25_db the same after 25 (the settle check)

FOLDER defaults to $SIGNOFF_DIR. Each prints "name = number" lines and exits non-zero, printing no
figure, when the table is missing, garbled or can't be measured.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from jialf import biquad
from jialf.measure import MeasureError, falling_edges, farther, gain_db, sample, strobe_samples, thd_db, tone_gains
from jialf.waves import WaveError, read_table

# The filter bench: 8 periods to settle, then 40 sampled periods; the tones fc/4, fc and 4 fc are 1/80,
# 4/80 and 16/80 cycles per sample because fc = fs/20 in both ranges, and their amplitudes are fitted
# together by least squares (half a period of fc/4 is enough: no whole number of periods is needed), with the
# biquad's natural mode (its poles from the unit counts of spice/core.sp, jialf.biquad.poles) fitted beside
# them, so that what is left of the start transient is not read as tone. On 68-period runs at every corner in
# both ranges the fit after 8 periods gave the figures of the fit after 25 (doc/notes/filter-bench-tone-fit.md).
SETTLE, COUNT, TONES = 8, 40, (1 / 80, 4 / 80, 16 / 80)
# The THD bench (benches/model/thd_tran.sp): one tone, bin 1 of 80 samples (a DFT: the harmonics need the whole
# period), from two windows of the same run: after THD_SETTLE periods (the figure) and after THD_SETTLE_SHORT
# (its check: the start transient, which falls by 1/e in about 4.5 periods, is at about -48 dB after 25 periods
# and under -110 dB after 60).
THD_SETTLE, THD_SETTLE_SHORT, THD_COUNT = 60, 25, 80
VOCM_CENTRE = 0.600
# The input window (one place for every bench): vcmi_lo/hi and vincm_lo/hi, .params of benches/window.spi.
WINDOW = Path(__file__).resolve().parent.parent / "benches" / "window.spi"
# The vcmi bench's runs: (name, table, vcmi bound, input common-mode bound), the window's diagonal corners.
VCMI_RUNS = (("hi", "vocm_hi.dat", "vcmi_hi", "vincm_lo"), ("lo", "vocm_lo.dat", "vcmi_lo", "vincm_hi"))
LEVEL_TOLERANCE = 0.005
STARTUP_WINDOW = 0.030


def clk_rises(data):
    """A strobe whose falling edges are the rises of the table's clk (vdd - clk): the output is sampled before
    each, where the next stage takes it (it opens at the clk rise, at the end of phase 2)."""
    return data["vdd"] - data["clk"]


def filter_figures(folder):
    data = read_table(Path(folder) / "filter.dat", wanted=("vin", "vout", "clk", "vdd"))
    level = 0.5 * float(data["vdd"][-1])
    lo, fc, hi = tone_gains(data["time"], data["vin"], data["vout"], clk_rises(data), level, SETTLE, COUNT, TONES,
                            modes=biquad.poles())
    return {"gain_lo_db": lo, "gain_fc_db": fc, "gain_hi_db": hi}


def vocm_figures(folder, name="vocm.dat"):
    """Common mode of each OTA's output, averaged over the last recorded clock period."""
    data = read_table(Path(folder) / name, wanted=("cm1", "cm2", "tclk"))
    t, tclk = data["time"], float(data["tclk"][-1])
    if not 0 < tclk < t[-1]:
        raise MeasureError(f"clock period {tclk} does not fit the record")
    last = t >= t[-1] - tclk
    if last.sum() < 4:
        raise MeasureError("too few points in the last clock period")
    cms = [float(data[n][last].mean()) for n in ("cm1", "cm2")]
    return {"vocm_mv": 1e3 * farther(cms, VOCM_CENTRE), "vocm1_mv": 1e3 * cms[0], "vocm2_mv": 1e3 * cms[1]}


def window_bounds(path=WINDOW):
    """{vcmi_lo, vcmi_hi, vincm_lo, vincm_hi} in volts, from the .param lines of benches/window.spi."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"no input window: {error}") from None
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            values.update((name.lower(), float(value)) for name, value in
                          re.findall(r"(\w+)\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)(?=\s|$)", line))
    wanted = ("vcmi_lo", "vcmi_hi", "vincm_lo", "vincm_hi")
    missing = [name for name in wanted if name not in values]
    if missing:
        raise MeasureError(f"{path}: no .param {', '.join(missing)}")
    return {name: values[name] for name in wanted}


def vcmi_figures(folder, window=None, core=biquad.CORE):
    """The two runs of the vcmi bench, each at a diagonal corner of the input window ('hi': vcmi high with the
    input common mode low; 'lo': the reverse), each checked to have run there. Per corner: vocm_figures of the
    outputs, the summing nodes' common modes (vsum1, vsum2; the last clock period's mean) and the levels that
    the CM charge balance of the core gives for them with the measured output common modes (vsum1_calc: OTA1,
    C1 from the input and C3 from OTA2's output, dumped from vcmi; vsum2_calc: OTA2, C12 from OTA1's output
    and C4 from OTA2's own, sampled at vcmi)."""
    bounds = window if window is not None else window_bounds()
    counts = biquad.read_core(core)[0]
    n1, n3, n12, n4 = (counts[name] for name in ("n1", "n3", "n12", "n4"))
    figures = {}
    for end, name, vcmi_key, vincm_key in VCMI_RUNS:
        data = read_table(Path(folder) / name, wanted=("cm1", "cm2", "sum1", "sum2", "tclk", "vcmi_v", "vcmo_v", "vincm_v"))
        for key, column in ((vcmi_key, "vcmi_v"), (vincm_key, "vincm_v")):
            if abs(data[column][-1] - bounds[key]) > LEVEL_TOLERANCE:
                raise MeasureError(f"{name}: {column} ends at {data[column][-1]:.3f} V, not {bounds[key]:.3f} V ({key})")
        run = vocm_figures(folder, name)
        last = data["time"] >= data["time"][-1] - float(data["tclk"][-1])
        sum1, sum2 = (float(data[n][last].mean()) for n in ("sum1", "sum2"))
        vcmi, vincm = float(data["vcmi_v"][-1]), float(data["vincm_v"][last].mean())
        cm1, cm2 = run["vocm1_mv"] / 1e3, run["vocm2_mv"] / 1e3
        calc1 = 2 * vcmi - (n1 * vincm + n3 * cm2) / (n1 + n3)
        calc2 = (n12 * cm1 + 2 * n4 * vcmi - n4 * cm2) / (n12 + n4)
        figures.update({f"vocm_{end}_mv": run["vocm_mv"], f"vocm1_{end}_mv": run["vocm1_mv"],
                        f"vocm2_{end}_mv": run["vocm2_mv"], f"vsum1_{end}_mv": 1e3 * sum1,
                        f"vsum1_{end}_calc_mv": 1e3 * calc1, f"vsum2_{end}_mv": 1e3 * sum2,
                        f"vsum2_{end}_calc_mv": 1e3 * calc2})
    return figures


def startup_figures(folder):
    """Time from the start of the ramp after which both common modes, sampled at the end of each
    phase 2, stay within 600 +- 30 mV; refused when the last sample is outside."""
    data = read_table(Path(folder) / "startup.dat", wanted=("cm1", "cm2", "p2", "vdd"))
    edges = falling_edges(data["time"], data["p2"], 0.5 * float(data["vdd"][-1])) - 5e-9
    if edges.size < 3:
        raise MeasureError(f"{edges.size} phase-2 edges: the clock did not run")
    cm = [sample(data["time"], data[n], edges) for n in ("cm1", "cm2")]
    inside = (abs(cm[0] - VOCM_CENTRE) <= STARTUP_WINDOW) & (abs(cm[1] - VOCM_CENTRE) <= STARTUP_WINDOW)
    if not inside[-1]:
        raise MeasureError(f"the common modes end outside 600 +- 30 mV: {1e3 * cm[0][-1]:.1f} and {1e3 * cm[1][-1]:.1f} mV")
    outside = np.nonzero(~inside)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    return {"t_start_us": 1e6 * edges[first], "samples_inside": float(inside.size - first)}


def thd_figures(folder):
    """THD of the output sampled at the end of each phase 2 (benches/model/thd_tran.sp: one tone, bin 1 of 80
    samples), harmonics 2 to 9, from two windows of the run: after THD_SETTLE periods (thd_tran_db, with the
    tone's gain) and after THD_SETTLE_SHORT (thd_tran_25_db). A record too short for the later window fails."""
    data = read_table(Path(folder) / "thd_tran.dat", wanted=("vin", "vout", "p2", "vdd"))
    level = 0.5 * float(data["vdd"][-1])
    figures = {}
    for settle, name in ((THD_SETTLE, "thd_tran_db"), (THD_SETTLE_SHORT, f"thd_tran_{THD_SETTLE_SHORT}_db")):
        xs, ys = strobe_samples(data["time"], (data["vin"], data["vout"]), data["p2"], level, settle, THD_COUNT)
        figures[name] = thd_db(ys, 1)
        if settle == THD_SETTLE:
            figures["gain_tone_db"] = gain_db(xs, ys, 1)
    return figures


JOBS = {"filter": filter_figures, "vocm": vocm_figures, "startup": startup_figures, "vcmi": vcmi_figures,
        "thd": thd_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in JOBS:
        print(f"usage: python3 -m jialf.post {{{'|'.join(JOBS)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = JOBS[argv[0]](folder)
    except (WaveError, MeasureError, biquad.NetlistError) as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
