"""The datasheet's plots, from the run folders of a `signoff run` (or `signoff sim`) of signoff/jialf.toml.

    python3 -m jialf.figures SPEC_FOLDER OUT_FOLDER

SPEC_FOLDER is the runs' folder (build/signoff/jialf/spec after `signoff run signoff/jialf.toml`). Writes
OUT_FOLDER/ota_loop_bode.png (ota_loop at tt, wide: each OTA's differential and common-mode loop gain) and
OUT_FOLDER/startup.png (startup at tt, both ranges: both OTAs' output common modes). A missing run or table
stops it with an error; nothing is drawn from a part of the data.
"""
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


def bode(spec, out, plt):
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
    axm.set_title("ota_loop, tt, wide, OTA core extracted: loop gains in the integrating phase", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "ota_loop_bode.png", dpi=90)


def startup(spec, out, plt):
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
    ax.set_title("startup, tt, OTA core extracted (grey: 600 +- 30 mV)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "startup.png", dpi=90)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m jialf.figures SPEC_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    spec, out = Path(argv[0]), Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    bode(spec, out, plt)
    startup(spec, out, plt)
    print(f"figures: wrote {out}/ota_loop_bode.png, {out}/startup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
