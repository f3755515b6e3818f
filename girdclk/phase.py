"""Loop figures from the closed-loop waveforms."""

import numpy as np

from girdclk.measure import MeasureError, crossings


def phase_errors(t, ref, vcm, phi0, threshold, t_from=None):
    """Phase error at each rising zero crossing of the reference.

    The error is the time from the reference's rising zero crossing to the
    nearest falling edge of phi0, the pivot's sampling instant, so a late
    oscillator gives a positive error. Returns the crossing times and errors.

    Every reference cycle must hold exactly one fall of phi0 within half a
    cycle of its crossing, or the counter has stopped or miscounted and the
    errors mean nothing. Only a crossing within half a cycle of either end of
    the record may go without one, because its fall can lie outside it.
    """
    t = np.asarray(t, dtype=float)
    ref_times = crossings(t, np.asarray(ref) - np.asarray(vcm), 0.0, "rise", t_from)
    samples = crossings(t, phi0, threshold, "fall")
    if ref_times.size < 2 or samples.size < 2:
        raise MeasureError(f"{ref_times.size} reference and {samples.size} phi0 edges")
    period = float(np.median(np.diff(ref_times)))
    nearest = np.clip(np.searchsorted(samples, ref_times), 1, samples.size - 1)
    before, after = samples[nearest - 1], samples[nearest]
    chosen = np.where(ref_times - before < after - ref_times, before, after)

    # find cycles with no fall of phi0
    found = np.abs(chosen - ref_times) <= period / 2
    at_end = (ref_times - period / 2 < t[0]) | (ref_times + period / 2 > t[-1])
    lost = ~found & ~at_end
    if np.any(lost):
        raise MeasureError(f"{np.count_nonzero(lost)} reference cycles with no fall of phi0, "
                           f"the first at {ref_times[lost][0]:.4e} s")
    ref_times, chosen = ref_times[found], chosen[found]
    if ref_times.size < 2:
        raise MeasureError(f"only {ref_times.size} reference cycles with a fall of phi0")

    # check one fall a cycle
    span = (samples >= ref_times[0] - period / 2) & (samples <= ref_times[-1] + period / 2)
    if np.unique(chosen).size != chosen.size or np.count_nonzero(span) != chosen.size:
        raise MeasureError(f"{np.count_nonzero(span)} falls of phi0 in {chosen.size} reference cycles")
    return ref_times, chosen - ref_times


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


def lock_point(errors, cycles=20):
    """Mean phase error over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles:
        raise MeasureError(f"{errors.size} cycles, fewer than {cycles}")
    window = errors[-cycles:]
    if not np.all(np.isfinite(window)):
        raise MeasureError("phase errors that are not finite")
    return float(np.mean(window))


def lock_point_difference(lock, static):
    """Loop's lock point less the sampler bench's static phase, both in seconds."""
    for name, value in (("lock point", lock), ("static phase", static)):
        if value is None or not np.isfinite(value):
            raise MeasureError(f"no {name} to compare: {value}")
    return float(lock) - float(static)


def fitted_slope(t, values, t_from, t_to):
    """Least-squares slope of a waveform from t_from to t_to, per second."""
    t, _ = _window(t, None)
    values = _wave(t, values, "waveform")
    window = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(window) < 3:
        raise MeasureError(f"fewer than three samples from {t_from:.4e} to {t_to:.4e} s")
    return float(np.polyfit(t[window] - t_from, values[window], 1)[0])


def _window(t, t_from):
    """Checked time axis and the samples from t_from on."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)):
        raise MeasureError("garbled time axis")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    window = np.ones(t.size, bool) if t_from is None else t >= t_from
    if not np.any(window):
        raise MeasureError(f"no samples after {t_from:.4e} s, the record ends at {t[-1]:.4e} s")
    return t, window


def _wave(t, values, what):
    values = np.asarray(values, dtype=float)
    if values.shape != t.shape:
        raise MeasureError(f"{what} has {values.shape} samples against {t.shape} times")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} has values that are not finite")
    return values


def mean_power(t, currents_and_volts, t_from, t_to):
    """Mean power over a window from (supply current, supply volts) pairs.

    Currents are those of the bench's supply sources, negative when the
    source delivers power, as ngspice reports them.
    """
    t, _ = _window(t, None)
    window = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples in the power window")
    power = np.zeros(np.count_nonzero(window))
    for k, (current, volts) in enumerate(currents_and_volts):
        power += -_wave(t, current, f"supply current {k}")[window] * volts
    return float(np.trapezoid(power, t[window]) / (t[window][-1] - t[window][0]))


def largest_vce(t, hbts, voltages, t_from=None):
    """Largest collector-emitter voltage over the HBTs from t_from on, and which one."""
    t, window = _window(t, t_from)
    worst, where = -np.inf, None
    for name, collector, emitter in hbts:
        try:
            waves = [_wave(t, voltages[net], f"v({net})") for net in (collector, emitter)]
        except KeyError as missing:
            raise MeasureError(f"no waveform for {missing} of {name}") from None
        peak = float(np.max((waves[0] - waves[1])[window]))
        if peak > worst:
            worst, where = peak, name
    if where is None:
        raise MeasureError("no HBTs to judge")
    return worst, where


# the kit's vce_max of each HBT, by model family
VCE_RATINGS = {"npn13g2": 1.6, "npn13g2l": 1.6, "npn13g2v": 2.2}


def hbt_family(model):
    """The family of an HBT model, npn13g2v for npn13G2v_5t."""
    family = model.lower().removesuffix("_5t")
    if family not in VCE_RATINGS:
        raise MeasureError(f"no Vce rating for HBT model {model}")
    return family


def largest_vce_by_family(t, hbts, models, voltages, t_from=None):
    """Largest Vce of each HBT family, as {family: (vce, device, rating)}.

    models gives each HBT's model by device name, so every family is judged
    against its own rating.
    """
    groups = {}
    for hbt in hbts:
        if hbt[0] not in models:
            raise MeasureError(f"no model for {hbt[0]}")
        groups.setdefault(hbt_family(models[hbt[0]]), []).append(hbt)
    if not groups:
        raise MeasureError("no HBTs to judge")
    return {family: (*largest_vce(t, group, voltages, t_from), VCE_RATINGS[family])
            for family, group in sorted(groups.items())}


def largest_oxide_stress(t, devices, voltages, t_from=None):
    """Largest voltage between any two terminals of the devices, and which device.

    devices are (name, drain, gate, source, bulk) as thin_oxide_terminals gives them.
    """
    t, window = _window(t, t_from)
    worst, where = -np.inf, None
    for name, *nets in devices:
        try:
            waves = [_wave(t, voltages[net], f"v({net})")[window] for net in nets]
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


def falls_per_cycle(t, ref, vcm, phi0, threshold, t_from, cycles):
    """Falls of phi0 within half a reference period of each rising zero crossing.

    The first cycles crossings after t_from whose windows lie inside the
    record are counted. Returns their times and the count at each. A counter
    that runs right gives exactly one fall a cycle.
    """
    t, _ = _window(t, t_from)
    ref_times = crossings(t, _wave(t, ref, "reference") - _wave(t, vcm, "vcm"), 0.0, "rise", t_from)
    if ref_times.size < 2:
        raise MeasureError(f"{ref_times.size} reference crossings after {t_from:.4e} s")
    period = float(np.median(np.diff(ref_times)))
    ref_times = ref_times[ref_times + period / 2 <= t[-1]]
    if ref_times.size < cycles:
        raise MeasureError(f"{ref_times.size} whole reference cycles after {t_from:.4e} s, not {cycles}")
    ref_times = ref_times[:cycles]
    falls = crossings(t, _wave(t, phi0, "phi0"), threshold, "fall")
    counts = np.array([np.count_nonzero((falls >= r - period / 2) & (falls < r + period / 2))
                       for r in ref_times])
    return ref_times, counts


def mean_level(t, values, t_from, t_to):
    """Mean of a waveform from t_from to t_to, weighted by time."""
    t, _ = _window(t, None)
    values = _wave(t, values, "waveform")
    window = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"fewer than two samples from {t_from:.4e} to {t_to:.4e} s")
    return float(np.trapezoid(values[window], t[window]) / (t[window][-1] - t[window][0]))


def correction_signs(errors, vctrl_change, kvco):
    """Whether the error shrinks and whether vctrl moves the way that cuts it.

    errors are the per-cycle phase errors, positive when phi0 is late, so a
    late phase needs a faster oscillator: vctrl must move with the sign of
    Kvco. Returns (shrinks, vctrl_right).
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError(f"garbled phase errors: {errors}")
    for name, value in (("vctrl change", vctrl_change), ("Kvco", kvco)):
        if value is None or not np.isfinite(value):
            raise MeasureError(f"no {name}: {value}")
    if errors[0] == 0 or kvco == 0:
        raise MeasureError(f"no sign to judge: first error {errors[0]}, Kvco {kvco}")
    shrinks = bool(abs(errors[-1]) < abs(errors[0]))
    vctrl_right = bool(np.sign(vctrl_change) * np.sign(kvco) == np.sign(errors[0]))
    return shrinks, vctrl_right


def response_difference_pct(transistor_errors, model_errors, step):
    """Largest difference of two phase-step responses, as a share of the step, %.

    Both responses are per-cycle phase errors counted from the first cycle
    after the step, each from its own run's lock point, and they are
    compared over the cycles that both hold.
    """
    responses = []
    for name, errors in (("transistor", transistor_errors), ("model", model_errors)):
        errors = np.asarray(errors, dtype=float)
        if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
            raise MeasureError(f"garbled {name} response: {errors}")
        responses.append(errors)
    if step is None or not np.isfinite(step) or step == 0:
        raise MeasureError(f"no step to compare against: {step}")
    cycles = min(r.size for r in responses)
    difference = np.abs(responses[0][:cycles] - responses[1][:cycles])
    return float(100 * difference.max() / abs(step))
