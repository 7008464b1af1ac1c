"""Known-answer tests of the filter measurement: sampling at the end of phase 2, single-bin DFT, gains."""
import numpy as np
import pytest

from jialf.measure import MeasureError, falling_edges, farther, filter_gains, gain_db

GAINS = {1: 0.0, 4: -3.0, 16: -23.0}   # dB the synthetic filter applies at bins 1, 4, 16 of 80


def synthetic_run(tclk, gains=GAINS, garbage_in_phase1=True):
    """A sampled-data record like the filter bench's: p2 high in the second half of each period; the
    output holds its value while p2 is high and is garbage (a third of it) while p2 is low, so sampling at the
    wrong edge of p2 gives the wrong answer."""
    periods, per = 130, 1000
    t = np.arange(periods * per) * tclk / per
    phase = (t / tclk) % 1.0
    p2 = np.where((phase > 0.52) & (phase < 0.98), 1.2, 0.0)
    fs = 1 / tclk
    n_at = np.floor(t / tclk)                      # the period each point belongs to
    vin = sum(0.1 * np.sin(2 * np.pi * k * fs / 80 * t) for k in gains)
    held = sum(0.1 * 10 ** (g / 20) * np.sin(2 * np.pi * k / 80 * n_at + 0.3 * k) for k, g in gains.items())
    vout = np.where(p2 > 0.6, held, 0.3 * held if garbage_in_phase1 else held)
    return t, vin, vout, p2


@pytest.mark.parametrize("tclk", [1e-6, 4e-6])
def test_known_gains(tclk):
    t, vin, vout, p2 = synthetic_run(tclk)
    got = filter_gains(t, vin, vout, p2, 0.6, 45, 80, (1, 4, 16))
    assert got == pytest.approx([0.0, -3.0, -23.0], abs=0.02)


def test_factor_of_two_is_seen():
    t, vin, vout, p2 = synthetic_run(1e-6)
    got = filter_gains(t, vin, 2 * vout, p2, 0.6, 45, 80, (1, 4, 16))
    assert got[1] == pytest.approx(-3.0 + 6.02, abs=0.02)


def test_swapped_input_and_output_is_seen():
    t, vin, vout, p2 = synthetic_run(1e-6)
    got = filter_gains(t, vout, vin, p2, 0.6, 45, 80, (1, 4, 16))
    assert got[1] == pytest.approx(+3.0, abs=0.05)
    assert got[2] == pytest.approx(+23.0, abs=0.1)


def test_wrong_edge_gives_wrong_answer():
    """Sampling before the rising edge of p2 (the end of phase 1) lands in the garbage half."""
    t, vin, vout, p2 = synthetic_run(1e-6)
    wrong = filter_gains(t, vin, vout, 1.2 - p2, 0.6, 45, 80, (1, 4, 16))
    right = filter_gains(t, vin, vout, p2, 0.6, 45, 80, (1, 4, 16))
    assert right[1] == pytest.approx(-3.0, abs=0.02)
    assert abs(wrong[1] - right[1]) > 0.5 or abs(wrong[0] - right[0]) > 0.5


def test_ranges_in_both_orders():
    """The wide and the narrow record measured in either order give the same figures."""
    first = [filter_gains(*reorder(synthetic_run(tclk)), 0.6, 45, 80, (1, 4, 16)) for tclk in (1e-6, 4e-6)]
    second = [filter_gains(*reorder(synthetic_run(tclk)), 0.6, 45, 80, (1, 4, 16)) for tclk in (4e-6, 1e-6)]
    assert first == [second[1], second[0]]


def reorder(run):
    t, vin, vout, p2 = run
    return t, vin, vout, p2


def test_too_short_a_record_fails():
    t, vin, vout, p2 = synthetic_run(1e-6)
    short = t < 100e-6
    with pytest.raises(MeasureError):
        filter_gains(t[short], vin[short], vout[short], p2[short], 0.6, 45, 80, (1, 4, 16))


def test_no_input_tone_fails():
    with pytest.raises(MeasureError):
        gain_db(np.zeros(80), np.ones(80), 4)


def test_falling_edges_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert falling_edges(t, np.array([1.0, 1.0, 0.0, 0.0]), 0.5) == pytest.approx([1.5])
    assert falling_edges(t, np.array([0.0, 0.0, 1.0, 1.0]), 0.5).size == 0


@pytest.mark.parametrize("values", [(0.610, 0.585), (0.585, 0.610)])
def test_farther_picks_the_worst_in_either_order(values):
    assert farther(values, 0.600) == pytest.approx(0.585)


def test_farther_needs_values():
    with pytest.raises(MeasureError):
        farther([], 0.6)
