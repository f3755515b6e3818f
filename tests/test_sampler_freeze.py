"""Tests of the sampler bench's freeze runs."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from girdclk.measure import MeasureError, largest_magnitude

BENCH = Path(__file__).resolve().parent.parent / "benches" / "sampler.py"
SPEC = importlib.util.spec_from_file_location("sampler_bench", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FIRST_FALL = 1.2e-9
DISPLACEMENT = 0.045
RIPPLE = 0.004


def level(controls, name, time):
    """Level, 0 or 1, of a control at time, from its usual level and its changes."""
    value = {"freeze": 0, "loop_on": 1, "run": 0, "osc_on": 1, "clock_on": 1}[name]
    for when, target in sorted(controls[name]):
        if when + bench.EDGE <= time:
            value = target
        elif when < time:
            value = None
    return value


def frozen_run(plan, leaks=None, relax=None):
    """A freeze run's pump inputs and hold nodes.

    Each input carries the counter's ripple while the clock runs and follows the pump's common
    sources by DISPLACEMENT while its tails are off, which the wake takes back. leaks maps a
    phase to a change of its held charge, in volts, spread evenly over the frozen span. relax
    maps an ac phase to an output offset from vcm that decays through the pseudo-resistor.
    """
    leaks, relax = leaks or {}, relax or {}
    t = np.arange(0.0, plan.stop + 1e-9, 10e-12)
    off = (t > plan.loop_off) & (t < plan.release)
    shift = np.zeros_like(t)
    shift[off] = np.log1p((t[off] - plan.loop_off) / 10e-9) / np.log1p(bench.FREEZE_SPAN / 10e-9)
    after = t >= plan.release
    shift[after] = np.log1p((plan.release - plan.loop_off) / 10e-9) / np.log1p(bench.FREEZE_SPAN / 10e-9) \
        * np.exp(-(t[after] - plan.release) / 1e-9)
    running = (t < plan.stopped) | (t > plan.restart)
    ripple = RIPPLE * np.sin(2 * np.pi * t / bench.PERIOD) * running
    frozen = np.clip((t - plan.freeze) / (plan.thaw - plan.freeze), 0.0, 1.0)
    data = {"time": t}
    for k in bench.PHASES:
        pump_input = 0.566 + DISPLACEMENT * shift + ripple
        held = leaks.get(k, 0.0) * frozen
        if k == 0:
            data["v(s0)"] = pump_input + 0.03 + held
            continue
        decay = relax.get(k, 0.0) * np.where(t > plan.quiet, np.exp(-(t - plan.quiet) / 1e-6), 1.0)
        data[f"v(s{k})"] = pump_input + decay
        data[f"v({bench.hold_node(k)})"] = data[f"v(s{k})"] + 0.2 + held
    return data


def test_windows_lie_frozen_with_the_pump_on():
    for state in range(bench.FREEZE_STATES):
        print(f"state {state}: both windows one period, freeze high and the pump on")
        plan = bench.Standby(FIRST_FALL, state)
        controls = plan.controls()
        for start, end in (plan.entry, plan.exit):
            assert end - start == pytest.approx(bench.PERIOD)
            for time in np.linspace(start, end, 9):
                assert level(controls, "freeze", time) == 1
                assert level(controls, "loop_on", time) == 1
        assert plan.entry[0] >= plan.freeze + bench.EDGE + 0.5e-9
        assert plan.exit[0] >= plan.release + bench.EDGE + 5e-9
        assert plan.loop_off < plan.run_off < plan.clock_off < plan.wake < plan.restart < plan.release < plan.thaw
        assert plan.thaw < plan.wake_fall < plan.stop


def test_displacement_that_the_wake_takes_back_reads_no_drift():
    print(f"every input follows the pump by {DISPLACEMENT * 1e3:.0f} mV over the frozen span")
    plan = bench.Standby(FIRST_FALL, 2)
    drifts, moves = bench.freeze_drifts(plan, frozen_run(plan))
    for k in bench.PHASES:
        assert drifts[k] == pytest.approx(0.0, abs=0.05e-3)
    scale = np.log1p(bench.FREEZE_SPAN / 10e-9)
    moved = np.log1p((plan.wake - plan.loop_off) / 10e-9) - np.log1p((plan.quiet - plan.loop_off) / 10e-9)
    assert moves[0] == pytest.approx(DISPLACEMENT * moved / scale, abs=0.05e-3)
    assert moves[0] > 0.035


def test_charge_lost_or_gained_reads_its_drift_in_both_orders():
    print("the pivot gains 1.5 mV and phase 5 loses 3 mV, then the reverse")
    plan = bench.Standby(FIRST_FALL, 5)
    drifts, _ = bench.freeze_drifts(plan, frozen_run(plan, leaks={0: 1.5e-3, 5: -3e-3}))
    assert drifts[0] == pytest.approx(1.5e-3, abs=0.05e-3)
    assert drifts[5] == pytest.approx(-3e-3, abs=0.05e-3)
    assert largest_magnitude(drifts) == (5, pytest.approx(3e-3, abs=0.05e-3))
    drifts, _ = bench.freeze_drifts(plan, frozen_run(plan, leaks={0: -3e-3, 5: 1.5e-3}))
    assert drifts[0] == pytest.approx(-3e-3, abs=0.05e-3)
    assert drifts[5] == pytest.approx(1.5e-3, abs=0.05e-3)
    assert largest_magnitude(drifts) == (0, pytest.approx(3e-3, abs=0.05e-3))


def test_an_ac_output_settling_to_vcm_keeps_its_charge():
    print("phase 1's output settles 30 mV towards vcm with its frozen hold node, phase 7 also loses 2 mV")
    plan = bench.Standby(FIRST_FALL, 0)
    drifts, moves = bench.freeze_drifts(plan, frozen_run(plan, leaks={7: -2e-3}, relax={1: -0.03, 7: 0.03}))
    assert drifts[1] == pytest.approx(0.0, abs=0.05e-3)
    assert drifts[7] == pytest.approx(-2e-3, abs=0.05e-3)
    assert moves[7] == pytest.approx(-2e-3 * bench.FREEZE_SPAN / (plan.thaw - plan.freeze), abs=0.05e-3)


def test_a_missing_or_garbled_vector_fails():
    plan = bench.Standby(FIRST_FALL, 1)
    print("refusing a run without phase 3's output")
    data = frozen_run(plan)
    del data["v(s3)"]
    with pytest.raises(MeasureError):
        bench.freeze_drifts(plan, data)
    print("refusing a run without the pivot's output")
    data = frozen_run(plan)
    del data["v(s0)"]
    with pytest.raises(MeasureError):
        bench.freeze_drifts(plan, data)
    print("refusing a nan on a hold node")
    data = frozen_run(plan)
    data[f"v({bench.hold_node(4)})"][100] = math.nan
    with pytest.raises(MeasureError):
        bench.freeze_drifts(plan, data)
    print("refusing a run that ends before freeze is released")
    data = frozen_run(plan)
    keep = data["time"] < plan.exit[0]
    with pytest.raises(MeasureError):
        bench.freeze_drifts(plan, {name: values[keep] for name, values in data.items()})
