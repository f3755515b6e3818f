"""Reference spur figures."""

import math

import numpy as np

from girdclk.measure import MeasureError

SAMPLES_PER_PERIOD = 512


def harmonic_amplitudes(t, v, period, start, cycles, highest_hz, samples=SAMPLES_PER_PERIOD):
    """Peak amplitude of v at each harmonic of 1/period up to highest_hz, as {k: volts}.

    The record is read over exactly cycles whole periods from start, resampled
    on a uniform grid, and transformed once, so that every harmonic falls on a
    bin. The drift of the held nodes and C1 as they settle is taken out first,
    as a parabola through the means of the periods at their centres, because the
    mean of a periodic wave is the same in every period and the mean of a
    parabola over a period is its value at the centre plus a constant.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise MeasureError("a spectrum needs equal time and value arrays of four or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a spectrum of samples that are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("a spectrum needs time that rises at every sample")
    if not (period > 0 and cycles >= 3 and int(cycles) == cycles and highest_hz > 0):
        raise MeasureError(f"no spectrum over {cycles} periods of {period} s")
    cycles = int(cycles)
    end = start + cycles * period
    if start < t[0] or end > t[-1] * (1 + 1e-12):
        raise MeasureError(f"the record from {t[0]:.4e} to {t[-1]:.4e} s does not cover "
                           f"{start:.4e} to {end:.4e} s")
    highest = int(math.floor(highest_hz * period * (1 + 1e-9)))
    if highest < 1 or 2 * highest >= samples:
        raise MeasureError(f"harmonics up to {highest_hz:.4g} Hz do not fit {samples} samples a period")

    # resample whole periods
    count = cycles * samples
    grid = start + np.arange(count) * (period / samples)
    wave = np.interp(grid, t, v)
    if np.count_nonzero((t >= start) & (t <= end)) < 2 * highest * cycles:
        raise MeasureError(f"the record holds too few samples for harmonics up to {highest}")

    # remove the drift
    means = wave.reshape(cycles, samples).mean(axis=1)
    centres = (np.arange(cycles) + 0.5) * period
    drift = np.polyfit(centres, means, 2)
    wave = wave - np.polyval(drift, grid - start)

    # read each harmonic's bin
    spectrum = np.fft.rfft(wave)
    return {k: float(2 * abs(spectrum[k * cycles]) / count) for k in range(1, highest + 1)}


def spur_dbc(kvco_hz_per_v, amplitude_v, harmonic, reference_hz):
    """Narrowband FM sideband of a vctrl tone at harmonic k of the reference, in dBc.

    A tone of amplitude V at k f_ref swings the frequency by Kvco V, so each
    sideband is Kvco V / (2 k f_ref) of the carrier.
    """
    values = (kvco_hz_per_v, amplitude_v, reference_hz)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a spur from figures that are not finite")
    if not kvco_hz_per_v > 0:
        raise MeasureError(f"Kvco of {kvco_hz_per_v:.4g} Hz/V is not positive")
    if not reference_hz > 0 or int(harmonic) != harmonic or harmonic < 1:
        raise MeasureError(f"no spur at harmonic {harmonic} of {reference_hz:.4g} Hz")
    if not amplitude_v > 0:
        raise MeasureError(f"a ripple of {amplitude_v:.4g} V at harmonic {harmonic} gives no spur")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * harmonic * reference_hz))


def worst_spur(spurs):
    """Harmonic and level of the highest spur, from {k: dBc}."""
    if not spurs:
        raise MeasureError("no spurs to compare")
    for harmonic, level in spurs.items():
        if not math.isfinite(level):
            raise MeasureError(f"the spur at harmonic {harmonic} is {level}")
    harmonic = max(spurs, key=lambda key: spurs[key])
    return harmonic, spurs[harmonic]


def kvco(f_low_hz, f_high_hz, v_low, v_high):
    """Gain between two vctrl points in Hz/V, which must rise with vctrl."""
    values = (f_low_hz, f_high_hz, v_low, v_high)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("Kvco from figures that are not finite")
    if not v_high > v_low:
        raise MeasureError(f"vctrl points {v_low} and {v_high} V do not rise")
    gain = (f_high_hz - f_low_hz) / (v_high - v_low)
    if not gain > 0:
        raise MeasureError(f"frequency does not rise from {v_low} to {v_high} V")
    return gain
