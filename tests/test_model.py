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


def test_noise_known_answer():
    """kT/C alone (silent OTAs): 4kTC of differential charge a period on each of C1, C3, C12, C4; with every
    cap twice as large the noise falls by sqrt(2); an OTA noise of 200 uV rms adds to the OTA part only."""
    p = model.ideal_params("wide")
    total, ktc, ota = model.Model(p).noise_uvrms()
    assert ota < 1e-3 and total == pytest.approx(ktc)
    # C1 alone, by hand: input-referred sqrt(4kT/C1) over 0..fs/2, in band through |H|
    m = model.Model(p)
    f = np.linspace(0, m.fc, 2001)
    c1_part = 4 * m.kt / m.c1 / (m.fs / 2) * np.trapezoid(abs(biquad.closed_form(f / m.fs, m.counts)) ** 2, f)
    assert ktc > 1e6 * math.sqrt(c1_part) * 1.5
    p2 = dict(p, cap_unit_f=2 * p["cap_unit_f"])
    assert model.Model(p2).noise_uvrms()[1] == pytest.approx(ktc / math.sqrt(2), rel=1e-3)
    p3 = json.loads(json.dumps(p))
    p3["ota2"]["noise_hold_vrms"] = 200e-6
    total3, ktc3, ota3 = model.Model(p3).noise_uvrms()
    assert ktc3 == pytest.approx(ktc) and 30 < ota3 < 70      # white 200 uV over 0..fs/2: 63 uV in band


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
