"""Measurements on sampled-data waveforms: sampling instants, single-bin DFT, a least-squares fit of known
tones, gains, common mode.

Every function refuses input it can't measure (raises MeasureError) rather than return a number.
"""
import numpy as np


class MeasureError(ValueError):
    """A measurement that can't be made on the given waveform."""


def falling_edges(t, strobe, level):
    """Times at which `strobe` falls through `level`, by linear interpolation."""
    t, s = np.asarray(t, float), np.asarray(strobe, float) - level
    i = np.nonzero((s[:-1] >= 0) & (s[1:] < 0))[0]
    return t[i] + s[i] * (t[i + 1] - t[i]) / (s[i] - s[i + 1])


def sample(t, y, at):
    """y at the times `at`, linearly interpolated; every time must lie inside the record."""
    t, at = np.asarray(t, float), np.asarray(at, float)
    if at.size == 0:
        raise MeasureError("no sampling instants")
    if at.min() < t[0] or at.max() > t[-1]:
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(at, t, np.asarray(y, float))


def bin_phasor(x, k):
    """Complex amplitude of bin k of the sequence x (a cosine of amplitude A in bin k gives |A|)."""
    x = np.asarray(x, float)
    n = np.arange(x.size)
    return 2.0 / x.size * np.sum(x * np.exp(-2j * np.pi * k * n / x.size))


def gain_db(x, y, k):
    """Gain from x to y at bin k, in dB. Both sequences must hold a whole number of periods of bin k."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size != y.size or x.size < 2 * k + 1 or k < 1:
        raise MeasureError(f"bin {k} can't be taken from {x.size} and {y.size} samples")
    ax = abs(bin_phasor(x, k))
    if ax < 1e-6:
        raise MeasureError(f"no input tone in bin {k}")
    return 20 * np.log10(abs(bin_phasor(y, k)) / ax)


def strobe_samples(t, waves, strobe, level, settle, count, before=5e-9):
    """Each of `waves` sampled `before` the falling edges of `strobe` (the end of the output-valid phase),
    skipping `settle` periods and keeping `count`."""
    edges = falling_edges(t, strobe, level)
    if edges.size < settle + count:
        raise MeasureError(f"{edges.size} strobe edges, fewer than the {settle} + {count} needed")
    at = edges[settle:settle + count] - before
    return [sample(t, w, at) for w in waves]


def tone_phasors(x, freqs, modes=()):
    """Complex amplitudes of the tones at `freqs` (cycles per sample) in the sequence x, fitted together with
    a constant by least squares (a cosine of amplitude A at a given frequency gives |A|). Unlike the DFT it
    needs no whole number of periods of each tone; the record must be long enough to tell them apart.
    `modes`: the poles z of the sampled system's natural response (complex ones once, either of a conjugate
    pair). Each adds the decaying terms Re(z^n) and Im(z^n) to the fit, so what is left of the start transient
    is fitted beside the tones rather than read as part of them."""
    x = np.asarray(x, float)
    freqs = [float(f) for f in freqs]
    if not freqs or any(not 0 < f < 0.5 for f in freqs) or len(set(freqs)) != len(freqs):
        raise MeasureError(f"tones {freqs} must be distinct and between 0 and half the sample rate")
    modes = [complex(z) for z in modes]
    if any(not 0 < abs(z) < 1 for z in modes):
        raise MeasureError(f"natural modes {modes} must decay (0 < |z| < 1)")
    n = np.arange(x.size)
    cols = [np.ones(x.size)]
    for f in freqs:
        cols += [np.cos(2 * np.pi * f * n), np.sin(2 * np.pi * f * n)]
    for z in modes:
        zn = z ** n
        cols += [zn.real, zn.imag] if z.imag else [zn.real]
    a = np.array(cols).T
    if x.size < 2 * a.shape[1] or np.linalg.cond(a) > 1e3:
        raise MeasureError(f"{x.size} samples can't tell the tones {freqs} (and modes {modes}) apart")
    c = np.linalg.lstsq(a, x, rcond=None)[0]
    return [complex(c[1 + 2 * i], -c[2 + 2 * i]) for i in range(len(freqs))]


def tone_gains(t, vin, vout, strobe, level, settle, count, freqs, before=5e-9, modes=()):
    """Gains in dB at `freqs` (cycles per sample) from vin to vout, both sampled `before` the falling edges
    of `strobe` (the end of the output-valid phase), skipping `settle` periods and keeping `count`; each
    tone's amplitude by tone_phasors, the output's with the filter's natural `modes` fitted beside the tones
    (the input, a bench source, has none)."""
    xin, yout = strobe_samples(t, (vin, vout), strobe, level, settle, count, before)
    xs, ys = tone_phasors(xin, freqs), tone_phasors(yout, freqs, modes)
    gains = []
    for f, x, y in zip(freqs, xs, ys):
        if abs(x) < 1e-6:
            raise MeasureError(f"no input tone at {f} cycles per sample")
        gains.append(20 * np.log10(abs(y) / abs(x)))
    return gains


def filter_gains(t, vin, vout, strobe, level, settle, count, bins, before=5e-9):
    """Gains at `bins` of the filter: vin and vout sampled `before` the falling edges of `strobe`
    (the end of the output-valid phase), skipping `settle` periods and keeping `count`."""
    xs, ys = strobe_samples(t, (vin, vout), strobe, level, settle, count, before)
    return [gain_db(xs, ys, k) for k in bins]


def thd_db(y, k, harmonics=9):
    """THD of the sequence y whose tone is bin k: harmonics 2..`harmonics` (those below half the record),
    in dB against the tone. y must hold a whole number of periods of bin k."""
    y = np.asarray(y, float)
    if k < 1 or y.size < 4 * k + 1:
        raise MeasureError(f"bin {k} and its second harmonic can't be taken from {y.size} samples")
    tone = abs(bin_phasor(y, k))
    if tone < 1e-6:
        raise MeasureError(f"no tone in bin {k}")
    power = sum(abs(bin_phasor(y, h * k)) ** 2 for h in range(2, harmonics + 1) if h * k < y.size / 2)
    return float(10 * np.log10(max(power, 1e-30) / tone ** 2))


def farther(values, centre):
    """The value farthest from `centre` (the worst of several common modes)."""
    values = [float(v) for v in values]
    if not values:
        raise MeasureError("no values")
    return max(values, key=lambda v: (abs(v - centre), v))
