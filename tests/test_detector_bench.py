"""Tests of the detector bench's phase schedule."""

import importlib.util
from pathlib import Path

import pytest

from girdclk.measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "detector.py"
SPEC = importlib.util.spec_from_file_location("detector_bench", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_turn_visits_every_phase_once():
    print("a 25 ps turn from 75 ps round to 850 ps, that is 50 ps")
    points = bench.turn(25)
    assert len(points) == 32
    assert points[0] == 75 and points[-1] == 850
    assert all(b > a for a, b in zip(points, points[1:]))
    assert sorted(bench.wrap(p) % 800 for p in points) == list(range(0, 800, 25))


def test_wrap_keeps_400_and_folds_the_rest():
    print("folding 400, 425 and 850 ps")
    assert bench.wrap(400) == 400
    assert bench.wrap(425) == -375
    assert bench.wrap(850) == 50
    assert bench.wrap(0) == 0


def test_turn_refuses_a_step_that_misses_lock():
    print("refusing steps that do not divide the period and the settling step")
    for step in (0, 30, 35):
        with pytest.raises(MeasureError):
            bench.turn(step)


def test_split_keeps_every_point_in_order():
    print("the turn cut for one and three workers")
    points = bench.turn(50)
    for parts in (1, 3):
        runs = bench.split(points, parts)
        assert len(runs) == parts
        assert all(run[0] == (0, bench.START_CYCLES) for run in runs)
        assert runs[0][1] == (bench.STEP_PS, bench.STEP_CYCLES)
        visited = [phase for run in runs for phase, _ in (run[2:] if run is runs[0] else run[1:])]
        assert visited == points
    near = [cycles for phase, cycles in bench.split(points, 1)[0][2:] if abs(bench.wrap(phase)) <= 75]
    far = [cycles for phase, cycles in bench.split(points, 1)[0][2:] if abs(bench.wrap(phase)) > 75]
    assert set(near) == {bench.NEAR_CYCLES} and set(far) == {bench.POINT_CYCLES}


def test_schedule_delays_the_clock_by_the_phase():
    print("segments at 0, 50 and 100 ps, each ramp after its own delay")
    schedule = bench.Schedule(1e-9, [(0, 4), (50, 6), (100, 3)])
    starts = schedule.starts
    assert starts[1] - starts[0] == pytest.approx(4 * bench.PERIOD)
    assert starts[2] - starts[1] == pytest.approx(6 * bench.PERIOD + 50e-12)
    windows = schedule.windows()
    assert windows[1][0] == pytest.approx(starts[1] + bench.RAMP + bench.SAMPLE_AFTER)
    assert windows[-1][1] == pytest.approx(schedule.end)
    assert "0.100000" in schedule.source()


def test_schedule_refuses_a_falling_delay():
    print("the clock may only move later")
    with pytest.raises(MeasureError):
        bench.Schedule(1e-9, [(0, 4), (100, 3), (75, 3)])


def test_long_moves_ramp_slowly():
    print("a 400 ps move takes 800 ps")
    schedule = bench.Schedule(1e-9, [(0, 4), (400, 5)])
    assert schedule.ramps[1] == pytest.approx(800e-12)
