"""The command benches of the model (signoff/jialf.toml: model, noise, thd).

    python3 -m jialf.modelbench model|noise|thd

Run by signoff in the project's root with SIGNOFF_HEADER (models, temperature, vdd, narrow),
SIGNOFF_NETLIST (the cells, the OTA core extracted) and SIGNOFF_DIR (the run's folder, where every deck,
log and table goes). Each block bench is a plain deck under benches/ (or benches/model/), run once at the
run's corner through ngspice, one thread:

    model/ota_ugf.sp       each OTA's loop crossover in its integrating network (double injection at the
                           input pins: the settling pole) and phase margin, nominal window point
    model/ota_dc.sp        DC transfer of each OTA in its integrating network: A0 and its fall against Vout
    model/ota_noise.sp     .noise of each OTA's differential output in its integrating and its holding
                           network: the densities, fitted as white + 1/f + 1/f^2 (fit_density)
    model/tg_charge.sp     the charge of one tg opening, at five levels
    model/tg_sample.sp     the charge a period of each kind of sampling cap (C1, C3, C12, C4) against the level
                           it samples, with the core's switches and the clock generator's phases: its
                           nonlinearity (fit_tg_sample)
    model/cap_unit.sp      the unit cap_cmim
    settle.sp              the full-scale step of OTA2, and its steepest slope (the slew limit)

The fit turns their figures into the model's parameters (params.json in the run's folder, naming its
run). Then:
    model  the model's gain at fc, and a transistor run of the whole filter with the fc tone alone
           (benches/model/fc_tone.sp, the fixture of benches/filter.sp): agree_db = |model - transistors|;
           without tg_sample (the switches' cubic, distortion alone, is 0 in its parameters)
    noise  (also without tg_sample: the noise is that of the period equations about zero, where the cubic is 0)
           noise_uvrms (0..fc, sampled once a period, differential) with its kT/C and OTA parts, the OTA part
           split into white (sampled, folded), 1/f (slow, through the period equations) and the summing
           nodes' current noise
    thd    thd_db of the model at 0.4 Vpp differential, fc/4 (its params.json is the committed parameter
           file's source: make params)
A simulation that fails, a table that can't be read or a fit that can't be made ends the bench with a
message on stderr and exit status 1, printing no figure.
"""
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy import integrate

from jialf import biquad, model as jmodel
from jialf.measure import MeasureError, tone_gains
from jialf.post import clk_rises
from jialf.waves import WaveError, read_table

FC_SETTLE, FC_COUNT = 8, 20           # fc_tone.sp: 8 periods to settle, 20 sampled (one period of the fc tone, 1/20 of
#                                       the clock), fitted by least squares with the biquad's natural mode beside it,
#                                       as the filter bench (doc/notes/filter-bench-tone-fit.md)
DC_WINDOW = 0.45                      # the DC fit spans +-0.45 V differential (full scale is +-0.4 V)
# The integrating phase is the half period less the non-overlap: the clock generator's upper bound by design
# (25 ns at ss_cold; its bench clkgen_timing runs a minute, so it is not rerun here). Settling at the loop
# crossovers measured takes under a tenth of the phase, so this bound moves no figure.
NONOVERLAP = 25e-9
NEXT_STAGE = 0.5e-12                  # the next stage's sampling cap (benches/fixture.spi)
LEVELS = [0.35, 0.475, 0.6, 0.725, 0.85]      # tg_charge.sp's levels
# The fit of the noise densities: S = W + K/f + G/f^2 from FIT_LO_HZ to FIT_HI_HZ, below the OTA's closed-loop
# bandwidth (the density is flat from about 100 kHz to 1 MHz); refused when a point of that span is off the fit
# by more than FIT_TOLERANCE (on tt wide, 39349b6, the worst point of the four was 0.4 %). From 30 Hz, not the
# sweep's bottom (10 Hz): at ss_hot the holding networks' density flattens below about 20 Hz (6-7 % under the
# fit at 10 Hz in CI on b233624, so the model bench stopped there), a conductance at the summing node that the
# form leaves out; G is the summing node's current, a charge a period in the model, taken above that corner.
# From 30 Hz the worst point of every CI run's densities was 2.2 % (ss_hot).
FIT_LO_HZ, FIT_HI_HZ, FIT_TOLERANCE = 30.0, 200e3, 0.05
# tg_sample.sp: its levels, the clock's start, each kind's integrator (units) and the phase after its transfer
SAMPLE_LEVELS = [0.375, 0.450, 0.525, 0.675, 0.750, 0.825]
SAMPLE_START = 20e-9
SAMPLE_KINDS = {"c1": ("a", "n1", 32, 0.25), "c3": ("b", "n3", 32, 0.25), "c12": ("c", "n12", 20, 0.75),
                "c4": ("d", "n4", 20, 0.75)}
HOLD_WIRE = 10e-15                    # benches/model/ota_hold.spi: the wire on each summing node of the hold network
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector"
                    r"|measure.*failed|unable to open|undefined parameter|^Too (few|many) parameters")
SLOPE = """
* appended by jialf.modelbench: the steepest slope of the step after the phase-1 edges (p1d ends at 415 ns), in
* V/us: the slew rate where the step slews, else its linear rate (a lower bound of the slew rate)
.control
let vd2 = v(o2p) - v(o2n)
let dvd = deriv(vd2)
meas tran slope_max max dvd from=420n to=880n
meas tran slope_min min dvd from=420n to=880n
let slope = max(abs(slope_max), abs(slope_min))/1e6
echo "slope_v_us = $&slope"
.endc
"""


class BenchError(RuntimeError):
    """A block simulation failed, or its figures can't be read or fitted."""


class Run:
    """The run's environment: where decks go, and what each includes."""

    def __init__(self):
        missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(k)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.header, self.netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        self.root = Path.cwd()
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        try:
            self.narrow = int(float(os.environ["SIGNOFF_NARROW"]))
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise BenchError("SIGNOFF_NARROW or SIGNOFF_TEMP is not set to a number") from None
        if self.narrow not in (0, 1):
            raise BenchError(f"narrow must be 0 or 1, not {self.narrow}")
        self.range = "narrow" if self.narrow else "wide"
        self.seconds = {}

    def expand(self, path, top=True):
        """A deck's lines with its includes read in ($ROOT is the project's root), less the title and
        .end; the netlists of the cells (build/netlist/) are left out: $SIGNOFF_NETLIST holds them."""
        path = Path(path)
        lines = path.read_text().replace("$ROOT", str(self.root)).splitlines()
        if top:
            lines = lines[1:]
        out = []
        for line in lines:
            match = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)", line)
            if match:
                name = Path(match[1])
                if "build/netlist/" in str(name):
                    continue
                out += self.expand(name if name.is_absolute() else path.parent / name, top=False)
            elif line.strip().lower() != ".end":
                out.append(line)
        return out

    def simulate(self, name, deck, extra="", minutes=10):
        """Write and run one deck; its figures ("name = number" lines of its log)."""
        text = "\n".join([f"* {name} at {self.corner}, {self.range}: written by jialf.modelbench from {deck}",
                          f'.include "{self.header}"', f'.include "{self.netlist}"',
                          *self.expand(self.root / deck), extra, ".end", ""])
        (self.dir / f"{name}.sp").write_text(text)
        start = time.monotonic()
        with open(self.dir / f"{name}.log", "w") as log:
            try:
                done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.dir, stdout=log,
                                      stderr=subprocess.STDOUT, timeout=60 * minutes)
            except subprocess.TimeoutExpired:
                raise BenchError(f"{name}: ngspice ran longer than {minutes} min") from None
        self.seconds[name] = time.monotonic() - start
        print(f"modelbench: {name} ran {self.seconds[name]:.1f} s", file=sys.stderr, flush=True)
        log_text = (self.dir / f"{name}.log").read_text(errors="replace")
        bad = ERRORS.search(log_text)
        if done.returncode != 0 or bad:
            where = bad.group(0).strip() if bad else f"exit status {done.returncode}"
            raise BenchError(f"{name}: the simulation failed ({where}); see {self.dir / (name + '.log')}")
        return figures(log_text)


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", text):
        found.setdefault(name.lower(), []).append(float(value))
    return found


def one(found, name, deck):
    values = found.get(name)
    if not values or not np.isfinite(values[-1]):
        raise BenchError(f"{deck}: no figure {name}")
    return values[-1]


def fit_dc(path):
    """eps_poly (input volts against output volts, offset removed, powers 1..5) and A0 in dB."""
    k = "1" if "dc1" in path.name else "2"
    try:
        lines = path.read_text().split("\n")
        names = lines[0].split()
        table = np.loadtxt(lines[1:], ndmin=2)
        vid, vo = table[:, names.index(f"vid{k}")], table[:, names.index(f"vo{k}")]
    except (OSError, ValueError, IndexError) as error:
        raise BenchError(f"{path.name}: not a DC table with vid{k} and vo{k}: {error}") from None
    if vo.size < 20 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name}: too few rows, or a value that is not finite")
    inside = np.abs(vo) <= DC_WINDOW
    if inside.sum() < 20 or vo[inside].min() > -0.4 or vo[inside].max() < 0.4:
        raise BenchError(f"{path.name}: the OTA does not swing +-0.4 V differential in its DC transfer "
                         f"(output {vo.min():.3f} .. {vo.max():.3f} V)")
    vid, vo = vid[inside], vo[inside]
    if np.any(np.diff(vo) <= 0):
        raise BenchError(f"{path.name}: the output does not rise with the input inside +-{DC_WINDOW} V")
    offset = float(np.interp(0.0, vo, vid))
    powers = np.vstack([vo ** p for p in range(1, 6)]).T
    poly, *_ = np.linalg.lstsq(powers, vid - offset, rcond=None)
    if not poly[0] > 0:
        raise BenchError(f"{path.name}: the fitted gain is not positive")
    return [float(c) for c in poly], float(-20 * np.log10(poly[0])), offset


def noise_table(path):
    """Frequency and density (V/rtHz) of ngspice's onoise_spectrum as wrdata wrote it."""
    try:
        table = np.loadtxt(Path(path).read_text().split("\n")[1:], ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{Path(path).name}: not a noise table: {error}") from None
    if table.shape[0] < 20 or table.shape[1] < 2 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0) \
            or np.any(table[:, 1] <= 0):
        raise BenchError(f"{Path(path).name}: too few rows, a value that is not finite or positive, or frequency not rising")
    return table[:, 0], table[:, 1]


def fit_density(path, lo=FIT_LO_HZ, hi=FIT_HI_HZ):
    """W (V^2/Hz), K (V^2) and G (V^2 Hz) of S(f) = W + K/f + G/f^2, the density squared from `lo` to `hi`,
    by least squares on the relative error; refused when a point is off by more than FIT_TOLERANCE, when a
    term is negative, or when the span holds under a decade and a half."""
    f, density = noise_table(path)
    inside = (f >= lo) & (f <= hi)
    if inside.sum() < 20 or f[inside][-1] / f[inside][0] < 30:
        raise BenchError(f"{Path(path).name}: the sweep holds too few points from {lo:g} Hz to {hi:g} Hz for the fit")
    fi, s = f[inside], density[inside] ** 2
    terms = np.vstack([np.ones_like(fi), 1 / fi, 1 / fi ** 2]).T / s[:, None]
    (w, k, g), *_ = np.linalg.lstsq(terms, np.ones_like(fi), rcond=None)
    misfit = float(np.max(np.abs((w + k / fi + g / fi ** 2) / s - 1)))
    if misfit > FIT_TOLERANCE or min(w, k, g) < 0:
        raise BenchError(f"{Path(path).name}: the density is not white + 1/f + 1/f^2 below {hi:g} Hz (W {w:.3g}, "
                         f"K {k:.3g}, G {g:.3g}; worst point off by {100 * misfit:.1f} %)")
    return float(w), float(k), float(g), misfit


def sampled_noise(path, pole_hz, k=0.0, g=0.0, fs=None):
    """The variance's root (V rms) of an OTA's output noise density as a cap samples it through its switches
    (one pole at pole_hz), less the 1/f part K/f below fs/2 and the 1/f^2 part G/f^2 (the model takes those
    apart): what the switches fold."""
    f, density = noise_table(path)
    slow = k / f * (f < fs / 2) if fs else 0.0
    white = density ** 2 - slow - g / f ** 2
    variance = integrate.trapezoid(white / (1 + (f / pole_hz) ** 2), f)
    if not variance > 0:
        raise BenchError(f"{Path(path).name}: nothing is left of the density after its 1/f and 1/f^2 parts")
    return float(np.sqrt(variance))


def ota_noise(folder, k, ci, c_in, poles, fs):
    """One OTA's noise parameters from its two densities (ota_noise_integK.dat, ota_noise_holdK.dat): the
    white parts as sampled (V rms), the 1/f input density Ku (V^2), the input capacitance Cg (F) and the
    summing node's current noise Si (A^2/Hz). See jialf.model's docstring for the equations."""
    integ, hold = (Path(folder) / f"ota_noise_{name}{k}.dat" for name in ("integ", "hold"))
    wi, ki, gi, mi = fit_density(integ)
    wh, kh, gh, mh = fit_density(hold)
    ai, ah = math.sqrt(ki), math.sqrt(kh)
    if not ai > ah > 0:
        raise BenchError(f"ota_noise: OTA{k}'s 1/f part is not larger in its integrating network than in its "
                         f"holding network (K {ki:.3g} and {kh:.3g} V^2): the networks are not as drawn")
    root_ku = (ai - ah) * ci / (c_in - HOLD_WIRE)
    cg = ci * ah / root_ku - ci - HOLD_WIRE
    if not 0 <= cg <= 1e-11:
        raise BenchError(f"ota_noise: OTA{k}'s input capacitance from the 1/f parts is {cg:.3g} F")
    return {"noise_integ_vrms": sampled_noise(integ, poles["integ"], ki, gi, fs),
            "noise_hold_vrms": sampled_noise(hold, poles["hold"], kh, gh, fs),
            "flicker_v2": root_ku ** 2, "cg_f": cg,
            "gate_noise_a2_hz": 0.5 * (gi + gh) * (2 * math.pi * ci) ** 2,
            "noise_fit": {"integ": {"w_v2_hz": wi, "k_v2": ki, "g_v2hz": gi, "misfit": mi},
                          "hold": {"w_v2_hz": wh, "k_v2": kh, "g_v2hz": gh, "misfit": mh}},
            "flicker_corner_hz": ki / wi}


def fit_tg_sample(path, tclk, unit, counts):
    """Each kind's charge a period q(L) against the level L it samples (tg_sample.dat: its integrator's output in
    the middle of the phase after each transfer; q = -CI times the last period's step), fitted as
    c1 x + c2 x^2 + c3 x^3 + c0 (x = L - 0.6 V). The model takes k2 = c2/c1 (1/V) and k3 = c3/c1 (1/V^2): a cap
    delivers C x (1 + k2 x + k3 x^2) for a side at x, C v (1 + k3 v^2/4) for a differential v. Refused when a
    kind's gain |c1| is not its cap within 2 %, or the cubic leaves a residue over 1e-4 of the swing's charge."""
    columns = [f"v({letter}{i})" for letter, *_ in SAMPLE_KINDS.values() for i in range(1, len(SAMPLE_LEVELS) + 1)]
    data = read_table(path, wanted=columns)
    t = data["time"]
    x = np.array(SAMPLE_LEVELS) - 0.6
    fits = {}
    for kind, (letter, count, units, offset) in SAMPLE_KINDS.items():
        at = SAMPLE_START + (np.arange(6) + offset) * tclk
        at = at[at < t[-1]]
        if at.size < 3:
            raise BenchError(f"{Path(path).name}: the run holds {at.size} transfers of {kind}, not 3 or more")
        q = np.array([-units * unit * np.diff(np.interp(at[-2:], t, data[f"v({letter}{i})"]))[0]
                      for i in range(1, len(SAMPLE_LEVELS) + 1)])
        c3, c2, c1, c0 = np.polyfit(x, q, 3)
        cap = unit * counts[count]
        residue = float(np.max(np.abs(np.polyval([c3, c2, c1, c0], x) - q)))
        if not 0.98 < abs(c1) / cap < 1.02 or residue > 1e-4 * cap * 0.2:
            raise BenchError(f"{Path(path).name}: {kind} delivers {abs(c1) / cap:.4f} of its cap a volt (residue "
                             f"{residue:.3g} C): not the sampling cap as drawn")
        fits[kind] = {"gain": float(abs(c1) / cap), "k2_per_v": float(c2 / c1), "k3_per_v2": float(c3 / c1),
                      "offset_c": float(c0)}
    return fits


def block_parameters(run, switches=True):
    """Run every block bench and fit the model's parameters. switches=False leaves out tg_sample (57 s at tt
    wide) and sets the switches' sampling cubic to 0: it acts on distortion alone (at the model job's fc tone,
    0.1 V differential, it moves the gain by about 1e-4 dB), so the model job, run at every corner in CI,
    does without it, and so does the noise job (the noise is taken about zero, where the cubic adds nothing)."""
    loop = run.simulate("ota_ugf", "benches/model/ota_ugf.sp")
    run.simulate("ota_dc", "benches/model/ota_dc.sp")
    noise = run.simulate("ota_noise", "benches/model/ota_noise.sp")
    tg = run.simulate("tg_charge", "benches/model/tg_charge.sp")
    if switches:
        run.simulate("tg_sample", "benches/model/tg_sample.sp")
    cap = run.simulate("cap_unit", "benches/model/cap_unit.sp")
    settle = run.simulate("settle", "benches/settle.sp", extra=SLOPE)
    totals = noise.get("onoise_total", [])
    if len(totals) != 4 or not all(np.isfinite(totals)) or min(totals) <= 0:
        raise BenchError(f"ota_noise: expected four integrated noise figures (onoise_total), got {totals}")
    # Each cap samples an OTA through two switches in series (ron each); the next stage samples OTA2's held
    # output through one switch onto 0.5 pF (the fixture's load, benches/fixture.spi).
    ron = 1e3 * one(tg, "ron_kohm", "tg_charge")
    unit = 1e-15 * one(cap, "cap_unit_ff", "cap_unit")
    counts = biquad.read_core(run.root / "spice" / "core.sp")[0]
    pole = {name: 1 / (2 * np.pi * 2 * ron * unit * counts[name]) for name in ("n1", "n12", "n4")}
    poles = {1: {"integ": pole["n1"], "hold": pole["n12"]},
             2: {"integ": pole["n12"], "hold": 1 / (2 * np.pi * ron * NEXT_STAGE)}}
    caps = {1: (unit * counts["na"], unit * (counts["n1"] + counts["n3"])),
            2: (unit * counts["nb"], unit * (counts["n12"] + counts["n4"]))}
    fs = jmodel.RANGES[run.range]
    otas = {}
    for k in (1, 2):
        poly, a0_db, offset = fit_dc(run.dir / f"ota_dc{k}.dat")
        otas[f"ota{k}"] = {"eps_poly": poly, "a0_db": a0_db, "offset_v": offset,
                           "ugf_hz": 1e6 * one(loop, f"ugf_dm{k}_mhz", "ota_ugf"),
                           "pm_deg": one(loop, f"pm_dm{k}_deg", "ota_ugf"),
                           **ota_noise(run.dir, k, *caps[k], poles[k], fs),
                           "noise_integ_total_vrms": totals[k - 1], "noise_hold_total_vrms": totals[k + 1],
                           "noise_integ_pole_hz": poles[k]["integ"], "noise_hold_pole_hz": poles[k]["hold"]}
    charges = [1e-15 * one(tg, f"q{k}_fc", "tg_charge") for k in range(1, 6)]
    core = (run.root / "spice" / "core.sp").read_text()
    wire = re.search(r"(?im)^x\w+\s+x1p\s+vss\s+cparasitic\s+c=([\d.]+)f", core)
    if not wire:
        raise BenchError("spice/core.sp: no wire load on the summing node x1p")
    return {
        "range": run.range, "fs_hz": jmodel.RANGES[run.range], "temp_c": run.temp,
        "cap_unit_f": 1e-15 * one(cap, "cap_unit_ff", "cap_unit"), "cp_f": 1e-15 * float(wire[1]),
        "t_nonoverlap_s": NONOVERLAP,
        "slew_v_per_s": 1e6 * one(settle, "slope_v_us", "settle"),
        "settle_err_pct_transistors": one(settle, "settle_err_pct", "settle"),
        "ron_ohm": ron, "ota1": otas["ota1"], "ota2": otas["ota2"],
        "tg_charge": {"levels_v": LEVELS, "q_c": charges},
        "tg_sample": ({"levels_v": SAMPLE_LEVELS, **fit_tg_sample(run.dir / "tg_sample.dat", 1 / fs, unit, counts)}
                      if switches else
                      {"levels_v": [], "not_measured": "tg_sample is not run by the model job; the cubic is 0",
                       **{kind: {"k3_per_v2": 0.0} for kind in jmodel.SAMPLING_CAPS}}),
    }


def commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        # the generated files (another range's parameter file, written by a run beside this one) are not changes
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":!jialf/params", ":!doc/records"], cwd=root,
                               capture_output=True, text=True)
    except OSError:
        return "unknown"
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def write_params(run, params, job):
    params = {"generated": f"by `python3 -m jialf.modelbench {job}`, the command of bench {job} in "
                           f"signoff/jialf.toml; do not edit (make params writes jialf/params/)",
              "configuration": "signoff/jialf.toml", "corner": run.corner, "commit": commit(run.root),
              "netlist": "OTA core extracted (C only), ota_cm, bias, clkgen and tg schematics",
              **params}
    jmodel.check_params(params, "the fitted parameters")
    (run.dir / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params


def transistor_gain_fc(run):
    run.simulate("fc_tone", "benches/model/fc_tone.sp", minutes=40)
    data = read_table(run.dir / "fc_tone.dat", wanted=("vin", "vout", "clk", "vdd"))
    (gain,) = tone_gains(data["time"], data["vin"], data["vout"], clk_rises(data), 0.5 * float(data["vdd"][-1]),
                         FC_SETTLE, FC_COUNT, (1 / 20,), modes=biquad.poles())
    return gain


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("model", "noise", "thd"):
        print("usage: python3 -m jialf.modelbench model|noise|thd", file=sys.stderr)
        return 2
    job = argv[0]
    try:
        run = Run()
        params = write_params(run, block_parameters(run, switches=job == "thd"), job)
        the_model = jmodel.Model(params)
        out = {}
        if job == "model":
            model_db = the_model.gain_db(the_model.fc)
            tran_db = transistor_gain_fc(run)
            out = {"agree_db": abs(model_db - tran_db), "model_gain_fc_db": model_db, "tran_gain_fc_db": tran_db,
                   "model_settle_err_pct": the_model.settle_error_pct()}
        elif job == "noise":
            out = the_model.noise_parts()
        else:
            out = {"thd_db": the_model.thd_db(amplitude=0.2)}
        out |= {"a0_ota1_db": params["ota1"]["a0_db"], "a0_ota2_db": params["ota2"]["a0_db"],
                "ugf_ota1_mhz": 1e-6 * params["ota1"]["ugf_hz"], "ugf_ota2_mhz": 1e-6 * params["ota2"]["ugf_hz"]}
    except (BenchError, WaveError, MeasureError, jmodel.ParamError) as error:
        print(f"modelbench {job}: {error}", file=sys.stderr)
        return 1
    for name, seconds in run.seconds.items():
        print(f"# {name}: {seconds:.1f} s")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
