"""The model (jialf/model.py) and the fit of its command benches (jialf/modelbench.py): no ngspice here."""
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jialf import biquad, model, modelbench
from jialf.measure import bin_phasor

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def gain_of_run(m, k, count, amplitude=0.1, settle=300):
    """Gain at bin k of `count` samples from the model's time-domain run (sampled output over input)."""
    vin, vout = m.sampled_tone(m.fs * k / count, amplitude, settle, count)
    return 20 * np.log10(abs(bin_phasor(vout, k)) / abs(bin_phasor(vin, k)))


# ---- known answers -----------------------------------------------------------------------------------

def test_infinite_gain_is_the_closed_form():
    """R1: with OTAs of endless gain and speed, the charge equations give the header's H(z)."""
    m = model.Model(model.ideal_params("wide"))
    f = np.array([0.01, 0.05, 0.25, 1, 2, 4, 8]) * m.fc
    want = biquad.closed_form(f / m.fs, m.counts)
    assert np.allclose(m.transfer(f), want, rtol=1e-6, atol=1e-9)


def test_known_answer_tone_at_fc():
    """A tone at fc through the time-domain run: -3.007 dB, as the closed form of 7/32, 7/20, 7/20 gives;
    a factor of 2 in any cap or a swapped sign moves it by far more than the tolerance."""
    m = model.Model(model.ideal_params("wide"))
    assert gain_of_run(m, 1, 20) == pytest.approx(-3.0072, abs=2e-3)
    assert m.gain_db(m.fc) == pytest.approx(-3.0072, abs=2e-3)
    assert gain_of_run(m, 1, 80) == pytest.approx(20 * np.log10(abs(biquad.closed_form(1 / 80, m.counts))), abs=1e-3)


def test_finite_gain_leaks():
    """An OTA gain of A makes an integrator leak: with no input charge its held output falls each phase by
    (CI + (CI + Cp)/A) / (CI + Csum/A); a gain of 40 dB moves the gain at fc by more than 0.1 dB, 72 dB
    by under 0.05 dB."""
    ideal, low, good = (model.Model(model.ideal_params("wide", gain=g)) for g in (1e12, 100, 4000))
    ota = low.ota2
    want = 0.1 * (ota.ci + (ota.ci + ota.cp) / 100) / (ota.ci + ota.c_sum / 100)
    assert want < 0.0995
    assert ota.integrate(0.1, 0.0)[1] == pytest.approx(want, rel=1e-9)
    assert good.ota1.integrate(0.1, 0.0)[1] == pytest.approx(0.1 * (1 - good.ota1.c_in / good.ota1.ci / 4000), rel=1e-6)
    assert abs(low.gain_db(low.fc) - ideal.gain_db(ideal.fc)) > 0.1
    assert abs(good.gain_db(good.fc) - ideal.gain_db(ideal.fc)) < 0.05


def test_input_capacitance_joins_the_summing_node():
    """The OTA's input capacitance cg_f is summing-node capacitance: with a gain of 100 the held output leaks
    as (CI + (CI + Cp)/A)/(CI + Csum/A) with Cp = cp_f + cg_f, and an input voltage u reaches the output as
    u*Csum/CI integrating and u*(CI + Cp)/CI holding."""
    p = model.ideal_params("wide", gain=100)
    p["ota2"]["cg_f"] = 1e-12
    ota = model.Model(p).ota2
    cp = p["cp_f"] + 1e-12
    assert ota.cp == pytest.approx(cp) and ota.c_sum == pytest.approx(ota.ci + cp + ota.c_in)
    want = 0.1 * (ota.ci + (ota.ci + cp) / 100) / (ota.ci + (ota.ci + cp + ota.c_in) / 100)
    assert ota.integrate(0.1, 0.0)[1] == pytest.approx(want, rel=1e-9)
    assert ota.gain_integ == pytest.approx((ota.ci + cp + ota.c_in) / ota.ci)
    assert ota.gain_hold == pytest.approx((ota.ci + cp) / ota.ci)


def test_settling_single_pole_and_slew():
    params = model.ideal_params("wide")
    params["ota2"]["ugf_hz"] = 1 / (2 * math.pi * 50e-9)      # tau = 50 ns
    params["slew_v_per_s"] = 1e6                              # 1 V/us
    m = model.Model(params)
    t = m.ota2.t_int
    assert t == pytest.approx(0.5e-6 - 1e-9)
    assert m.ota2.residual(0.01) == pytest.approx(0.01 * math.exp(-t / 50e-9))        # linear: 0.05 V/us
    slewing = 0.3 - 1e6 * 0.5e-6                                                     # 0.3 V at 1 V/us: 300 ns
    assert m.ota2.residual(0.3) == pytest.approx(1e6 * 50e-9 * math.exp(-(t - (0.3e-6 - 50e-9)) / 50e-9))
    assert m.ota2.residual(-0.3) == pytest.approx(-m.ota2.residual(0.3))
    assert m.ota2.residual(0.8) == pytest.approx(0.8 - 1e6 * t)                       # still slewing at the end
    assert slewing < 0


def ktc_closed_form(m, temp_c):
    """The kT/C part (uVrms) by hand for OTAs of endless gain: 4kTC a period on each cap, white over 0..fs/2;
    C1's and C3's charge reaches the output as the input does through C1 (H/C1); C12's and C4's enter OTA2,
    whose transfer is |z - 1| |H| / (C12 C1/CA) (the header's equations with a charge into V2)."""
    kt = 1.380649e-23 * (temp_c + 273.15)
    f = np.linspace(0, m.fc, 4001)
    h = abs(biquad.closed_form(f / m.fs, m.counts))
    z1 = abs(np.exp(2j * np.pi * f / m.fs) - 1)
    power = 4 * kt * (m.c1 + m.c3) / m.c1 ** 2 * np.trapezoid(h ** 2, f)
    power += 4 * kt * (m.c12 + m.c4) / (m.c12 * m.c1 / m.ca) ** 2 * np.trapezoid((z1 * h) ** 2, f)
    return 1e6 * math.sqrt(power / (m.fs / 2))


@pytest.mark.parametrize("name", ["wide", "narrow"])
def test_ktc_is_the_closed_form(name):
    """kT/C alone (silent OTAs) within 1 % of the closed form (a model with 8kTC a cap, not 4kTC, reads 41 %
    high); every cap twice as large: sqrt(2) less."""
    p = model.ideal_params(name)
    parts = model.Model(p).noise_parts()
    assert parts["noise_ota_uvrms"] < 1e-3 and parts["noise_uvrms"] == pytest.approx(parts["noise_ktc_uvrms"])
    assert parts["noise_ktc_uvrms"] == pytest.approx(ktc_closed_form(model.Model(p), p["temp_c"]), rel=0.01)
    p2 = dict(p, cap_unit_f=2 * p["cap_unit_f"])
    assert model.Model(p2).noise_parts()["noise_ktc_uvrms"] == pytest.approx(parts["noise_ktc_uvrms"] / math.sqrt(2), rel=1e-3)


def test_white_ota_noise_adds_to_its_part_only():
    """A white OTA noise of 200 uV rms on OTA2's held output, white over 0..fs/2: it is on the sampled output
    and on what C4 samples, whose charge -C4*n enters OTA2 a phase later, so its transfer is
    1 - d (z - 1)/D(z) (d = C4/CB, D the denominator of the header's H): 43 uV in band (63 uV if it were 1 up
    to fc); the kT/C part stays."""
    p = model.ideal_params("wide")
    ktc = model.Model(p).noise_parts()["noise_ktc_uvrms"]
    p["ota2"]["noise_hold_vrms"] = 200e-6
    m = model.Model(p)
    parts = m.noise_parts()
    f = np.linspace(0, m.fc, 4001)
    z, a, b, d = np.exp(2j * np.pi * f / m.fs), m.c1 / m.ca, m.c12 / m.cb, m.c4 / m.cb
    h = 1 - d * (z - 1) / (z ** 2 - (2 - d - a * b) * z + (1 - d))
    want = 1e6 * math.sqrt(200e-6 ** 2 / (m.fs / 2) * np.trapezoid(abs(h) ** 2, f))
    assert parts["noise_ktc_uvrms"] == pytest.approx(ktc)
    assert parts["noise_ota_white_uvrms"] == pytest.approx(want, rel=0.01) and 40 < want < 46
    assert parts["noise_ota_flicker_uvrms"] == 0 and parts["noise_ota_gate_uvrms"] == 0


def test_flicker_input_known_answer():
    """A slow input voltage u of OTA1 (its 1/f noise, its offset) reaches the sampled output as
    (C1 + C3)/C3 times the filter's H at low f (its charge balance: C1*Vin - C3*V2 + (C1 + C3)*u = 0 at DC);
    OTA2's reaches it in proportion to f (none at DC: OTA1's integrator sets V2)."""
    m = model.Model(model.ideal_params("wide"))
    f = np.array([1e-4, 1e-3, 1e-2]) * m.fc
    h = biquad.closed_form(f / m.fs, m.counts)
    u1 = m.transfer(f, model.NOISE_KEYS.index("u1") + 1)
    u2 = m.transfer(f, model.NOISE_KEYS.index("u2") + 1)
    assert np.allclose(abs(u1), (m.c1 + m.c3) / m.c3 * abs(h), rtol=1e-4)
    assert abs(u2[1] / u2[0]) == pytest.approx(10, rel=1e-3) and abs(u2[2] / u2[1]) == pytest.approx(10, rel=1e-3)
    assert abs(u2[0]) < 1e-3


def test_flicker_part_known_answer():
    """Ku/f on OTA1 alone: its part is Ku times the integral of |2 H|^2/f from FLICKER_LOW_HZ to fc; with H about
    1 over most of that (log) span, close to 2 sqrt(Ku ln(fc/10 Hz)). A 1/f noise folded white, or taken from
    0 Hz, would not read this."""
    p = model.ideal_params("wide")
    p["ota1"]["flicker_v2"] = 5e-12
    m = model.Model(p)
    parts = m.noise_parts()
    f = np.geomspace(model.FLICKER_LOW_HZ, m.fc, 4001)
    want = 1e6 * math.sqrt(5e-12 * np.trapezoid(abs(2 * biquad.closed_form(f / m.fs, m.counts)) ** 2 / f, f))
    assert parts["noise_ota_flicker_uvrms"] == pytest.approx(want, rel=0.01)
    assert want == pytest.approx(1e6 * 2 * math.sqrt(5e-12 * math.log(m.fc / model.FLICKER_LOW_HZ)), rel=0.1)
    assert parts["noise_ota_white_uvrms"] < 1e-3 and parts["noise_ota_gate_uvrms"] == 0


def test_summing_node_current_known_answer():
    """A white current of density Si (one-sided) into OTA1's summing node gathers Si*T/2 of charge variance a
    period, which reaches the output as the input does through C1: Si*T/2/C1^2 through |H|^2 over 0..fs/2."""
    p = model.ideal_params("wide")
    p["ota1"]["gate_noise_a2_hz"] = 1e-28
    m = model.Model(p)
    f = np.linspace(0, m.fc, 4001)
    want = 1e6 * math.sqrt(1e-28 / m.fs / 2 / m.c1 ** 2 / (m.fs / 2)
                           * np.trapezoid(abs(biquad.closed_form(f / m.fs, m.counts)) ** 2, f))
    assert m.noise_parts()["noise_ota_gate_uvrms"] == pytest.approx(want, rel=0.01)


def test_thd_of_a_linear_model_is_a_floor():
    assert model.Model(model.ideal_params("wide", gain=4000)).thd_db() < -150


def test_thd_sees_gain_compression():
    """R10: an OTA whose gain falls against its output (a cubic in eps) distorts: the third harmonic grows
    with the cubic term, 6 dB for twice the term."""
    found = []
    for cubic in (0.01, 0.02):
        p = model.ideal_params("wide", gain=300)
        p["ota1"]["eps_poly"] = p["ota2"]["eps_poly"] = [1 / 300, 0.0, cubic]
        found.append(model.Model(p).thd_db(amplitude=0.2))
    assert -110 < found[0] < -40
    assert found[1] - found[0] == pytest.approx(6.02, abs=0.3)


# ---- ranges, in both orders --------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_both_bandwidths_in_both_orders(order):
    found = {}
    for name in order:
        found[name] = model.Model(model.ideal_params(name)).corner_frequency()
    assert found["wide"] == pytest.approx(50e3, rel=0.01)
    assert found["narrow"] == pytest.approx(12.5e3, rel=0.01)


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_the_command_in_both_orders(order, tmp_path, capsys):
    for name in order:
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(dict(model.ideal_params(name, gain=4000), corner="tt", commit="test")))
        tone = 50e3 if name == "wide" else 12.5e3
        assert model.main(["--range", name, "--tone", str(tone), "--params", str(path)]) == 0
        out = capsys.readouterr().out
        assert f"{name} range" in out
        gain = float(out.split("gain_db = ")[1].split()[0])
        assert gain == pytest.approx(-3.0, abs=0.05)


def test_a_parameter_file_of_the_other_range_is_refused(tmp_path, capsys):
    path = tmp_path / "narrow.json"
    path.write_text(json.dumps(model.ideal_params("narrow")))
    assert model.main(["--range", "wide", "--tone", "10e3", "--params", str(path)]) == 1
    assert "gain_db" not in capsys.readouterr().out


# ---- refusals ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("args", [
    ["--range", "medium", "--tone", "10e3"],
    ["--range", "wide", "--tone", "0"],
    ["--range", "wide", "--tone=-5e3"],
    ["--range", "wide", "--tone", "500e3"],          # fs/2 of the wide range
    ["--range", "narrow", "--tone", "200e3"],        # above fs/2 of the narrow range
    ["--range", "wide", "--tone", "nan"],
    ["--range", "wide", "--tone", "ten kHz"],
])
def test_a_range_or_tone_it_cant_handle_fails(args, capsys):
    assert model.main(args) == 1
    captured = capsys.readouterr()
    assert "gain_db" not in captured.out and "jialf.model:" in captured.err


def test_a_missing_parameter_file_fails(tmp_path, capsys):
    assert model.main(["--range", "wide", "--tone", "10e3", "--params", str(tmp_path / "none.json")]) == 1
    assert "gain_db" not in capsys.readouterr().out


@pytest.mark.parametrize("case", ["garbled_params.json", "nan_gain_params.json", "no_ota2_params.json"])
def test_a_garbled_parameter_file_fails(case, capsys):
    assert model.main(["--range", "wide", "--tone", "10e3", "--params", str(CASES / case)]) == 1
    assert "gain_db" not in capsys.readouterr().out


@pytest.mark.parametrize("change", [
    lambda p: p.pop("cap_unit_f"),
    lambda p: p.update(fs_hz=2e6),
    lambda p: p["ota1"].update(eps_poly=[-1e-4]),
    lambda p: p["ota1"].update(ugf_hz="fast"),
    lambda p: p.update(t_nonoverlap_s=1e-6),
    lambda p: p["tg_charge"].update(q_c=[0.0, 0.0]),
    lambda p: p.update(slew_v_per_s=4.4e12),       # 4.4 V/us taken a million times too large
    lambda p: p.update(cap_unit_f=100.0),           # fF written as F
])
def test_check_params_refuses(change):
    p = json.loads(json.dumps(model.ideal_params("wide")))
    change(p)
    with pytest.raises(model.ParamError):
        model.check_params(p)


# ---- R15: the command in a clean copy, with the committed parameter files ------------------------------

def test_the_command_runs_in_a_copy_without_build(tmp_path):
    copy = tmp_path / "jialf-copy"
    shutil.copytree(ROOT / "jialf", copy / "jialf", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "spice").mkdir()
    shutil.copy(ROOT / "spice" / "core.sp", copy / "spice" / "core.sp")
    assert not (copy / "build").exists()
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    for name in ("wide", "narrow"):
        done = subprocess.run([sys.executable, "-m", "jialf.model", "--range", name, "--tone", "10e3"], cwd=copy,
                              capture_output=True, text=True, env=env, timeout=120)
        assert done.returncode == 0, done.stderr
        for figure in ("gain_db = ", "settle_err_pct = ", "noise_uvrms = "):
            assert figure in done.stdout
        assert not (copy / "build").exists()
    params = json.loads((copy / "jialf" / "params" / "wide.json").read_text())
    for key in ("generated", "configuration", "corner", "commit"):
        assert params[key]


def test_the_model_never_reads_build():
    for path in (ROOT / "jialf" / "model.py", ROOT / "jialf" / "biquad.py"):
        assert "build" not in path.read_text().replace("build/.", "")


# ---- the fit of the command benches --------------------------------------------------------------------

def write_dc(path, k, vid, vo):
    path.write_text(f" v-sweep vid{k} vo{k}\n" + "".join(f"{a:.9e} {a:.9e} {b:.9e}\n" for a, b in zip(vid, vo)))


def test_fit_dc_known_answer(tmp_path):
    """vo = A*(vid - 50 uV) with the gain falling as (1 - (vo/0.6)^2): eps_poly[0] = 1/A, offset 50 uV."""
    a0 = 4000.0
    vo = np.linspace(-0.9, 0.9, 1801)
    vid = 50e-6 + vo / a0 * (1 + 0.5 * (vo / 0.6) ** 2)
    write_dc(tmp_path / "ota_dc1.dat", 1, vid, vo)
    poly, a0_db, offset = modelbench.fit_dc(tmp_path / "ota_dc1.dat")
    assert a0_db == pytest.approx(20 * np.log10(a0), abs=0.01)
    assert offset == pytest.approx(50e-6, rel=1e-3)
    assert poly[2] == pytest.approx(0.5 / a0 / 0.36, rel=1e-3)


def test_fit_dc_refuses_an_ota_that_does_not_swing(tmp_path):
    vo = np.linspace(-0.3, 0.3, 601)
    write_dc(tmp_path / "ota_dc2.dat", 2, vo / 4000, vo)
    with pytest.raises(modelbench.BenchError):
        modelbench.fit_dc(tmp_path / "ota_dc2.dat")


def test_fit_dc_refuses_a_garbled_table(tmp_path):
    (tmp_path / "ota_dc1.dat").write_text(" v-sweep vid1 vo1\n1 2 3\n4 five 6\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.fit_dc(tmp_path / "ota_dc1.dat")


def test_sampled_noise_known_answer(tmp_path):
    """A white density of 50 nV/rtHz through one pole at 10 MHz: sqrt(pi/2 * 10 MHz) * 50 nV (to 1 GHz:
    arctan(100) of pi/2)."""
    f = np.logspace(1, 9, 2001)
    (tmp_path / "n.dat").write_text(" frequency onoise_spectrum\n" + "".join(f"{x:.9e} 5e-08\n" for x in f))
    want = 50e-9 * math.sqrt(10e6 * math.atan(100))
    assert modelbench.sampled_noise(tmp_path / "n.dat", 10e6) == pytest.approx(want, rel=2e-3)


def test_sampled_noise_refuses_a_garbled_table(tmp_path):
    (tmp_path / "n.dat").write_text(" frequency onoise_spectrum\n10 nan\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.sampled_noise(tmp_path / "n.dat", 10e6)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert modelbench.main(["noise"]) == 1
    assert "noise_uvrms" not in capsys.readouterr().out


# ---- the noise densities: white + 1/f + 1/f^2 ----------------------------------------------------------

def write_density(path, f, s):
    path.write_text(" frequency onoise_spectrum\n" + "".join(f"{x:.12e} {math.sqrt(y):.12e}\n" for x, y in zip(f, s)))


def test_fit_density_known_answer(tmp_path):
    """W = 8e-16 V^2/Hz, K = 1.6e-11 V^2 (corner 20 kHz), G = 3e-8 V^2 Hz below 200 kHz, a pole at 10 MHz above
    (outside the fit's span): the fit gives them back."""
    f = np.logspace(1, 9, 161)
    s = (8e-16 + 1.6e-11 / f + 3e-8 / f ** 2) / (1 + (f / 10e6) ** 2)
    write_density(tmp_path / "n.dat", f, s)
    w, k, g, misfit = modelbench.fit_density(tmp_path / "n.dat")
    assert w == pytest.approx(8e-16, rel=0.01) and k == pytest.approx(1.6e-11, rel=0.01)
    assert g == pytest.approx(3e-8, rel=0.01) and misfit < 0.01


def test_fit_density_takes_g_above_a_low_corner(tmp_path):
    """The 1/f^2 part flattening below 4 Hz (a conductance at the summing node, as at ss_hot): from the sweep's
    bottom (10 Hz) the form misses it by more than the tolerance; from 30 Hz the fit gives W, K and G back
    within a few percent."""
    f = np.logspace(1, 9, 161)
    s = 8e-16 + 1.6e-11 / f + 3e-8 / (f ** 2 + 4.0 ** 2)
    write_density(tmp_path / "n.dat", f, s)
    with pytest.raises(modelbench.BenchError):
        modelbench.fit_density(tmp_path / "n.dat", lo=10.0)
    w, k, g, misfit = modelbench.fit_density(tmp_path / "n.dat")
    assert w == pytest.approx(8e-16, rel=0.03) and k == pytest.approx(1.6e-11, rel=0.03)
    assert g == pytest.approx(3e-8, rel=0.05) and misfit < modelbench.FIT_TOLERANCE


@pytest.mark.parametrize("shape", ["bump", "steeper", "nan", "falling_f", "short"])
def test_fit_density_refuses(tmp_path, shape):
    """A density that is not white + 1/f + 1/f^2 below 200 kHz (a resonance at 1 kHz; a 1/f^3 rise, which
    would need a negative term), a garbled table, or a sweep that starts above the fit's span: no fit."""
    f = np.logspace(1, 9, 161)
    s = 8e-16 + 1.6e-11 / f + 3e-8 / f ** 2
    if shape == "bump":
        s = s * (1 + 2 / (1 + ((f - 1e3) / 200) ** 2))
    elif shape == "steeper":
        s = 8e-16 + 1e-3 / f ** 3
    elif shape == "short":
        f = np.logspace(5, 9, 81)
        s = np.full_like(f, 8e-16)
    write_density(tmp_path / "n.dat", f, s)
    if shape == "nan":
        (tmp_path / "n.dat").write_text((tmp_path / "n.dat").read_text() + "1e10 nan\n")
    elif shape == "falling_f":
        lines = (tmp_path / "n.dat").read_text().splitlines()
        lines[5], lines[6] = lines[6], lines[5]
        (tmp_path / "n.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.fit_density(tmp_path / "n.dat")


def test_ota_noise_known_answer(tmp_path):
    """An OTA with a 1/f input density Ku/f (5e-12 V^2), an input capacitance of 1 pF, a summing-node current of
    1e-29 A^2/Hz and white output floors, in networks of CI = 3.2 pF with 1.4 pF of input caps (integrating) or
    HOLD_WIRE (holding): its densities are W + Ku ((CI + Cg + C)/CI)^2/f + Si/(2 pi CI f)^2. ota_noise gives
    Ku, Cg and Si back, and the white parts as the switches sample them (one pole fp): W fp (atan(fmax/fp) -
    atan(fmin/fp)) plus the 1/f part above fs/2 through the pole. The model then reads the 1/f part as
    test_flicker_part_known_answer does."""
    ci, c_in, cg, ku, si, fs = 3.2e-12, 1.4e-12, 1e-12, 5e-12, 1e-29, 1e6
    f = np.logspace(1, 9, 1601)
    walls = {"integ": (7.8e-16, c_in, 80e6), "hold": (4.4e-16, modelbench.HOLD_WIRE, 40e6)}
    want = {}
    for name, (w, c, fp) in walls.items():
        k = ku * ((ci + cg + c) / ci) ** 2
        write_density(tmp_path / f"ota_noise_{name}1.dat", f, w + k / f + si / (2 * math.pi * ci * f) ** 2)

        def slow(x):
            return k * (math.log(x) - 0.5 * math.log(1 + (x / fp) ** 2))
        want[name] = math.sqrt(w * fp * (math.atan(f[-1] / fp) - math.atan(f[0] / fp)) + slow(f[-1]) - slow(fs / 2))
    got = modelbench.ota_noise(tmp_path, 1, ci, c_in, {"integ": 80e6, "hold": 40e6}, fs)
    assert got["flicker_v2"] == pytest.approx(ku, rel=0.01)
    assert got["cg_f"] == pytest.approx(cg, rel=0.01)
    assert got["gate_noise_a2_hz"] == pytest.approx(si, rel=0.01)
    assert got["noise_integ_vrms"] == pytest.approx(want["integ"], rel=0.01)
    assert got["noise_hold_vrms"] == pytest.approx(want["hold"], rel=0.01)
    p = model.ideal_params("wide")
    p["ota1"]["flicker_v2"] = got["flicker_v2"]
    m = model.Model(p)
    fl = np.geomspace(model.FLICKER_LOW_HZ, m.fc, 4001)
    flicker = 1e6 * math.sqrt(ku * np.trapezoid(abs(2 * biquad.closed_form(fl / m.fs, m.counts)) ** 2 / fl, fl))
    assert m.noise_parts()["noise_ota_flicker_uvrms"] == pytest.approx(flicker, rel=0.02)


def test_ota_noise_refuses_networks_not_as_drawn(tmp_path):
    """The holding network's 1/f part as large as the integrating network's: no input density can be taken."""
    f = np.logspace(1, 9, 161)
    for name in ("integ", "hold"):
        write_density(tmp_path / f"ota_noise_{name}1.dat", f, 8e-16 + 1.6e-11 / f + 3e-8 / f ** 2)
    with pytest.raises(modelbench.BenchError):
        modelbench.ota_noise(tmp_path, 1, 3.2e-12, 1.4e-12, {"integ": 80e6, "hold": 40e6}, 1e6)


# ---- the switches' sampling nonlinearity (tg_sample) ----------------------------------------------------

def test_sampling_cubic_known_answer():
    """A cubic k3 on C1 alone (the input cap: a memoryless nonlinearity in front of a linear filter): C1 v (1 +
    k3 v^2/4) with v = A sin(wt) holds a third harmonic of C1 (k3/4)(A^3/4), k3 A^2/16 of the tone, which the
    filter passes as |H(3f)/H(f)|: HD3 = 20 log10(k3 A^2/16 |H(3f)/H(f)|) at fc/4 (3f = 3 fc/4); twice k3,
    6.02 dB more."""
    found = []
    for k3 in (0.05, 0.1):
        p = model.ideal_params("wide", gain=1e9)
        p["tg_sample"]["c1"]["k3_per_v2"] = k3
        m = model.Model(p)
        ratio = abs(biquad.closed_form(3 / 80, m.counts) / biquad.closed_form(1 / 80, m.counts))
        want = 20 * math.log10(k3 * 0.2 ** 2 / 16 * ratio)
        found.append(m.thd_db(amplitude=0.2))
        assert found[-1] == pytest.approx(want, abs=0.1)
    assert found[1] - found[0] == pytest.approx(6.02, abs=0.05)


def test_sampling_even_term_cancels_and_zero_is_the_floor():
    """The side's quadratic k2 cancels between the two sides of the differential circuit: the model takes k3
    alone, and with every k3 zero (and linear OTAs) its THD is its numerical floor."""
    p = model.ideal_params("wide", gain=4000)
    p["tg_sample"]["c3"]["k2_per_v"] = 0.5
    assert model.Model(p).thd_db(amplitude=0.2) < -150


def write_sample_table(path, kinds, unit, tclk=1e-6, drop=None):
    """A tg_sample.dat like the deck's: each kind's integrator output stepping each period by -q(L)/CI at its
    transfer phase, q(L) = sign C (x + k2 x^2 + k3 x^3), x = L - 0.6."""
    counts = biquad.read_core()[0]
    t = np.arange(0, modelbench.SAMPLE_START + 6 * tclk, tclk / 100)
    columns = {"time": t}
    for kind, (letter, count, units, offset) in modelbench.SAMPLE_KINDS.items():
        k2, k3, sign = kinds.get(kind, (0.0, 0.0, -1.0))
        for i, level in enumerate(modelbench.SAMPLE_LEVELS, start=1):
            x = level - 0.6
            q = sign * unit * counts[count] * (x + k2 * x ** 2 + k3 * x ** 3)
            steps = np.floor((t - modelbench.SAMPLE_START) / tclk - offset + 0.5)
            columns[f"v({letter}{i})"] = -q / (units * unit) * np.clip(steps, 0, None)
    if drop:
        columns.pop(drop)
    names = list(columns)
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{columns[n][j]:.12e}" for n in names) + "\n"
                                                      for j in range(t.size)))


def test_fit_tg_sample_known_answer(tmp_path):
    """k2 = 0.01 /V and k3 = -0.02 /V^2 on C3, either sign of the charge: the fit gives them back."""
    unit = 1e-13
    write_sample_table(tmp_path / "tg_sample.dat", {"c3": (0.01, -0.02, -1.0), "c12": (0.0, 0.03, 1.0)}, unit)
    fits = modelbench.fit_tg_sample(tmp_path / "tg_sample.dat", 1e-6, unit, biquad.read_core()[0])
    assert fits["c3"]["k2_per_v"] == pytest.approx(0.01, rel=1e-3)
    assert fits["c3"]["k3_per_v2"] == pytest.approx(-0.02, rel=1e-3)
    assert fits["c12"]["k3_per_v2"] == pytest.approx(0.03, rel=1e-3)
    assert fits["c1"]["gain"] == pytest.approx(1.0, rel=1e-6) and abs(fits["c1"]["k3_per_v2"]) < 1e-6


@pytest.mark.parametrize("fault", ["gain", "column"])
def test_fit_tg_sample_refuses(tmp_path, fault):
    """A kind that delivers 10 % more than its cap (not the cap as drawn), or a table without a column: no fit."""
    unit = 1e-13
    if fault == "gain":
        write_sample_table(tmp_path / "tg_sample.dat", {"c4": (0.0, 0.0, -1.1)}, unit)
    else:
        write_sample_table(tmp_path / "tg_sample.dat", {}, unit, drop="v(b5)")
    with pytest.raises((modelbench.BenchError, modelbench.WaveError)):
        modelbench.fit_tg_sample(tmp_path / "tg_sample.dat", 1e-6, unit, biquad.read_core()[0])
