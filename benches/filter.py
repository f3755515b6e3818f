#!/usr/bin/env python3
"""Loop filter hold bench."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girdclk import spice  # noqa: E402
from girdclk.measure import MeasureError, largest_magnitude  # noqa: E402

# C1 is held at both window edges
LEVELS = {"low": 0.580, "high": 0.670}

# preset, then closed, then standby for the hold
PRESET_END = 1.0e-6
STANDBY_AT = 1.5e-6
EDGE = 50e-12
HOLD = 10e-3
BEFORE = 50e-9
# Time steps may grow to 20 us once the controls have settled, so the 10 ms hold takes about 500 steps.
MAX_STEP = 20e-6
SETTLED_AFTER = 100e-6

# The pump and the window, which are not in this bench, leak onto vctrl in standby.
# A 2 nA sink stands in for them, so the hold buffer must carry it through R.
VCTRL_LEAK = 2e-9

DECK = """
* supplies and bias
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
xbias ibias_dco ibias_buf ibias_pa ibias_sampler ibias_pump ibias_ref ibias_hp ibias_drv ibias_clk ibias_tune ibias_win vdd vcc 0 bias
xload_dco ibias_dco ibias_dco 0 0 sg13_hv_nmos w=2u l=0.5u
xload_buf ibias_buf ibias_buf 0 0 sg13_hv_nmos w=2u l=0.5u
xload_pa ibias_pa ibias_pa 0 0 sg13_hv_nmos w=2u l=0.5u
xload_sampler ibias_sampler ibias_sampler 0 0 sg13_hv_nmos w=2u l=0.5u
xload_pump ibias_pump ibias_pump 0 0 sg13_hv_nmos w=2u l=0.5u
xload_ref ibias_ref ibias_ref 0 0 sg13_hv_nmos w=2u l=0.5u
xload_drv ibias_drv ibias_drv 0 0 sg13_hv_nmos w=2u l=0.5u
xload_clk ibias_clk ibias_clk 0 0 sg13_hv_nmos w=2u l=0.5u
xload_tune ibias_tune ibias_tune 0 0 sg13_hv_nmos w=2u l=0.5u
xload_win ibias_win ibias_win 0 0 sg13_hv_nmos w=2u l=0.5u

* helper pump, off as in standby, below R
vup up 0 0
vdn dn 0 0
vhelper helper_on 0 0
xhelper up dn mid helper_on ibias_hp vdd 0 helper_pump

* preset level from a source in place of tune_dac
vpreset vpreset 0 {level}

* controls through kit buffers for real edges
vpreset_on preset_source 0 pwl(0 {vdd} {preset_end:.6e} {vdd} {preset_fall:.6e} 0)
xpreset preset_on preset_source vdd 0 sg13g2_buf_1
vloop loop_source 0 pwl(0 {vdd} {standby_at:.6e} {vdd} {standby_fall:.6e} 0)
xloop loop_on loop_source vdd 0 sg13g2_buf_1

* loop filter with an ammeter on its supply
vidd_filter vdd vdd_filter 0
xfilter vctrl mid loop_on preset_on vpreset ibias_hp vdd_filter 0 loop_filter
ileak vctrl 0 {leak:.3e}
.ic v(vctrl)={level} v(mid)={level} v(xfilter.top)={level}

* Gear, because trap rings on the supply current once the steps grow long.
.option method=gear
.control
{wrdata_setup}
tran 1n {stop:.6e} 0 {max_step:.3e}
wrdata hold.txt v(xfilter.top) v(mid) v(vctrl) i(vidd_filter)
.endc
"""


# measurements

def value_at(t, wave, when):
    """wave at time when, linearly interpolated, failing outside the run."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if t.ndim != 1 or t.shape != wave.shape or t.size < 2:
        raise MeasureError("time and wave differ in length or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(wave))):
        raise MeasureError("samples that are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when * 1e6:.3f} us lies outside the run, {t[0] * 1e6:.3f} to {t[-1] * 1e6:.3f} us")
    return float(np.interp(when, t, wave))


def drift(t, wave, before, after):
    """Change of wave from before to after, positive if it rose."""
    if after <= before:
        raise MeasureError("the hold ends before it starts")
    return value_at(t, wave, after) - value_at(t, wave, before)


def mean_between(t, wave, start, end):
    """Time average of wave from start to end."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if t.shape != wave.shape:
        raise MeasureError("time and wave differ in length")
    inside = (t >= start) & (t <= end)
    if end <= start or np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the span")
    return float(np.trapezoid(wave[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


# runs

def hold_run(where, name, level):
    stop = STANDBY_AT + HOLD + 1e-6
    body = DECK.format(vdd=where["vdd"], vcc=where["vcc"], level=level, preset_end=PRESET_END,
                       preset_fall=PRESET_END + EDGE, standby_at=STANDBY_AT, standby_fall=STANDBY_AT + EDGE,
                       leak=VCTRL_LEAK, wrdata_setup=spice.WRDATA_SETUP, stop=stop, max_step=MAX_STEP)
    spice.run(spice.deck(f"filter hold {name}", body), f"hold_{name}")
    return spice.read_wrdata(where["dir"] / f"hold_{name}" / "hold.txt")


def main():
    where = spice.corner()
    print(f"filter bench at {where['name']}", flush=True)

    drifts = {}
    for name, level in LEVELS.items():
        data = hold_run(where, name, level)
        t = data["time"]
        top = data["v(xfilter.top)"]
        entry = STANDBY_AT - BEFORE
        end = STANDBY_AT + HOLD
        held = value_at(t, top, entry)
        if abs(held - level) > 1e-3:
            raise MeasureError(f"C1 sits at {held:.4f} V before standby, not at the preset {level:.3f} V")
        drifts[name] = drift(t, top, entry, end)
        gap = value_at(t, data["v(mid)"], end) - value_at(t, top, end)
        current = mean_between(t, data["i(vidd_filter)"], STANDBY_AT + SETTLED_AFTER, end)
        steps = np.count_nonzero(t > STANDBY_AT)
        print(f"hold_{name}_c1_v = {held:.5f}")
        print(f"hold_{name}_drift_mv = {drifts[name] * 1e3:.4f}")
        print(f"hold_{name}_mid_gap_mv = {gap * 1e3:.4f}")
        print(f"hold_{name}_vdd_ua = {current * 1e6:.4f}")
        print(f"hold_{name}_steps = {steps}", flush=True)
    _, largest = largest_magnitude({f"hold_{name}": value for name, value in drifts.items()})
    print(f"hold_drift_mv = {largest * 1e3:.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as failure:
        print(f"filter bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
