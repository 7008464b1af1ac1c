"""The datasheet's plots, from the run folders of a `signoff run` (or `signoff sim`) of signoff/jialf.toml.

    python3 -m jialf.figures [--run TEXT] [--thd-run TEXT] SPEC_FOLDER OUT_FOLDER [THD_FOLDER]

--run names the run in every plot's title (say, "CI on a clean clone of abc1234"), --thd-run the THD record's
run in the spectrum's. SPEC_FOLDER is the runs' folder (build/signoff/jialf/spec after `signoff run signoff/jialf.toml`). Writes
OUT_FOLDER/ota_loop_bode.png (ota_loop at tt, wide: each OTA's differential and common-mode loop gain),
OUT_FOLDER/startup.png (startup at tt, both ranges: both OTAs' output common modes) and
OUT_FOLDER/response.png (the model's gain against frequency from the committed parameter files, both ranges,
with the filter bench's three gains at tt from SPEC_FOLDER/values.csv as points) and OUT_FOLDER/loop_rows.png
(the loop rows against corner from values.csv: pm_dm and pm_dm_hold, pm_cm, dc_gain and dc_gain_fs, both
ranges, with their limits). With THD_FOLDER (a run
folder of bench thd_tran, holding thd_tran.dat: `make thd` leaves it under build/thd_RANGE/spec/thd_tran/),
also OUT_FOLDER/spectrum.png: the spectrum of the output sampled at the end of each phase 2. A missing run,
table or figure stops it with an error; nothing is drawn from a part of the data.
"""
import csv
import sys
from pathlib import Path

import numpy as np

from jialf.waves import read_table


def run_folder(spec, bench, corner, narrow):
    """The folder of one run: SPEC/BENCH/CORNER_narrow_N[.0] (signoff names it by its parameters)."""
    for name in (f"{corner}_narrow_{narrow}", f"{corner}_narrow_{narrow}.0"):
        folder = Path(spec) / bench / name
        if folder.is_dir():
            return folder
    raise SystemExit(f"figures: no {bench} run at {corner}, narrow={narrow} under {spec}")


def bode(spec, out, plt, run=""):
    data = read_table(run_folder(spec, "ota_loop", "tt", 0) / "ota_loop_bode.dat", scale="frequency",
                      wanted=("dm1_db", "dm1_deg", "dm2_db", "dm2_deg", "cm1_db", "cm1_deg", "cm2_db", "cm2_deg"),
                      min_rows=100)
    f = data["frequency"]
    fig, (axm, axp) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for key, label in (("dm1", "OTA1 differential"), ("dm2", "OTA2 differential"),
                       ("cm1", "OTA1 common mode"), ("cm2", "OTA2 common mode")):
        phase = np.unwrap(np.radians(data[f"{key}_deg"]))
        phase = np.degrees(phase - 2 * np.pi * np.round(phase[f >= 100][0] / (2 * np.pi) - 0.5))
        axm.semilogx(f, data[f"{key}_db"], label=label)
        axp.semilogx(f, phase, label=label)
    axm.axhline(0, color="k", lw=0.5)
    axm.set_ylabel("loop gain (dB)")
    axm.set_ylim(-60, 90)
    axm.legend(fontsize=7)
    axp.axhline(0, color="k", lw=0.5)
    axp.set_ylabel("phase (deg), 180 = negative feedback")
    axp.set_xlabel("frequency (Hz)")
    axp.set_xlim(100, 1e9)
    axm.set_title(f"ota_loop, tt, wide, OTA core extracted: loop gains in the integrating phase{chr(10) + run if run else ''}",
                  fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "ota_loop_bode.png", dpi=90)


def startup(spec, out, plt, run=""):
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for narrow, name in ((0, "wide"), (1, "narrow")):
        data = read_table(run_folder(spec, "startup", "tt", narrow) / "startup.dat",
                          wanted=("cm1", "cm2", "vdd"), min_rows=100)
        t = 1e6 * data["time"]
        ax.plot(t, 1e3 * data["cm1"], lw=0.7, label=f"OTA1 output CM, {name}")
        ax.plot(t, 1e3 * data["cm2"], lw=0.7, label=f"OTA2 output CM, {name}")
    ax.plot(t, 1e3 * data["vdd"], "k--", lw=0.7, label="vdd")
    ax.axhspan(570, 630, color="0.9")
    ax.set_xlabel("time (us); vdd, iref, vcmi, vcmo ramp 0-10 us, en rises at 12 us")
    ax.set_ylabel("mV")
    ax.set_ylim(0, 1300)
    ax.legend(fontsize=7, loc="lower right")
    ax.set_title(f"startup, tt, OTA core extracted (grey: 600 +- 30 mV){', ' + run if run else ''}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "startup.png", dpi=90)


def values(spec):
    """{(row, where): value} of SPEC/values.csv, as signoff writes it (row,where,value,unit,netlist)."""
    rows = {}
    try:
        with open(Path(spec) / "values.csv") as f:
            for row in csv.DictReader(f):
                rows[(row["row"], row["where"])] = float(row["value"])
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"figures: {spec}/values.csv can't be read: {error}") from None
    return rows


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
# the loop rows: (row, its limit, panel)
LOOP_ROWS = (("pm_dm", 55, 0), ("pm_dm_hold", 55, 0), ("pm_cm", 45, 0), ("dc_gain", 60, 1), ("dc_gain_fs", 60, 1))


def loop_rows(spec, out, plt, run=""):
    rows = values(spec)
    fig, axes = plt.subplots(1, 2, figsize=(7.2, 3.4))
    x = np.arange(len(CORNERS))
    for (row, limit, panel), marker in zip(LOOP_ROWS, "osDv^"):
        ax = axes[panel]
        for narrow, fill in ((0, None), (1, "none")):
            keys = [(row, f"{c} narrow={narrow}") for c in CORNERS]
            missing = [k for k in keys if k not in rows]
            if missing:
                raise SystemExit(f"figures: no {missing[0][0]} at {missing[0][1]} in {spec}/values.csv")
            ax.plot(x + (0.08 if narrow else -0.08), [rows[k] for k in keys], marker, mfc=fill, ls="",
                    color=f"C{LOOP_ROWS.index((row, limit, panel))}",
                    label=f"{row}, {'narrow' if narrow else 'wide'}")
        ax.axhline(limit, color=f"C{LOOP_ROWS.index((row, limit, panel))}", lw=0.6, ls="--")
    for ax, unit in zip(axes, ("phase margin (deg); dashed: the rows' limits", "DC gain (dB); dashed: 60 dB")):
        ax.set_xticks(x, CORNERS)
        ax.set_ylabel(unit, fontsize=8)
        ax.legend(fontsize=6, ncol=2)
    fig.suptitle(f"OTA loop rows against corner, OTA core extracted{', ' + run if run else ''}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "loop_rows.png", dpi=90)


def response(spec, out, plt, run=""):
    from jialf import model
    rows = values(spec)
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for (name, fs), colour in zip((("wide", 1e6), ("narrow", 0.25e6)), ("C0", "C1")):
        params = model.committed_params(name)
        m = model.Model(params)
        f = np.logspace(np.log10(fs / 2000), np.log10(fs / 2 * 0.98), 120)
        ax.semilogx(f, [m.gain_db(x) for x in f], colour, lw=1,
                    label=f"model, {name} (jialf/params/{name}.json, tt)")
        narrow = 0 if name == "wide" else 1
        points = []
        for row, fr in (("passband_typ", fs / 80), ("gain_fc", fs / 20), ("stopband", fs / 5)):
            key = (row, f"tt narrow={narrow}")
            if key not in rows:
                raise SystemExit(f"figures: no {row} at tt narrow={narrow} in {spec}/values.csv")
            points.append((fr, rows[key]))
        ax.semilogx(*zip(*points), colour[0:2] + "o", ms=5, mfc="none",
                    label=f"transistors, {name} (filter bench, tt, OTA core extracted)")
    ax.axhline(-3, color="0.7", lw=0.5)
    ax.set_ylim(-45, 3)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB), output sampled at the end of phase 2")
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"Frequency response: fc = 50 kHz (wide, 1 MHz clock), 12.5 kHz (narrow, 250 kHz){chr(10) + run if run else ''}",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "response.png", dpi=90)


def spectrum(thd_folder, out, plt, run=""):
    from jialf.measure import falling_edges, sample
    from jialf.post import THD_COUNT, THD_SETTLE
    folder = Path(thd_folder)
    data = read_table(folder / "thd_tran.dat", wanted=("vin", "vout", "p2", "vdd"), min_rows=100)
    edges = falling_edges(data["time"], data["p2"], 0.5 * float(data["vdd"][-1]))
    if edges.size < THD_SETTLE + THD_COUNT:
        raise SystemExit(f"figures: {edges.size} phase-2 edges in {folder}, fewer than {THD_SETTLE + THD_COUNT}")
    at = edges[THD_SETTLE:THD_SETTLE + THD_COUNT] - 5e-9
    ys = sample(data["time"], data["vout"], at)
    tclk = float(np.median(np.diff(at)))
    amp = np.abs(np.fft.rfft(ys)) * 2 / ys.size
    freq = np.arange(amp.size) / (ys.size * tclk)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.stem(freq[1:] / 1e3, 20 * np.log10(np.maximum(amp[1:], 1e-9)), basefmt=" ", bottom=-160)
    ax.set_ylim(-160, 0)
    ax.set_xlabel(f"frequency (kHz), {THD_COUNT} samples at the end of phase 2 ({1e-3 / tclk:g} kHz clock)")
    ax.set_ylabel("dBV (differential)")
    ax.set_title(f"Output spectrum, 0.4 Vpp tone at fc/4, tt, OTA core extracted ({folder.name}"
                 f"{', ' + run if run else ''})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "spectrum.png", dpi=90)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run, thd_run = "", ""
    while argv[:1] in (["--run"], ["--thd-run"]) and len(argv) > 1:
        if argv[0] == "--run":
            run = argv[1]
        else:
            thd_run = argv[1]
        argv = argv[2:]
    if len(argv) not in (2, 3):
        print("usage: python3 -m jialf.figures [--run TEXT] [--thd-run TEXT] SPEC_FOLDER OUT_FOLDER [THD_FOLDER]",
              file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    spec, out = Path(argv[0]), Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    bode(spec, out, plt, run)
    startup(spec, out, plt, run)
    response(spec, out, plt, run)
    loop_rows(spec, out, plt, run)
    made = ["ota_loop_bode.png", "startup.png", "response.png", "loop_rows.png"]
    if len(argv) == 3:
        spectrum(argv[2], out, plt, thd_run)
        made.append("spectrum.png")
    print("figures: wrote " + ", ".join(f"{out}/{m}" for m in made))
    return 0


if __name__ == "__main__":
    sys.exit(main())
