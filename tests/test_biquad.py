"""The core as drawn against the closed-form H(z) of its header (design review R1)."""
import re

import numpy as np
import pytest

from jialf import biquad

N, SETTLE = 80, 60


def gains_by_charge(path):
    out = []
    for k in (1, 4, 16):
        n = np.arange(SETTLE + N)
        x = 0.1 * np.cos(2 * np.pi * k * n / N)
        _, v2 = biquad.simulate(x, path)
        basis = np.exp(-2j * np.pi * k * np.arange(N) / N)
        out.append(20 * np.log10(abs(np.sum(v2[SETTLE:] * basis)) / abs(np.sum(x[SETTLE:] * basis))))
    return out


def test_closed_form_meets_the_specification():
    counts = biquad.read_core()[0]
    lo, fc, hi = (20 * np.log10(abs(biquad.closed_form(f, counts))) for f in (1 / 80, 1 / 20, 1 / 5))
    assert lo == pytest.approx(0.0, abs=0.05)
    assert fc == pytest.approx(-3.0, abs=0.05)
    assert hi < -20


def test_dc_gain_is_unity():
    counts = biquad.read_core()[0]
    assert abs(biquad.closed_form(0.0, counts)) == pytest.approx(1.0, abs=1e-12)


def test_charge_simulation_of_the_netlist_agrees_with_the_closed_form():
    counts = biquad.read_core()[0]
    want = [20 * np.log10(abs(biquad.closed_form(k / N, counts))) for k in (1, 4, 16)]
    assert gains_by_charge(biquad.CORE) == pytest.approx(want, abs=0.01)


def test_same_phase_damping_is_caught(tmp_path):
    """R1: C4 clocked as a same-phase F cap (sampling and dumping on phase 1) must not pass."""
    text = biquad.CORE.read_text()
    swapped = re.sub(r"^(xs4a_[pn] \S+ \S+) p2d p2db", r"\1 p1d p1db", text, flags=re.M)
    swapped = re.sub(r"^(xs4b_[pn] \S+ \S+) p1d p1db", r"\1 p2d p2db", swapped, flags=re.M)
    swapped = re.sub(r"^(xs4c_[pn] \S+ \S+) p2 p2b", r"\1 p1x p1xb", swapped, flags=re.M)
    swapped = re.sub(r"^(xs4d_[pn] \S+ \S+) p1 p1b", r"\1 p2 p2b", swapped, flags=re.M)
    swapped = swapped.replace("p1x p1xb", "p1 p1b")
    assert swapped != text
    variant = tmp_path / "core.sp"
    variant.write_text(swapped)
    counts = biquad.read_core(variant)[0]
    want = 20 * np.log10(abs(biquad.closed_form(1 / 20, counts)))
    assert abs(gains_by_charge(variant)[1] - want) > 0.2


def test_a_netlist_without_the_core_is_refused(tmp_path):
    bad = tmp_path / "core.sp"
    bad.write_text("* nothing here\n.param n1=7\n")
    with pytest.raises(biquad.NetlistError):
        biquad.read_core(bad)


def test_poles_are_the_natural_modes_of_the_charge_simulation():
    """The impulse response of the netlist's ideal charge simulation obeys the recurrence whose roots are
    biquad.poles: v[n] = (z + z*) v[n-1] - |z|^2 v[n-2]."""
    (z,) = biquad.poles(biquad.read_core()[0])
    x = np.zeros(40)
    x[0] = 0.1
    _, v2 = biquad.simulate(x)
    predicted = 2 * z.real * v2[3:-1] - abs(z) ** 2 * v2[2:-2]
    assert np.max(np.abs(v2[4:] - predicted)) < 1e-6 * np.max(np.abs(v2))
    assert 0 < abs(z) < 1 and z.imag > 0
