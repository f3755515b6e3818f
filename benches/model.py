#!/usr/bin/env python3
"""girdclk loop model fitted to transistors, and the transistor loop against it."""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from girdclk import budget, detector_fit, model, oscillator_fit, spice  # noqa: E402
from girdclk.measure import MeasureError  # noqa: E402
from girdclk.phase import drift, lock_point, response_difference_pct, start_error  # noqa: E402

COMPARISON_CYCLES = 10
SETTLING_STOP_S = 400e-9


def fitted(corner):
    """The model's parameters, every one measured on transistors in this run."""
    started = time.time()
    params = oscillator_fit.measure(corner)
    params.update(detector_fit.measure(corner))
    path = Path(corner["dir"]) / "params.json"
    path.write_text(json.dumps(params, indent=1, default=float))
    print(f"model fitted at {corner['name']} in {(time.time() - started) / 60:.1f} min, "
          f"parameters in {path}", flush=True)
    return params


def printed(name, value, spec, run):
    print(f"{name} = {value:{spec}}")
    print(f"{name} comes from {run}", flush=True)


def model_figures(corner, params):
    """Bandwidth, peaking, jitter, supply, wake and drift rows of the fitted model."""
    folder = Path(corner["dir"]) / "model"
    started = time.time()

    # The power-up and recalibration run is the longest, so it runs beside the other cases.
    side = ThreadPoolExecutor(max_workers=1)
    recalibrating = side.submit(model.recalibration_case, params, folder / "recalibration")
    side.shutdown(wait=False)

    # closed-loop transfer
    times, errors = model.step_response(params, folder / "step", model.STEP_S, model.STEP_STOP_S)
    f_hz, h = model.closed_loop(times, errors, model.STEP_S)
    bandwidth, peaking = model.bandwidth_peaking(f_hz, h)
    run = f"the model's {model.STEP_S * 1e12:.0f} ps phase step at {corner['name']}"
    printed("bandwidth_mhz", bandwidth / 1e6, ".2f", run)
    printed("peaking_db", peaking, ".2f", run)

    # jitter estimate
    total, parts = budget.jitter_ps(params, f_hz, h)
    for source, value in parts.items():
        print(f"jitter from {source}: {value:.3f} ps rms", flush=True)
    printed("jitter_ps", total, ".3f",
            "an estimate from .noise, the oscillator's ISF and the model's closed-loop transfer; "
            "ngspice's devices are silent in transient")

    # periodic jitter from supply ripple
    for supply in ("vdd", "vcc"):
        pp, worst_hz, paths = budget.supply_pj_ps(params, f_hz, h, supply)
        for path, value in paths.items():
            print(f"{supply} ripple at {worst_hz / 1e6:.1f} MHz through {path}: {value:.3f} ps pp", flush=True)
        printed(f"pj_{supply}_ps", pp, ".3f",
                f"transistor sensitivities through the model's transfer, worst at {worst_hz / 1e6:.1f} MHz")

    # wake after standby
    # A wake that never re-zeroes in its window prints no wake figure, so the row fails there,
    # and the bench goes on to the drift cases and keeps its other rows.
    try:
        worst, cold, _ = model.wake_cases(params, folder / "wake")
    except model.ModelError as failure:
        print(f"wake run failed, so no wake_error_ps is printed: {failure}", flush=True)
    else:
        printed("wake_error_ps", max(worst.values()) * 1e12, ".2f",
                "the model's wake runs from four divider states after standbys of 1 us, 20 us and 10 ms")
        print(f"cold_start_lock_us = {cold['lock_time_s'] * 1e6:.2f}")

    # drift after calibration
    unlocked = 0
    for name, (calibrate, run) in (("cold_to_hot", model.DRIFT_EXTREMES),
                                   ("hot_to_cold", model.DRIFT_EXTREMES[::-1])):
        case = model.drift_case(params, folder / name, calibrate, run)
        unlocked += 0 if case["locked"] else 1
        print(f"drift_{name}_worst_ps = {case['worst_error_s'] * 1e12:.2f}")
    printed("drift_unlocked", unlocked, "d", "the model's two drift runs, calibrated at one extreme")

    false_zero_figures(corner, params, folder / "false_zero")

    # power-up and recalibration
    # A run that fails prints no lock figures, so both rows fail there.
    try:
        recalibration_figures(corner, *recalibrating.result())
    except model.ModelError as failure:
        print(f"recalibration run failed, so no powerup_lock or recal_lock is printed: {failure}", flush=True)
    print(f"model cases took {(time.time() - started) / 60:.1f} min of wall time", flush=True)


def false_zero_figures(corner, params, folder):
    """Lock after the model closes with a frequency error and on a false zero."""
    # A close that cannot be measured prints no false_zero_lock, so that row alone fails.
    try:
        closes = model.false_zero_cases(params, folder)
    except MeasureError as failure:
        print(f"false-zero run failed, so no false_zero_lock is printed: {failure}", flush=True)
    else:
        for variant, what in (("step", "a 40 MHz frequency error"), ("late", "a false zero one reference cycle late")):
            case = closes[variant]
            run = f"the model fitted at {corner['name']}, closing with the logic on {what}, at its fixed stop"
            printed(f"false_zero_{variant}_osc32_ps", case["osc32_end_s"] * 1e12, ".1f",
                    f"{run}, osc/32 after ref/4 over the last {case['cycles']} loop-clock cycles")
            printed(f"false_zero_{variant}_flagged_cycles", case["flagged_cycles"], "d",
                    f"{run}, loop-clock cycles of the last {case['cycles']} with a helper flag set")
            printed(f"false_zero_{variant}_restarts", case["restarts"], "d", f"{run}, restarts after the close")
        printed("false_zero_lock", int(all(case["locked"] for case in closes.values())), "d",
                f"the model fitted at {corner['name']}, 1 when lock asserted after both closes and held to the end")


def recalibration_figures(corner, power_up, recalibration, cpu):
    """Lock and code figures of the power-up calibration and of a recalibration from lock."""
    run = f"the model fitted at {corner['name']}, power-up with vtrack at 0 V and a recalibration from lock"
    for name, figures in (("powerup", power_up), ("recal", recalibration)):
        if figures is None:
            continue
        for key in ("band", "band_error", "track", "track_error"):
            printed(f"{name}_{key}", figures[key], "d", run)
        if figures["vctrl_v"] is not None:
            printed(f"{name}_lock_vctrl_v", figures["vctrl_v"], ".3f", run)
    printed("powerup_lock", int(power_up["held"]), "d", run)
    if recalibration is None:
        print("no recalibration closed 100 us before the run's end, so no recal_lock is printed", flush=True)
    else:
        printed("recal_lock", int(recalibration["held"]), "d", run)
        worst = model.worst_code_error([power_up["track_error"], recalibration["track_error"]])
        printed("track_error_max_codes", abs(worst), "d", run)
    print(f"recalibration run: {cpu / 60:.1f} CPU minutes", flush=True)


def referred(errors, point):
    return np.asarray(errors, dtype=float) - point


def loop_figures(corner, params, transistor):
    """Lock and agreement rows from the transistor run and the model's run that matches it."""
    folder = Path(corner["dir"]) / "model"
    if transistor["run"] == "settling":
        # the model repeats the transistor run's preset, step and close
        times, errors = model.settling_run(params, folder / "settling", abs(transistor["step"]),
                                           SETTLING_STOP_S, sign=transistor["step"])
        measured = referred(transistor["errors"], transistor["lock_point"])
        predicted = referred(errors, lock_point(errors))
        step = transistor["start_error"]
        run = (f"the transistor settling run against the model's settling run at {corner['name']}, "
               "each from its own lock point")
    else:
        # lock rows from the model's settling run
        times, errors = model.settling_run(params, folder / "settling", loop.STEP_PS * 1e-12,
                                           SETTLING_STOP_S)
        printed("lock_drift_ps", drift(errors) * 1e12, ".3f",
                f"the fitted model's settling run at {corner['name']}, drift over its last 20 cycles")
        printed("start_error_ps", start_error(errors) * 1e12, ".2f",
                f"the fitted model's settling run at {corner['name']}")

        # the model from the same distance to its own lock point as the ten transistor cycles
        measured = referred(transistor["errors"][:COMPARISON_CYCLES], transistor["lock_point"])
        step = float(measured[0])
        step_times, step_errors = model.step_response(params, folder / "ten_cycle", step,
                                                      (COMPARISON_CYCLES + 2) / model.REFERENCE_HZ)
        step_times, step_errors = np.asarray(step_times), np.asarray(step_errors)
        baseline = lock_point(step_errors[step_times < 0], 8)
        predicted = referred(step_errors[step_times >= 0][:COMPARISON_CYCLES], baseline)
        run = (f"the ten transistor cycles against the model from the same distance to its lock point "
               f"at {corner['name']}")
    print("transistor, ps: " + " ".join(f"{e * 1e12:.1f}" for e in measured))
    print("model, ps:      " + " ".join(f"{e * 1e12:.1f}" for e in predicted[:len(measured)]))
    printed("model_error_pct", response_difference_pct(measured, predicted, step), ".1f", run)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", action="store_true",
                        help="run the transistor loop beside the fit and compare it with the model; "
                             "the model's wake, drift, jitter and supply cases belong to the model bench "
                             "and are not run")
    args = parser.parse_args()
    corner = spice.corner()
    print(f"{'loop' if args.loop else 'model'} bench at {corner['name']}", flush=True)

    if not args.loop:
        model_figures(corner, fitted(corner))
        return

    # the transistor run is the longest, so it starts first, in its own thread and folder
    with ThreadPoolExecutor(max_workers=1) as side:
        transistor = side.submit(loop.transistor_loop, corner)
        params = fitted(corner)
        outcome = transistor.result()
    loop_figures(corner, params, outcome)


if __name__ == "__main__":
    sys.stdout = loop.WholeLines(sys.stdout)
    try:
        main()
    except (spice.SimulationError, MeasureError, model.ModelError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
