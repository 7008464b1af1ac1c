"""The model of Jialf: the charge equations of the core as drawn, with the OTAs and switches as measured.

    python -m jialf.model --range wide|narrow --tone HZ [--params FILE]

prints the gain at the tone, the settling error of a full-scale step and the in-band output noise, from the
committed parameter file of the range (jialf/params/RANGE.json, written by the tt run of the model bench)
or from FILE. It reads nothing under build/. A range, tone or parameter file it can't handle is refused
with a message and exit status 1, never a number.

The equations (differential voltages relative to vcmi, caps in farads; spice/core.sp's header gives the
ideal form). Period n is phase 1 then phase 2; OTA2 integrates on phase 1 and holds on phase 2, OTA1
integrates on phase 2 and holds on phase 1. Each integrator's summing node carries the charge of its
integrating cap CI, its parasitic Cp (its wire, cp_f, and the OTA's input capacitance, cg_f) and, while it
integrates, its input caps Ck. With the OTA's input
error e = -eps(Vo) (eps: the input voltage that the OTA needs for the output Vo, from its DC transfer;
eps(Vo) = Vo/A0 for a linear OTA), charge conservation of the summing node over an integrating phase is

    CI*Vo + (CI + Cp + sum Ck)*eps(Vo) = Q + Qin,        Q = CI*Vo' + (CI + Cp)*eps(Vo')    (held, Vo')
    Qin (OTA2, phase 1) = C12*V1 - C4*V4        V4: what C4 sampled of V2 in the last phase 2
    Qin (OTA1, phase 2) = C1*Vin - C3*V3        V3: what C3 sampled of V2 at the end of phase 1

Settling: the output moves from Vo' towards that solution Vo with one pole at the loop crossover (tau =
1/(2 pi f_u), f_u from benches/model/ota_ugf.sp, the loop broken by double injection) and a slew limit, for
the integrating phase less the non-overlap; it ends short by delta. Caps that sample the OTA while it
integrates (C3 from OTA2) take Vo - delta. The input caps leave with the summing node off by delta*CI/Csum, so the held charge is
Q_new = Q_f - delta*CI*sum(Ck)/Csum, and the held output solves CI*Vo + (CI + Cp)*eps(Vo) = Q_new.
Sampling: each sampling cap delivers C*v*(1 + k3*v^2/4) for a differential level v at its switches (C1: the
input; C3: OTA2's output while it integrates; C12: OTA1's held output; C4: OTA2's held output), k3 the cubic
of its charge a period against the level of one side (benches/model/tg_sample.sp, the core's switches and the
clock generator's phases; the even terms cancel between the sides).
Switch charge: when an integrating phase ends, the top-plate switch of each input cap opens at the
summing node (level vcmi + e/2 on one side, vcmi - e/2 on the other) and puts q(level) on it; q(v) comes
from the tg bench, so the two sides differ by q(vcmi + e/2) - q(vcmi - e/2). The switches that open at
vcmi put equal charges on both sides; the bottom-plate switches open after the top plates float, so
their charge reaches a cap's top plate only through parasitics: the model leaves both out.
Noise: every sampling cap takes kT/C twice a period (sampling and transfer) on each side, a differential
charge of variance 4kTC a period into the integrator it feeds. Each OTA's noise comes from .noise of its
differential output in its integrating and in its holding network (benches/model/ota_noise.sp), whose density
below the white floor is fitted (jialf.modelbench.fit_density) as

    S(f) = W + K/f + G/f^2

and split in three parts, each entering the period equations where it acts:
  white (W and everything above the fit, less K/f below fs/2 and G/f^2): sampled by the switches and caps
    through their pole fp and folded, a white sequence of variance
        s2 = integral over the sweep of (S(f) - K/f [f < fs/2] - G/f^2) / (1 + (f/fp)^2) df
    over 0..fs/2 (density s2/(fs/2)). In its integrating network it rides on what is sampled at the end of
    that phase and, through the summing node (CI/Csum of it), on the charge the input caps leave with (n*i);
    in its holding network on the samples taken while it holds (C12 of OTA1; C4 and the output of OTA2; n*h).
  1/f (K): the OTA's own flicker noise, slow against the clock, so not aliased: an input voltage u(t) that
    drives both entries at once, n*i = u*Csum/CI and n*h = u*(CI + Cp)/CI, which is the offset of the OTA
    in the charge equations above. Its input density Ku/f comes from the two networks, which differ only in
    the input caps on the summing node: sqrt(K_integ) - sqrt(K_hold) = sqrt(Ku)*(C_in - C_wire)/CI (the
    rest of the node, CI and the OTA's own input capacitance Cg, is the same in both, and Cg follows from
    sqrt(K_hold) = sqrt(Ku)*(CI + Cg + C_wire)/CI; the model adds it to Cp). In band its output is
        v2 = integral from FLICKER_LOW_HZ to fc of |Hu(f)|^2 Ku/f df,
    Hu the transfer from u to the output sampled once a period (DC: (C1 + C3)/C3 for OTA1, 0 for OTA2).
    The low cut FLICKER_LOW_HZ = 10 Hz is the bottom of the .noise sweep (each decade below adds
    ln(10)/ln(fc/10 Hz), 27 % of the 1/f power, wide).
  1/f^2 (G): a white current i at the summing node (the input pair's gate current, and the open switches'
    leakage in the holding network), which the bench's integrating cap turns into G/f^2 = Si/(2 pi CI)^2
    at the output. In the switched circuit it is charge that the summing node gathers over each period,
    a white sequence of variance Si*T/2 (Si one-sided, T the clock period) into the integrator (qg*).
The transfer of each to the output sampled once a period comes from the equations linearised about zero;
the in-band noise integrates 0..fc.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import integrate

from jialf import biquad, measure

K_BOLTZMANN = 1.380649e-23
PARAMS = Path(__file__).resolve().parent / "params"
RANGES = {"wide": 1.0e6, "narrow": 0.25e6}     # clock frequency of each range; fc = fs/20
VCM = 0.6                                       # vcmi, the level of every top-plate switch
FULL_SCALE = 0.4                                # differential peak of the full-scale output (0.8 Vpp)
SAMPLING_CAPS = ("c1", "c3", "c12", "c4")         # the kinds of sampling cap (tg_sample)
NOISE_KEYS = ("qc1", "qc3", "qc12", "qc4", "n1i", "n1h", "n2i", "n2h", "u1", "u2", "qg1", "qg2")
KTC_KEYS, WHITE_KEYS, FLICKER_KEYS, GATE_KEYS = NOISE_KEYS[:4], NOISE_KEYS[4:8], NOISE_KEYS[8:10], NOISE_KEYS[10:]
FLICKER_LOW_HZ = 10.0                           # the low cut of the 1/f part: the bottom of the .noise sweep


class ParamError(ValueError):
    """A parameter file, range or tone the model can't handle."""


# ---- parameters ---------------------------------------------------------------------------------------

def _number(table, key, where, positive=False):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamError(f"{where}: {key} is missing or not a finite number")
    if positive and value <= 0:
        raise ParamError(f"{where}: {key} must be positive, not {value}")
    return float(value)


def check_params(params, where="parameters"):
    """The parameter set, checked: every number the model uses is there, finite and of the right sign."""
    if not isinstance(params, dict):
        raise ParamError(f"{where}: not a table of parameters")
    if params.get("range") not in RANGES:
        raise ParamError(f"{where}: range must be one of {', '.join(RANGES)}, not {params.get('range')!r}")
    fs = _number(params, "fs_hz", where, positive=True)
    if not math.isclose(fs, RANGES[params["range"]], rel_tol=1e-6):
        raise ParamError(f"{where}: fs_hz {fs:g} is not the clock of the {params['range']} range")
    for key in ("temp_c", "cap_unit_f", "cp_f", "t_nonoverlap_s", "slew_v_per_s"):
        _number(params, key, where, positive=key != "temp_c")
    # units: a figure a million off (V/us taken as V/s, fF as F) is refused, not modelled
    for key, low, high in (("slew_v_per_s", 1e5, 1e10), ("cap_unit_f", 1e-15, 1e-11), ("cp_f", 0, 1e-11),
                           ("temp_c", -60, 160)):
        if not low <= params[key] <= high:
            raise ParamError(f"{where}: {key} = {params[key]:g} lies outside {low:g} .. {high:g}")
    for ota in ("ota1", "ota2"):
        table = params.get(ota)
        for key in ("ugf_hz", "noise_integ_vrms", "noise_hold_vrms"):
            _number(table, key, f"{where}: {ota}", positive=True)
        for key in ("flicker_v2", "gate_noise_a2_hz", "cg_f"):      # Ku (V^2), Si (A^2/Hz), Cg (F): zero or more
            if _number(table, key, f"{where}: {ota}") < 0:
                raise ParamError(f"{where}: {ota}: {key} must not be negative")
        if table["cg_f"] > 1e-11:
            raise ParamError(f"{where}: {ota}: cg_f = {table['cg_f']:g} F is not an OTA's input capacitance")
        _number(table, "pm_deg", f"{where}: {ota}")            # printed; the settling takes one pole
        poly = table.get("eps_poly")
        if not isinstance(poly, list) or len(poly) < 1 or not all(
                isinstance(c, (int, float)) and not isinstance(c, bool) and math.isfinite(c) for c in poly):
            raise ParamError(f"{where}: {ota}: eps_poly must be a list of finite numbers (input volts against output volts)")
        if not 0 < poly[0] < 0.1:
            raise ParamError(f"{where}: {ota}: eps_poly[0] = 1/A0 = {poly[0]} is not a gain above 20 dB")
    tg = params.get("tg_charge")
    levels = tg.get("levels_v") if isinstance(tg, dict) else None
    charges = tg.get("q_c") if isinstance(tg, dict) else None
    if not (isinstance(levels, list) and isinstance(charges, list) and len(levels) == len(charges) >= 3
            and all(isinstance(x, (int, float)) and math.isfinite(x) for x in levels + charges)):
        raise ParamError(f"{where}: tg_charge needs levels_v and q_c, three or more finite numbers each")
    if not min(levels) <= VCM <= max(levels):
        raise ParamError(f"{where}: tg_charge levels do not span vcmi ({VCM} V)")
    sample = params.get("tg_sample")
    for kind in SAMPLING_CAPS:
        table = sample.get(kind) if isinstance(sample, dict) else None
        k3 = _number(table, "k3_per_v2", f"{where}: tg_sample: {kind}")
        if abs(k3) > 1.0:
            raise ParamError(f"{where}: tg_sample: {kind}: k3 = {k3:g} /V^2 is not a switch's nonlinearity")
    if params["t_nonoverlap_s"] >= 0.5 / fs:
        raise ParamError(f"{where}: the non-overlap leaves no integrating phase")
    return params


def load_params(path):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"no parameter file at {path}")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParamError(f"{path}: not JSON: {error}") from None
    return check_params(params, str(path))


def committed_params(range_name):
    if range_name not in RANGES:
        raise ParamError(f"range must be one of {', '.join(RANGES)}, not {range_name!r}")
    params = load_params(PARAMS / f"{range_name}.json")
    if params["range"] != range_name:
        raise ParamError(f"{PARAMS / (range_name + '.json')} holds the {params['range']} range")
    return params


def ideal_params(range_name, gain=1e12):
    """Parameters of OTAs with a gain of `gain`, endless bandwidth and silent switches (tests, checks)."""
    return check_params({
        "range": range_name, "fs_hz": RANGES[range_name], "temp_c": 27.0, "cap_unit_f": 1e-13, "cp_f": 1e-14,
        "t_nonoverlap_s": 1e-9, "slew_v_per_s": 1e10,
        "ota1": {"eps_poly": [1.0 / gain], "ugf_hz": 1e15, "pm_deg": 90.0, "noise_integ_vrms": 1e-12,
                 "noise_hold_vrms": 1e-12, "flicker_v2": 0.0, "gate_noise_a2_hz": 0.0, "cg_f": 0.0},
        "ota2": {"eps_poly": [1.0 / gain], "ugf_hz": 1e15, "pm_deg": 90.0, "noise_integ_vrms": 1e-12,
                 "noise_hold_vrms": 1e-12, "flicker_v2": 0.0, "gate_noise_a2_hz": 0.0, "cg_f": 0.0},
        "tg_charge": {"levels_v": [0.35, 0.6, 0.85], "q_c": [0.0, 0.0, 0.0]},
        "tg_sample": {kind: {"k3_per_v2": 0.0} for kind in SAMPLING_CAPS},
    }, "ideal parameters")


# ---- the model -----------------------------------------------------------------------------------------

class Integrator:
    """One OTA with its integrating cap CI, summing-node parasitic Cp and input caps (sum Ck)."""

    def __init__(self, ci, cp, c_in, ota, t_int, slew, tg_poly):
        self.ci, self.cp, self.c_in = ci, cp, c_in
        self.c_sum = ci + cp + c_in
        self.eps_poly = np.asarray(ota["eps_poly"], float)      # eps(V) = sum eps_poly[k] * V**(k+1)
        self.tau = 1.0 / (2 * np.pi * ota["ugf_hz"])
        self.t_int, self.slew, self.tg_poly = t_int, slew, tg_poly
        # an input voltage u of the OTA reaches its output as u*Csum/CI integrating, u*(CI + Cp)/CI holding
        self.gain_integ, self.gain_hold = self.c_sum / ci, (ci + cp) / ci

    def eps(self, v):
        return sum(c * v ** (k + 1) for k, c in enumerate(self.eps_poly))

    def charge(self, v):
        """Held charge Q of an output v."""
        return self.ci * v + (self.ci + self.cp) * self.eps(v)

    def solve(self, q, c_total):
        """The output v with ci*v + c_total*eps(v) = q (Newton from the ideal q/ci)."""
        v = q / self.ci
        for _ in range(20):
            slope = self.ci + c_total * sum((k + 1) * c * v ** k for k, c in enumerate(self.eps_poly))
            step = (self.ci * v + c_total * self.eps(v) - q) / slope
            v -= step
            if abs(step) < 1e-15:
                break
        return v

    def residual(self, step):
        """What a step of `step` volts lacks at the end of the integrating phase (single pole, slew limit)."""
        size, t, tau = abs(step), self.t_int, self.tau
        if size <= self.slew * tau:
            return step * math.exp(-t / tau)
        t_slew = size / self.slew - tau
        if t >= t_slew:
            return math.copysign(self.slew * tau * math.exp(-(t - t_slew) / tau), step)
        return math.copysign(size - self.slew * t, step)

    def integrate(self, v_old, q_in, noise=0.0):
        """One integrating phase from the held output v_old with the input charge q_in and the OTA's
        output noise `noise` at its end: (output at the end of the phase, held output after it)."""
        q_old = self.charge(v_old)
        v_f = self.solve(q_old + q_in, self.c_sum)
        delta = self.residual(v_f - v_old) - noise
        e_end = -self.eps(v_f) + delta * self.ci / self.c_sum       # the summing node, short by delta
        q_new = self.charge(v_f) - delta * self.ci * self.c_in / self.c_sum
        q_new -= self.n_switches * (self.tg_poly(VCM + e_end / 2) - self.tg_poly(VCM - e_end / 2))
        return v_f - delta, self.solve(q_new, self.ci + self.cp)


class Model:
    """Jialf's core at one range and corner: caps from spice/core.sp, OTAs and switches from `params`."""

    def __init__(self, params, core=biquad.CORE):
        self.params = check_params(params)
        counts = biquad.read_core(core)[0]
        unit = params["cap_unit_f"]
        self.c1, self.c3, self.ca = (unit * counts[k] for k in ("n1", "n3", "na"))
        self.c12, self.c4, self.cb = (unit * counts[k] for k in ("n12", "n4", "nb"))
        self.counts, self.fs = counts, params["fs_hz"]
        self.fc = self.fs / 20
        t_int = 0.5 / self.fs - params["t_nonoverlap_s"]
        tg = params["tg_charge"]
        tg_poly = np.poly1d(np.polyfit(tg["levels_v"], tg["q_c"], 2))
        # the summing node's parasitic: its wire (cp_f) and the OTA's input capacitance (cg_f)
        cp1, cp2 = (params["cp_f"] + params[ota]["cg_f"] for ota in ("ota1", "ota2"))
        self.ota1 = Integrator(self.ca, cp1, self.c1 + self.c3, params["ota1"], t_int, params["slew_v_per_s"], tg_poly)
        self.ota2 = Integrator(self.cb, cp2, self.c12 + self.c4, params["ota2"], t_int, params["slew_v_per_s"], tg_poly)
        self.ota1.n_switches = self.ota2.n_switches = 2      # input caps' top-plate switches at each summing node
        # each sampling cap's charge for a differential level v: C v (1 + k3 v^2/4) (tg_sample; k2 cancels)
        self.k3 = {kind: params["tg_sample"][kind]["k3_per_v2"] / 4 for kind in SAMPLING_CAPS}
        self.kt = K_BOLTZMANN * (params["temp_c"] + 273.15)

    # One clock period: state (V1 held, V2 held, V4 held on C4). noise (NOISE_KEYS, zero for a clean run):
    # qc* the kT/C charge of each cap; n*i an OTA's output noise at the end of its integrating phase (on
    # what is sampled then, and on the charge its input caps leave with), n*h its noise while it holds;
    # u* an OTA's slow input noise (1/f), which drives both: n*i += u*Csum/CI, n*h += u*(CI + Cp)/CI;
    # qg* the charge that its summing node's current noise gathers over the period.
    def period(self, state, vin, noise=None):
        v1, v2, v4 = state
        n = dict.fromkeys(NOISE_KEYS, 0.0) if noise is None else noise
        n1i, n1h = n["n1i"] + n["u1"] * self.ota1.gain_integ, n["n1h"] + n["u1"] * self.ota1.gain_hold
        n2i, n2h = n["n2i"] + n["u2"] * self.ota2.gain_integ, n["n2h"] + n["u2"] * self.ota2.gain_hold
        # phase 1: OTA2 integrates C12 (OTA1's held output) and C4 (damping); C1 samples the input
        q_in2 = self.sampled("c12", v1 + n1h) - self.sampled("c4", v4) + n["qc12"] + n["qc4"] + n["qg2"]
        v3, v2 = self.ota2.integrate(v2, q_in2, n2i)          # C3 samples OTA2 while it integrates
        # phase 2: OTA1 integrates C1 (the input) and C3 (the output, crossed); C4 and the next stage sample
        q_in1 = self.sampled("c1", vin) - self.sampled("c3", v3) + n["qc1"] + n["qc3"] + n["qg1"]
        _, v1 = self.ota1.integrate(v1, q_in1, n1i)
        out = v2 + n2h
        return (v1, v2, out), out

    def sampled(self, kind, v):
        """The differential charge that a sampling cap delivers for its level v, its switches' nonlinearity in."""
        return getattr(self, kind) * v * (1 + self.k3[kind] * v * v)

    def run(self, vin):
        """Output sampled once a period (end of phase 2) for the input samples vin (end of phase 1)."""
        state, out = (0.0, 0.0, 0.0), []
        for x in np.asarray(vin, float):
            state, y = self.period(state, x)
            out.append(y)
        return np.array(out)

    def linear(self, h=1e-6):
        """State-space matrices (A, B, C, D) of the period about zero: B's first column is the input,
        the others the noise sources in NOISE_KEYS order (charges in coulombs, voltages in volts)."""
        names = ("vin",) + NOISE_KEYS
        scale = {"vin": h, "n1i": h, "n1h": h, "n2i": h, "n2h": h, "u1": h, "u2": h}

        def step(state, inputs):
            noise = {k: inputs[i + 1] for i, k in enumerate(NOISE_KEYS)}
            new, out = self.period(tuple(state), inputs[0], noise)
            return np.array(new), out

        zero_s, zero_u = np.zeros(3), np.zeros(len(names))
        base, base_out = step(zero_s, zero_u)
        a, c = np.zeros((3, 3)), np.zeros((1, 3))
        for j in range(3):
            s = zero_s.copy()
            s[j] = h
            new, out = step(s, zero_u)
            a[:, j], c[0, j] = (new - base) / h, (out - base_out) / h
        b, d = np.zeros((3, len(names))), np.zeros((1, len(names)))
        for j, name in enumerate(names):
            size = scale.get(name, h * 1e-13)
            u = zero_u.copy()
            u[j] = size
            new, out = step(zero_s, u)
            b[:, j], d[0, j] = (new - base) / size, (out - base_out) / size
        return a, b, c, d

    def transfer(self, f, column=0, matrices=None):
        """Transfer at the frequencies f (Hz) from input column `column` of B to the sampled output."""
        a, b, c, d = matrices or self.linear()
        f = np.atleast_1d(np.asarray(f, float))
        out = []
        for z in np.exp(2j * np.pi * f / self.fs):
            out.append((c @ np.linalg.solve(z * np.eye(3) - a, b[:, column]) + d[0, column])[0])
        # the output is taken half a period after the input sample: a delay, which the gain ignores
        return np.array(out)

    def gain_db(self, f):
        check_tone(f, self.fs)
        return float(20 * np.log10(abs(self.transfer(f)[0])))

    def corner_frequency(self):
        """The -3 dB frequency of the sampled output, against its DC gain (bisection in 0..fs/4)."""
        dc = abs(self.transfer(1e-9 * self.fs)[0])
        lo, hi = 1e-6 * self.fs, 0.25 * self.fs
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if abs(self.transfer(mid)[0]) > dc / math.sqrt(2):
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)

    def settle_error_pct(self):
        """Dynamic settling error at the end of the integrating phase for the largest full-scale step of
        each OTA (both input caps at full scale, opposite signs), the worse of the two OTAs."""
        steps = ((self.ota1, (self.c1 + self.c3) * FULL_SCALE / self.ca),
                 (self.ota2, (self.c12 + self.c4) * FULL_SCALE / self.cb))
        return max(100 * abs(ota.residual(step) / step) for ota, step in steps)

    def noise_parts(self):
        """In-band (0..fc) noise of the output sampled once a period, differential, in uVrms: total, kT/C,
        OTAs (white + 1/f + summing-node current) and each OTA part."""
        matrices = self.linear()
        t = 1 / self.fs
        o1, o2 = self.params["ota1"], self.params["ota2"]
        # white sequences (variance a period): kT/C charges, the OTAs' sampled white noise, the gathered charge
        variance = {"qc1": 4 * self.kt * self.c1, "qc3": 4 * self.kt * self.c3,
                    "qc12": 4 * self.kt * self.c12, "qc4": 4 * self.kt * self.c4,
                    "n1i": o1["noise_integ_vrms"] ** 2, "n1h": o1["noise_hold_vrms"] ** 2,
                    "n2i": o2["noise_integ_vrms"] ** 2, "n2h": o2["noise_hold_vrms"] ** 2,
                    "qg1": o1["gate_noise_a2_hz"] * t / 2, "qg2": o2["gate_noise_a2_hz"] * t / 2}
        f = np.linspace(0.0, self.fc, 801)
        power = {}
        for j, name in enumerate(NOISE_KEYS):
            if name in variance:
                h = self.transfer(f, j + 1, matrices)
                # a white sequence of variance s2 has the density s2/(fs/2) over 0..fs/2
                power[name] = variance[name] / (self.fs / 2) * integrate.trapezoid(abs(h) ** 2, f)
        # 1/f: the input density Ku/f of each OTA through its transfer, FLICKER_LOW_HZ..fc (log grid)
        fl = np.geomspace(FLICKER_LOW_HZ, self.fc, 801)
        for name, ota in (("u1", o1), ("u2", o2)):
            h = self.transfer(fl, NOISE_KEYS.index(name) + 1, matrices)
            power[name] = ota["flicker_v2"] * integrate.trapezoid(abs(h) ** 2 / fl, fl)
        sums = {part: sum(power[k] for k in keys) for part, keys in
                (("ktc", KTC_KEYS), ("ota_white", WHITE_KEYS), ("ota_flicker", FLICKER_KEYS), ("ota_gate", GATE_KEYS))}
        sums["ota"] = sums["ota_white"] + sums["ota_flicker"] + sums["ota_gate"]
        sums["total"] = sums["ktc"] + sums["ota"]
        return {f"noise_{k}_uvrms" if k != "total" else "noise_uvrms": 1e6 * math.sqrt(v) for k, v in sums.items()}

    def noise_uvrms(self):
        """(total, kT/C part, OTA part) of noise_parts, in uVrms."""
        parts = self.noise_parts()
        return parts["noise_uvrms"], parts["noise_ktc_uvrms"], parts["noise_ota_uvrms"]

    def sampled_tone(self, f, amplitude, settle, count):
        """Input and output samples of a tone (differential peak `amplitude`), `count` after `settle`."""
        n = np.arange(settle + count)
        vin = amplitude * np.sin(2 * np.pi * f * n / self.fs)
        return vin[settle:], self.run(vin)[settle:]

    def thd_db(self, amplitude=0.2, cycles=1, count=80, settle=400, harmonics=9):
        """THD of the sampled output for a tone in bin `cycles` of `count` samples (fc/4 by default)."""
        _, y = self.sampled_tone(self.fs * cycles / count, amplitude, settle, count)
        return measure.thd_db(y, cycles, harmonics)


def check_tone(f, fs):
    if isinstance(f, bool) or not isinstance(f, (int, float)) or not math.isfinite(f) or not 0 < f < fs / 2:
        raise ParamError(f"tone {f!r} Hz is not between 0 and fs/2 = {fs / 2:g} Hz")


def report(params, tone):
    model = Model(params)
    gain = model.gain_db(tone)
    return {"gain_db": gain, "settle_err_pct": model.settle_error_pct(), **model.noise_parts(),
            "fc_hz": model.corner_frequency()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jialf.model", description=__doc__.split("\n\n")[0])
    parser.add_argument("--range", required=True, help="wide (1 MHz clock) or narrow (250 kHz clock)")
    parser.add_argument("--tone", required=True, help="tone frequency in Hz, between 0 and fs/2")
    parser.add_argument("--params", help="a parameter file (default: the committed file of the range)")
    args = parser.parse_args(argv)
    try:
        if args.range not in RANGES:
            raise ParamError(f"range must be one of {', '.join(RANGES)}, not {args.range!r}")
        try:
            tone = float(args.tone)
        except ValueError:
            raise ParamError(f"tone {args.tone!r} is not a number") from None
        check_tone(tone, RANGES[args.range])
        params = load_params(args.params) if args.params else committed_params(args.range)
        if params["range"] != args.range:
            raise ParamError(f"{args.params} holds the {params['range']} range, not {args.range}")
        figures = report(params, tone)
    except (ParamError, biquad.NetlistError) as error:
        print(f"jialf.model: {error}", file=sys.stderr)
        return 1
    source = args.params or f"jialf/params/{args.range}.json"
    print(f"Jialf model, {args.range} range (fs {RANGES[args.range] / 1e3:g} kHz), parameters {source}"
          f" ({params.get('corner', '?')} corner, commit {params.get('commit', '?')})")
    print(f"gain_db = {figures['gain_db']:.4f}   (at {tone:g} Hz)")
    print(f"settle_err_pct = {figures['settle_err_pct']:.3g}   (full-scale step, end of the integrating phase)")
    print(f"noise_uvrms = {figures['noise_uvrms']:.2f}   (0..fc, sampled once a period, differential;"
          f" kT/C {figures['noise_ktc_uvrms']:.2f}, OTAs {figures['noise_ota_uvrms']:.2f}: white"
          f" {figures['noise_ota_white_uvrms']:.2f}, 1/f {figures['noise_ota_flicker_uvrms']:.2f}, summing-node"
          f" current {figures['noise_ota_gate_uvrms']:.2f})")
    print(f"fc_hz = {figures['fc_hz']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
