"""Loop figures from the closed-loop waveforms."""

import numpy as np

from girdclk.measure import MeasureError, crossings


def phase_errors(t, ref, vcm, phi0, threshold, t_from=None):
    """Phase error at each rising zero crossing of the reference.

    The error is the time from the reference's rising zero crossing to the
    nearest falling edge of phi0, the pivot's sampling instant, so a late
    oscillator gives a positive error. Returns the crossing times and errors.
    """
    ref_times = crossings(t, np.asarray(ref) - np.asarray(vcm), 0.0, "rise", t_from)
    samples = crossings(t, phi0, threshold, "fall")
    if ref_times.size < 2 or samples.size < 2:
        raise MeasureError(f"{ref_times.size} reference and {samples.size} phi0 edges")
    nearest = np.clip(np.searchsorted(samples, ref_times), 1, samples.size - 1)
    before, after = samples[nearest - 1], samples[nearest]
    chosen = np.where(ref_times - before < after - ref_times, before, after)
    period = np.median(np.diff(ref_times))
    inside = np.abs(chosen - ref_times) <= period / 2
    return ref_times[inside], (chosen - ref_times)[inside]


def drift(errors, cycles=20):
    """Peak-to-peak error over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} cycles, fewer than {cycles}")
    window = errors[-cycles:]
    return float(window.max() - window.min())


def start_error(errors, cycles=20):
    """Distance of the first error from the settled lock point."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles + 1:
        raise MeasureError(f"{errors.size} cycles, too few to know the lock point")
    settled = float(np.mean(errors[-cycles:]))
    return abs(float(errors[0]) - settled)


def mean_power(t, currents_and_volts, t_from, t_to):
    """Mean power over a window from (supply current, supply volts) pairs.

    Currents are those of the bench's supply sources, negative when the
    source delivers power, as ngspice reports them.
    """
    t = np.asarray(t, dtype=float)
    window = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples in the power window")
    power = np.zeros(np.count_nonzero(window))
    for current, volts in currents_and_volts:
        power += -np.asarray(current, dtype=float)[window] * volts
    return float(np.trapezoid(power, t[window]) / (t[window][-1] - t[window][0]))


def largest_vce(t, hbts, voltages, t_from=None):
    """Largest collector-emitter voltage over the HBTs, and which one."""
    t = np.asarray(t, dtype=float)
    window = np.ones(t.size, bool) if t_from is None else t >= t_from
    worst, where = -np.inf, None
    for name, collector, emitter in hbts:
        try:
            vce = np.asarray(voltages[collector]) - np.asarray(voltages[emitter])
        except KeyError as missing:
            raise MeasureError(f"no waveform for {missing} of {name}") from None
        peak = float(np.max(vce[window]))
        if peak > worst:
            worst, where = peak, name
    if where is None:
        raise MeasureError("no HBTs to judge")
    return worst, where


def largest_oxide_stress(t, devices, voltages, t_from=None):
    """Largest voltage between any two terminals of the devices, and which device.

    devices are (name, drain, gate, source, bulk) as thin_oxide_terminals gives them.
    """
    t = np.asarray(t, dtype=float)
    window = np.ones(t.size, bool) if t_from is None else t >= t_from
    worst, where = -np.inf, None
    for name, *nets in devices:
        try:
            waves = [np.asarray(voltages[net], dtype=float)[window] for net in nets]
        except KeyError as missing:
            raise MeasureError(f"no waveform for {missing} of {name}") from None
        for first in range(len(waves)):
            for second in range(first + 1, len(waves)):
                peak = float(np.max(np.abs(waves[first] - waves[second])))
                if peak > worst:
                    worst, where = peak, name
    if where is None:
        raise MeasureError("no thin-oxide devices to judge")
    return worst, where
