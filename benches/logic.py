#!/usr/bin/env python3
"""Logic bench around the behavioural model."""

import json
import os
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girdclk import logic, model, spice  # noqa: E402
from girdclk.logic import code_at, codes, edges, first_code, first_edge, level_at, status_at  # noqa: E402
from girdclk.measure import MeasureError  # noqa: E402

PARAMETERS = logic.ROOT / "tests" / "cases" / "model_typical.json"
SUPPLIES = {"vdd_v": 1.2, "vcc_v": 2.5}

# Most cases run a build with shorter windows, presets, settle waits, lock counts and tracking interval,
# so that a calibration takes about 5 us of the model. The restarts from -300 and +300 ps need the 1 us window
# itself, so they run the default build.
SHORT = {"WINDOW_CYCLES": 16, "PRESET_CYCLES": 16, "TRACK_SETTLE_CYCLES": 10, "LONG_STANDBY_CYCLES": 40,
         "TRACK_INTERVAL": 32, "LOCK_COUNT_LOG2": 6, "LOSS_COUNT_LOG2": 2}
SHORT_LONG_STANDBY_S = 40 * 12.8e-9
LOOP_CYCLE_S = 12.8e-9
# the tracking search's seven settle waits, by which every case that calibrates to lock is moved
TRACK_SETTLE_S = 7 * SHORT["TRACK_SETTLE_CYCLES"] * LOOP_CYCLE_S
STARTUP_S = 20e-9
# a frequency step that vctrl cannot follow, so the loop slips and the helper's flags must show it
STEP_HZ = 150e6
BAND_SEARCH_S = 6.6e-6


class Checks:
    def __init__(self):
        self.failures = 0
        self.count = 0

    def __call__(self, condition, what):
        self.count += 1
        if not condition:
            self.failures += 1
        print(f"  {'ok' if condition else 'FAILED'}: {what}", flush=True)
        return condition


def target_hz(offset_hz):
    return 8 * (model.REFERENCE_HZ + offset_hz)


def band_step(params, band):
    bands = params["band_hz"]
    return abs(bands[min(band + 1, 31)] - bands[max(band - 1, 0)]) / 2


def centred(params, band, offset_hz):
    """Distance of a band's mid-range frequency from the target, in band steps."""
    error = model.frequency(params, band, model.VCTRL_MID) - target_hz(offset_hz)
    return error / band_step(params, band)


def vctrl_at(result, when):
    data = result["data"]
    return float(np.interp(when, data["time"], data["v(vctrl)"]))


def check_calibrated(check, params, result, offset_hz, when, label):
    table = result["logic"]
    band = code_at(table, "band", 5, when)
    status = status_at(table, when)
    check(abs(centred(params, band, offset_hz)) <= 0.6,
          f"{label}: band {band} lies {centred(params, band, offset_hz):+.2f} band steps from the target")
    check(status["calibration_done"] and not status["calibration_failed"] and not status["busy"],
          f"{label}: STATUS reads calibration done and not failed")
    check(level_at(table, "lock", when) == 1 and status["lock"], f"{label}: lock pin and STATUS lock")
    vctrl = vctrl_at(result, when)
    check(abs(vctrl - model.VCTRL_MID) < model.WINDOW_HALF, f"{label}: vctrl {vctrl:.3f} V inside the window")


def check_standby(check, table, start, end, long_standby):
    """Entry order and spacing, wake order, start-up, ac_zero and no preset of C1."""
    steps = logic.standby_steps(table, start)
    pumps = first_edge(table, "loop_on", 0, start)
    check(min(steps) >= LOOP_CYCLE_S * 0.99 and level_at(table, "helper_on", pumps) == 0,
          "standby enters as freeze, pumps, run, oscillator, a loop-clock cycle apart or more "
          f"({', '.join(f'{step * 1e9:.1f}' for step in steps)} ns)")
    startup, loop_gap, freeze_gap = logic.wake_steps(table, end)
    check(startup >= STARTUP_S and loop_gap > 0 and freeze_gap > 0,
          f"wake as oscillator, run {startup * 1e9:.1f} ns later, pumps, freeze")
    awake = first_edge(table, "osc_on", 1, end)
    pumps_on = first_edge(table, "loop_on", 1, awake)
    thawed = first_edge(table, "freeze", 0, awake)
    presets = edges(table, "preset_on", 1, start)
    check(presets.size == 0 or presets[0] > thawed, "C1 never preset through standby and wake")
    zeroed = level_at(table, "ac_zero", pumps_on) == 1
    if long_standby:
        released = edges(table, "ac_zero", 0, pumps_on)
        check(zeroed and released.size > 0, "ac_zero held through the wake after a long standby, then released")
    else:
        check(not zeroed, "no ac_zero after a short standby")


def case_cold(params, builds, folder, check):
    """Cold start to lock, short and long standbys, then the reference lost in standby."""
    shift = TRACK_SETTLE_S
    calibrated, lost_at = 5.2e-6 + shift, 9.4e-6 + shift
    short_at, long_at = (5.3e-6 + shift, 5.6e-6 + shift), (7.0e-6 + shift, 7.8e-6 + shift)
    stop_at, reference_stop = 10.2e-6 + shift, 9.6e-6 + shift
    case = model.Case(stop_s=stop_at, vctrl_start=0.0, c1_start=0.0, ref_stop_s=reference_stop, label="cold")
    result = logic.run(params, case, folder / "cold", builds["short"], "status",
                       standby=[short_at, long_at, (lost_at, stop_at + 1e-9)])
    table = result["logic"]
    check_calibrated(check, params, result, 0.0, calibrated, "cold start from vctrl at 0 V")
    check_standby(check, table, short_at[0], short_at[1], long_standby=False)
    check(level_at(table, "lock", long_at[0] - 10e-9) == 1, "lock again after the short standby")
    check(long_at[1] - long_at[0] > SHORT_LONG_STANDBY_S, "the long standby outlasts the long count")
    check_standby(check, table, long_at[0], long_at[1], long_standby=True)
    check(level_at(table, "lock", lost_at - 10e-9) == 1, "lock again after the long standby")
    status = status_at(table, stop_at)
    check(not status["lock"] and status["reference_lost"] and status["standby"],
          "reference stopped in standby: STATUS reads lock low, reference lost and standby")
    check(level_at(table, "lock", stop_at) == 0, "reference stopped in standby: lock pin low")


def case_restart(params, builds, folder, check, restart_s, offset_steps):
    """Band search from a restart that leaves phi0 early or late, on a target off a band's centre."""
    band = model.nearest_band(params)
    offset_hz = offset_steps * band_step(params, band) / 8
    label = f"restart {restart_s * 1e12:+.0f} ps"
    side = "late" if restart_s > 0 else "early"
    case = model.Case(stop_s=BAND_SEARCH_S, ref_offset_hz=offset_hz,
                      restart_offset_s=restart_s - model.restart_errors(params)[0],
                      label=f"restart_{side}_{'above' if offset_steps > 0 else 'below'}")
    result = logic.run(params, case, folder / case.label, builds["default"], "status")
    table = result["logic"]
    found = code_at(table, "band", 5, BAND_SEARCH_S)
    check(abs(centred(params, found, offset_hz)) <= 0.6,
          f"{label}, target {offset_steps:+.2f} band steps: band search ends on band {found}, "
          f"{centred(params, found, offset_hz):+.2f} steps from the target")
    check(not status_at(table, BAND_SEARCH_S)["calibration_failed"], f"{label}: calibration not failed")


def case_edge(params, builds, folder, check):
    """A target half a band step off a band's centre, to lock."""
    band = model.nearest_band(params)
    offset_hz = 0.5 * band_step(params, band) / 8
    case = model.Case(stop_s=5.2e-6 + TRACK_SETTLE_S, ref_offset_hz=offset_hz, label="edge")
    result = logic.run(params, case, folder / "edge", builds["short"], "status")
    check_calibrated(check, params, result, offset_hz, case.stop_s, "target half a band step up")


def case_above_band(params, builds, folder):
    """A target above code 31's reach, which calibration must flag."""
    reach = model.frequency(params, 31, params["vctrl_clip_high_v"])
    offset_hz = (reach + 100e6) / 8 - model.REFERENCE_HZ
    case = model.Case(stop_s=2.4e-6, ref_offset_hz=offset_hz, label="above_band")
    result = logic.run(params, case, folder / "above_band", builds["short"], "status")
    table = result["logic"]
    band = code_at(table, "band", 5, case.stop_s)
    flagged = bool(status_at(table, case.stop_s)["calibration_failed"])
    print(f"  target {target_hz(offset_hz) / 1e9:.3f} GHz: band search ends on band {band}, "
          f"STATUS calibration failed {int(flagged)}", flush=True)
    return flagged and band == 31


def case_no_edges(params, builds, folder):
    """A helper that shows no edges, which calibration must flag."""
    case = model.Case(stop_s=1.2e-6, helper_edges=False, label="no_edges")
    result = logic.run(params, case, folder / "no_edges", builds["short"], "status")
    flagged = bool(status_at(result["logic"], case.stop_s)["calibration_failed"])
    print(f"  helper PFD without clocks: STATUS calibration failed {int(flagged)}", flush=True)
    return flagged


def case_no_reference(params, builds, folder, check):
    """No reference at power-up: STATUS through the port."""
    case = model.Case(stop_s=1.0e-6, ref_stop_s=0.0, label="no_reference")
    result = logic.run(params, case, folder / "no_reference", builds["short"], "status")
    table = result["logic"]
    status = status_at(table, case.stop_s)
    check(not status["lock"] and status["reference_lost"],
          "no reference at power-up: STATUS reads lock low and reference lost")
    check(level_at(table, "lock", case.stop_s) == 0, "no reference at power-up: lock pin low")


def case_pump_off(params, builds, folder, check):
    """Helper pump off after lock, a temperature ramp carried by tracking, then a frequency step."""
    shift = TRACK_SETTLE_S
    locked, ramp = 5.2e-6 + shift, (5.2e-6 + shift, 8.2e-6 + shift)
    step_at, stop_at = 8.7e-6 + shift, 10.7e-6 + shift
    start_c = params["temp_c"]
    rise_c = 30.0
    case = model.Case(stop_s=stop_at, ref_step=(step_at, STEP_HZ / 8), label="pump_off",
                      temperature=[(0.0, start_c), (ramp[0], start_c), (ramp[1], start_c + rise_c),
                                   (stop_at, start_c + rise_c)])
    result = logic.run(params, case, folder / "pump_off", builds["short"], "pump_off")
    table = result["logic"]
    check_calibrated(check, params, result, 0.0, locked, "helper pump off after lock")
    check(level_at(table, "helper_on", locked) == 0, "helper pump off once locked")
    track_before = code_at(table, "track", 7, ramp[0])
    track_after = code_at(table, "track", 7, step_at)
    # The tracking filter's 16 us time constant lags the short build's 0.4 us steps, so the
    # code may run up to three steps ahead of the drift and vctrl is not judged here.
    drift_hz = params["drift_hz_per_c"] * rise_c
    needed = -drift_hz / params["track_hz_per_code"]
    moved = track_after - track_before
    check(0.8 * needed <= moved <= needed + 3 if needed > 0 else needed - 3 <= moved <= 0.8 * needed,
          f"tracking carries a {drift_hz / 1e6:+.1f} MHz drift ({needed:+.1f} codes): code {track_before} to {track_after}")
    drops = edges(table, "lock", 0, ramp[0])
    check(drops.size == 0 or drops[0] > step_at, "lock held through the ramp")
    check(not status_at(table, step_at)["tracking_end"], "tracking not at its end")
    status = status_at(table, stop_at)
    check(status["lock_lost"] and not status["lock"],
          f"a {STEP_HZ / 1e6:.0f} MHz step beyond the varactor's reach with the helper pump off sets loss of lock")
    lost = edges(table, "lock", 0, step_at)
    check(lost.size > 0 and level_at(table, "helper_on", lost[0] + 3 * LOOP_CYCLE_S) == 1,
          "helper pump on again after the loss of lock")


def case_band_set(params, builds, folder, check):
    """BAND_SET written across 15 to 16 with force band, then the reference stopped while locked."""
    bands = params["band_hz"]
    offset_hz = (bands[15] + bands[16]) / 16 - model.REFERENCE_HZ
    stop_at, reference_stop = 5.4e-6 + TRACK_SETTLE_S, 4.6e-6 + TRACK_SETTLE_S
    case = model.Case(stop_s=stop_at, ref_offset_hz=offset_hz, ref_stop_s=reference_stop, label="band_set")
    result = logic.run(params, case, folder / "band_set", builds["short"], "band_set")
    table = result["logic"]
    forced = first_code(table, "band", 5, 15)
    seen = [value for _, value in codes(table, "band", 5, forced)]
    check(seen == [15, 16], f"band follows BAND_SET from 15 to 16 and never shows a mix: {seen}")
    check(level_at(table, "lock", reference_stop) == 1, "lock before the reference stops")
    status = status_at(table, stop_at)
    check(not status["lock"] and status["reference_lost"],
          "reference stopped while locked: STATUS reads lock low and reference lost")
    check(level_at(table, "lock", stop_at) == 0, "reference stopped while locked: lock pin low")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="girdclk_logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    check = Checks()
    try:
        params = dict(json.loads(PARAMETERS.read_text()), **SUPPLIES)
        print("building the model's Verilog-A and the logic for d_cosim", flush=True)
        targets = [f"build/model/{name}.osdi" for name in model.MODEL_SOURCES]
        made = subprocess.run(["make", *targets], cwd=logic.ROOT, capture_output=True, text=True)
        if made.returncode != 0:
            raise logic.LogicError(f"make {' '.join(targets)} failed:\n{made.stdout}{made.stderr}")
        builds = {"default": logic.build(folder / "build_default"),
                  "short": logic.build(folder / "build_short", SHORT)}
        model.osdi_files()

        print("cold start, standbys and the reference lost in standby", flush=True)
        case_cold(params, builds, folder, check)
        for restart_s in (300e-12, -300e-12):
            for offset_steps in (0.35, -0.35):
                print(f"band search from a {restart_s * 1e12:+.0f} ps restart, target {offset_steps:+.2f} band steps",
                      flush=True)
                case_restart(params, builds, folder, check, restart_s, offset_steps)
        print("target half a band step off centre", flush=True)
        case_edge(params, builds, folder, check)
        print("no reference at power-up", flush=True)
        case_no_reference(params, builds, folder, check)
        print("helper pump off, temperature ramp and frequency step", flush=True)
        case_pump_off(params, builds, folder, check)
        print("BAND_SET across 15 to 16 and the reference lost while locked", flush=True)
        case_band_set(params, builds, folder, check)
        print("calibration that cannot succeed", flush=True)
        above = case_above_band(params, builds, folder)
        dead = case_no_edges(params, builds, folder)
    except (MeasureError, spice.SimulationError, OSError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{check.count} checks, {check.failures} failed, "
          f"{(cpu.ru_utime + cpu.ru_stime) / 60:.1f} CPU minutes in ngspice and the builds", flush=True)
    print(f"failures = {check.failures}")
    print(f"cal_fail_flagged = {int(above and dead)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
