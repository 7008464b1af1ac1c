"""Known-answer tests of the filter measurement: sampling at the end of phase 2, single-bin DFT, gains."""
import numpy as np
import pytest

from jialf.measure import MeasureError, falling_edges, farther, filter_gains, gain_db, tone_gains, tone_phasors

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


@pytest.mark.parametrize("order", [(1e-6, 4e-6), (4e-6, 1e-6)])
def test_ranges_in_both_orders(order):
    """A wide (1 us) and a narrow (4 us) record with different gains, measured in either order: each gives its
    own known gains (a period or bin taken from the other record, or kept from the last call, is seen)."""
    known = {1e-6: {1: 0.0, 4: -3.0, 16: -23.0}, 4e-6: {1: -1.0, 4: -6.0, 16: -30.0}}
    for tclk in order:
        got = filter_gains(*synthetic_run(tclk, gains=known[tclk]), 0.6, 45, 80, (1, 4, 16))
        assert got == pytest.approx(list(known[tclk].values()), abs=0.02)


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


# ---- the least-squares tone fit that the filter bench uses (40 samples, less than a period of fc/4)
TONES = (1 / 80, 4 / 80, 16 / 80)


@pytest.mark.parametrize("tclk", [1e-6, 4e-6])
def test_tone_fit_known_gains_from_half_a_period(tclk):
    t, vin, vout, p2 = synthetic_run(tclk)
    got = tone_gains(t, vin, vout, p2, 0.6, 45, 40, TONES)
    assert got == pytest.approx([0.0, -3.0, -23.0], abs=0.02)


def test_tone_fit_agrees_with_the_dft_on_whole_periods():
    t, vin, vout, p2 = synthetic_run(1e-6, gains={1: -0.4, 4: -3.3, 16: -21.0})
    assert tone_gains(t, vin, vout, p2, 0.6, 45, 80, TONES) == pytest.approx(
        filter_gains(t, vin, vout, p2, 0.6, 45, 80, (1, 4, 16)), abs=1e-6)


def test_tone_fit_sees_a_factor_of_two_and_a_swap():
    t, vin, vout, p2 = synthetic_run(1e-6)
    assert tone_gains(t, vin, 2 * vout, p2, 0.6, 45, 40, TONES)[1] == pytest.approx(-3.0 + 6.02, abs=0.02)
    assert tone_gains(t, vout, vin, p2, 0.6, 45, 40, TONES)[2] == pytest.approx(23.0, abs=0.1)


def test_tone_fit_wrong_edge_gives_wrong_answer():
    t, vin, vout, p2 = synthetic_run(1e-6)
    wrong = tone_gains(t, vin, vout, 1.2 - p2, 0.6, 45, 40, TONES)
    assert abs(wrong[1] + 3.0) > 0.5 or abs(wrong[0]) > 0.5


def test_tone_fit_unequal_ranges_in_both_orders():
    runs = {tclk: synthetic_run(tclk, gains={1: 0.0, 4: -2.6 if tclk == 1e-6 else -3.4, 16: -23.0})
            for tclk in (1e-6, 4e-6)}
    first = [tone_gains(*runs[k], 0.6, 45, 40, TONES)[1] for k in (1e-6, 4e-6)]
    second = [tone_gains(*runs[k], 0.6, 45, 40, TONES)[1] for k in (4e-6, 1e-6)]
    assert first == pytest.approx([-2.6, -3.4], abs=0.02) and second == first[::-1]


def test_tone_fit_refuses_a_record_too_short_to_tell_the_tones_apart():
    with pytest.raises(MeasureError):
        tone_phasors(np.ones(10), TONES)
    with pytest.raises(MeasureError):
        tone_phasors(np.ones(40), (1 / 80, 1 / 80))


def test_tone_fit_refuses_a_missing_input_tone():
    t, vin, vout, p2 = synthetic_run(1e-6)
    with pytest.raises(MeasureError):
        tone_gains(t, 0 * vin, vout, p2, 0.6, 45, 40, TONES)


# ---- the natural mode fitted beside the tones (the filter bench after 10 settling periods)
POLE = 0.78671875 + 0.17627707848281818j       # jialf.biquad.poles of the drawn core's unit counts


def with_start_transient(tclk, amplitude=0.3, pole=POLE):
    """synthetic_run with a start transient on the output: amplitude * Re(z^n e^(j 0.7)) from period 0, the
    natural response of a sampled system whose pole is z."""
    t, vin, vout, p2 = synthetic_run(tclk)
    n_at = np.floor(t / tclk)
    return t, vin, vout + amplitude * np.real(pole ** n_at * np.exp(0.7j)), p2


@pytest.mark.parametrize("tclk", [1e-6, 4e-6])
def test_mode_fit_reads_the_tones_through_a_start_transient(tclk):
    t, vin, vout, p2 = with_start_transient(tclk)
    got = tone_gains(t, vin, vout, p2, 0.6, 10, 40, TONES, modes=(POLE,))
    assert got == pytest.approx([0.0, -3.0, -23.0], abs=0.002)


def test_the_transient_is_read_as_tone_without_the_mode():
    t, vin, vout, p2 = with_start_transient(1e-6)
    plain = tone_gains(t, vin, vout, p2, 0.6, 10, 40, TONES)
    assert max(abs(g - w) for g, w in zip(plain, (0.0, -3.0, -23.0))) > 0.05


def test_mode_fit_needs_the_right_pole():
    t, vin, vout, p2 = with_start_transient(1e-6)
    for wrong in (POLE ** 2, np.conj(POLE) * 1j, abs(POLE) ** 0.5 * POLE / abs(POLE)):
        got = tone_gains(t, vin, vout, p2, 0.6, 10, 40, TONES, modes=(wrong,))
        assert max(abs(g - w) for g, w in zip(got, (0.0, -3.0, -23.0))) > 0.01


def test_mode_fit_refuses_a_mode_that_does_not_decay():
    with pytest.raises(MeasureError):
        tone_phasors(np.ones(40), TONES, modes=(1.0 + 0.1j,))
