"""Behavioural loop model."""

import math
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from girdclk import ctrl_vectors, spice
from girdclk.measure import MeasureError
from girdclk.phase import drift, lock_point, start_error

ROOT = spice.ROOT
BUILD = ROOT / "build" / "model"
MODEL_SOURCES = ("dco", "loop_filter")

REFERENCE_HZ = 1.25e9
TARGET_HZ = 10e9
OSCILLATOR_PERIOD = 1 / TARGET_HZ
REFERENCE_PERIOD = 1 / REFERENCE_HZ
REF_PEAK = 0.3
VCM = 0.6
VCTRL_MID = 0.625
VPRESET_SEARCH = 0.535
WINDOW_HALF = 0.045
TRACK_MID = 64
TRACK_CODES = 128
BANDS = 32
PHASES = (0, 1, 3, 4, 5, 7)
AC_PHASES = (1, 3, 4, 5, 7)
CURVE_STEP = 0.075
CURVE_POINTS = 17

# design constants of blocks that the fits do not measure
HELPER_DEADZONE_S = 100e-12
HELPER_PUMP_A = 30e-6
HELPER_RESET_S = 50e-12
REFERENCE_LOST_S = 235e-9
WINDOW_FILTER_S = 20e-9
VTRACK_CORNER_HZ = 10e3
PRESET_OHM = 1e3

# tune_dac's vtrack at code 0 and one code's step, slow corner
VTRACK_CODE0_V = 0.203
VTRACK_LSB_V = 6.32e-3
# vtrack at power-up, 0 V, in codes
VTRACK_POWER_UP = -VTRACK_CODE0_V / VTRACK_LSB_V
# tune_dac's buffer that drives vtrack while preset_on is high: time constant, slew, and the
# offset from the DAC's level that it leaves at preset_on's fall
# The slow corner's settling and the fast corner's larger offset are taken at every corner
# (tuning bench, signoff sim, schematic).
VTRACK_BUFFER_TAU_S = 72.6e-9
VTRACK_BUFFER_SLEW_V_PER_S = 2.27e6
VTRACK_RELEASE_OFFSET_LSB = -0.19

# sampler pulses: each track pulse lasts PULSE_S and settles through TRACK_TAU_S
PULSE_S = 40e-12
TRACK_TAU_S = 4e-12
HOLD_F = 1e-12

# digital delays: every XSPICE model gets these, never the 1 ns default
GATE_S = 1e-12
FLOP_S = 1e-12
# the oscillator's clock bridge fires this far above the crossing, in volts of the differential sine
CLOCK_THRESHOLD_V = 0.02
# time from the adc timepoint after an oscillator crossing to phi0's event
PHI0_EVENT_DELAY_S = GATE_S + FLOP_S

# solver
MAX_STEP_S = 40e-12
OUTPUT_STEP_S = 100e-12
RELTOL = 1e-4

KEYS = ("temp_c", "band_hz", "kvco_curve", "track_hz_per_code", "drift_hz_per_c",
        "push_dc_vcc_hz_per_v", "push_dc_vdd_hz_per_v", "startup_s", "path_a_per_s",
        "pivot_dc_a_per_s", "ac_corner_hz", "hold_delay_s", "settle_tau_s", "pump_sat_a",
        "pump_offset_a", "vctrl_clip_low_v", "vctrl_clip_high_v", "r_ohm", "c1_f", "c2_f",
        "c1_leak_v_per_s", "hold_leak_v_per_s")


class ModelError(MeasureError):
    pass


def checked(params):
    """The parameter dict with every key the deck needs, refused when one is missing or garbled."""
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ModelError(f"model parameters without {', '.join(missing)}")
    bands = np.asarray(params["band_hz"], dtype=float)
    if bands.shape != (BANDS,) or not np.all(np.isfinite(bands)) or np.any(bands < 1e9):
        raise ModelError("band_hz must hold 32 finite frequencies")
    curve = np.asarray(params["kvco_curve"], dtype=float)
    if curve.ndim != 2 or curve.shape[1] != 2 or curve.shape[0] < 3 or np.any(np.diff(curve[:, 0]) <= 0):
        raise ModelError("kvco_curve must hold three or more [vctrl, frequency] pairs in rising vctrl")
    paths = params["path_a_per_s"]
    if sorted(paths) != sorted(str(k) for k in PHASES):
        raise ModelError(f"path_a_per_s must give phases {PHASES}, not {sorted(paths)}")
    for key in KEYS:
        if key in ("band_hz", "kvco_curve", "path_a_per_s"):
            continue
        if not isinstance(params[key], (int, float)) or not math.isfinite(params[key]):
            raise ModelError(f"{key} is {params[key]!r}")
    for key in ("r_ohm", "c1_f", "c2_f", "pump_sat_a", "ac_corner_hz", "startup_s", "settle_tau_s"):
        if params[key] <= 0:
            raise ModelError(f"{key} must be positive, not {params[key]}")
    if sum(paths.values()) <= 0:
        raise ModelError("the paths' gains sum to a loop without negative feedback")
    return params


def supplies(params):
    """vdd and vcc of the fits' corner: the signoff corner's, or the dict's vdd_v and vcc_v."""
    if "vdd_v" in params and "vcc_v" in params:
        return float(params["vdd_v"]), float(params["vcc_v"])
    if "SIGNOFF_VDD" in os.environ and "SIGNOFF_VCC" in os.environ:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    raise ModelError("no supplies: give vdd_v and vcc_v or run under signoff")


def curve_offsets(params):
    """Band 16's frequency less its value at mid-range, on the oscillator's vctrl grid."""
    curve = np.asarray(params["kvco_curve"], dtype=float)
    grid = np.arange(CURVE_POINTS) * CURVE_STEP
    # extend the end segments linearly
    v, f = curve[:, 0], curve[:, 1]
    values = np.interp(grid, v, f)
    low, high = grid < v[0], grid > v[-1]
    values[low] = f[0] + (grid[low] - v[0]) * (f[1] - f[0]) / (v[1] - v[0])
    values[high] = f[-1] + (grid[high] - v[-1]) * (f[-1] - f[-2]) / (v[-1] - v[-2])
    mid = float(np.interp(VCTRL_MID, v, f))
    return values - mid


def kvco_sign(params):
    curve = np.asarray(params["kvco_curve"], dtype=float)
    return 1.0 if curve[-1, 1] > curve[0, 1] else -1.0


def frequency(params, band, vctrl, track=TRACK_MID, temperature=None, vdd=None, vcc=None):
    """The model oscillator's frequency, as model/dco.va computes it, Hz."""
    fit_vdd, fit_vcc = supplies(params)
    bands = params["band_hz"]
    offsets = curve_offsets(params)
    segment = min(max(math.floor(vctrl / CURVE_STEP), 0), CURVE_POINTS - 2)
    fraction = vctrl / CURVE_STEP - segment
    curve = offsets[segment] + (offsets[segment + 1] - offsets[segment]) * fraction
    scale = (bands[band] / bands[16]) ** 3
    temperature = params["temp_c"] if temperature is None else temperature
    return (bands[band] + scale * curve + params["track_hz_per_code"] * (track - TRACK_MID)
            + params["drift_hz_per_c"] * (temperature - params["temp_c"])
            + params["push_dc_vcc_hz_per_v"] * ((fit_vcc if vcc is None else vcc) - fit_vcc)
            + params["push_dc_vdd_hz_per_v"] * ((fit_vdd if vdd is None else vdd) - fit_vdd))


def lock_vctrl(params, band, track=TRACK_MID, **conditions):
    """vctrl that puts the model oscillator on 10 GHz, by bisection over 0 to 1.2 V."""
    low, high = 0.0, 1.2
    sign = kvco_sign(params)
    error_low = frequency(params, band, low, track, **conditions) - TARGET_HZ
    error_high = frequency(params, band, high, track, **conditions) - TARGET_HZ
    if error_low * error_high > 0:
        raise ModelError(f"band {band} does not reach 10 GHz from 0 to 1.2 V")
    for _ in range(60):
        middle = (low + high) / 2
        if (frequency(params, band, middle, track, **conditions) - TARGET_HZ) * sign > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def nearest_band(params):
    """Band whose mid-range frequency lies nearest 10 GHz."""
    bands = np.asarray(params["band_hz"], dtype=float)
    return int(np.argmin(np.abs(bands - TARGET_HZ)))


def gains(params):
    """Transconductance of each path from its held voltage to pump current, A/V.

    A path's held voltage moves by the sine's slope at its phase, REF_PEAK
    times the reference's angular frequency times the cosine of its phase,
    for each second of phase error.
    """
    slope = REF_PEAK * 2 * math.pi * REFERENCE_HZ
    result = {}
    for k in PHASES:
        result[k] = params["path_a_per_s"][str(k)] / (slope * math.cos(k * math.pi / 4))
    result["pivot_dc"] = params["pivot_dc_a_per_s"] / slope
    return result


def static_error(params):
    """Phase error at which the pivot's dc gain cancels the pump's offset, s."""
    sat = params["pump_sat_a"]
    needed = -kvco_sign(params) * sat * math.atanh(max(min(params["pump_offset_a"] / sat, 0.999), -0.999))
    held = needed / gains(params)["pivot_dc"] / REF_PEAK
    if abs(held) >= 1:
        raise ModelError("the pivot cannot cancel the pump's offset")
    return math.asin(held) / (2 * math.pi * REFERENCE_HZ)


def held_values(error_s):
    """Held voltage of every path with phase 0 error_s late."""
    return {k: VCM + REF_PEAK * math.sin(k * math.pi / 4 + 2 * math.pi * REFERENCE_HZ * error_s)
            for k in PHASES}


JOHNSON_STATES = ((0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0),
                  (1, 1, 1, 1), (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1))
DIVIDER_STATES = ((0, 0), (1, 0), (1, 1), (0, 1))

CONTROLS = ("osc_on", "clock_on", "run_req", "freeze", "ac_zero", "loop_on", "preset_on",
            "preset_sel", "helper_on", "flag_clear")
CODES = tuple(f"band{i}" for i in range(5)) + tuple(f"track{i}" for i in range(7))
HOST_PINS = ("rst_n", "standby", "reg_en", "reg_we", "reg_addr0", "reg_addr1", "reg_addr2",
             "reg_wdata0", "reg_wdata1", "reg_wdata2", "reg_wdata3", "reg_wdata4", "reg_wdata5",
             "reg_wdata6", "reg_wdata7", "host_case0", "host_case1", "host_case2")
REG_CLOCK_PERIOD_S = 20e-9
# clock-to-output delay of the logic's registers
LOGIC_DELAY_S = 10e-12
LOGIC_EVENTS = ("lock", "loop_on", "freeze", "run_req", "preset_on", "osc_on", "ac_zero") + CODES


@dataclass
class Case:
    """One run of the model deck.

    Times are in seconds. controls give each digital control's level from
    each time on, as [(time, level), ...], for runs without the logic. With
    logic, host gives the logic's own input pins the same way (rst_n,
    standby, host_case0..2) and writes the register writes as
    [(time, address, data), ...]. A high scramble control forces the counter
    into its state 2s + 1 and osc/32 into its state s, s being
    scramble_state, as a counter stopped anywhere would be, unless run's
    reset holds them. helper_edges False stops both of the helper PFD's
    clocks, and restart_offset_s moves phase 0 by that much after every
    restart, positive when late. restart_states [(time, s), ...] picks which
    of the four measured restart errors the counter's release follows, and
    phase_start [(time, ps), ...] is the time error to which the oscillator's
    phase settles while it is off. While late_restarts [(time, level), ...]
    is high, a restart releases the counter and osc/32 one reference cycle
    after the measured error, so phase 0 lands on the next crossing and
    osc/32 rises one reference cycle after ref/4. library replaces the
    logic's default build, and the digital nodes in watched are listed in
    the result's watched table. vtrack_start is vtrack at the start in
    codes (VTRACK_POWER_UP for 0 V), or the case's own code when None.
    """
    stop_s: float
    band: int = None
    track: int = TRACK_MID
    vctrl_start: float = None
    c1_start: float = None
    start_error_s: float = None
    ref_delay: list = field(default_factory=list)
    ref_offset_hz: float = 0.0
    ref_step: tuple = None
    ref_stop_s: float = None
    temperature: list = None
    vdd: float = None
    vcc: float = None
    vcc_ramp: list = None
    controls: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)
    scale: list = None
    max_step_s: float = MAX_STEP_S
    output_step_s: float = OUTPUT_STEP_S
    synced: bool = True
    logic: bool = False
    host: dict = field(default_factory=dict)
    writes: list = field(default_factory=list)
    scramble_state: int = 0
    helper_edges: bool = True
    restart_offset_s: float = 0.0
    restart_states: list = field(default_factory=lambda: [(0.0, 0)])
    phase_start: list = None
    late_restarts: list = None
    library: str = None
    watched: tuple = ()
    vtrack_start: float = None
    label: str = "model"


def pwl(points, unit=1.0):
    """A pwl() source body from [(time, value), ...]."""
    if not points:
        raise ModelError("an empty waveform")
    text = []
    for when, value in points:
        text.append(f"{when:.6g} {value * unit:.9g}")
    return "pwl(" + " ".join(text) + ")"


def digital_source_file(path, controls, names):
    """d_source stimulus: each control's level from each of its times on."""
    events = sorted({when for name in names for when, _ in controls[name]})
    lines = []
    for when in events:
        states = []
        for name in names:
            level = 0
            for at, value in controls[name]:
                if at <= when:
                    level = value
            states.append(f"{int(bool(level))}s")
        lines.append(f"{when:.6e} " + " ".join(states))
    Path(path).write_text("\n".join(lines) + "\n")


def models_text(params):
    """XSPICE and OSDI model cards."""
    vdd, vcc = supplies(params)
    bands = params["band_hz"]
    offsets = curve_offsets(params)
    band_cards = " ".join(f"band{k}={bands[k]:.9g}" for k in range(BANDS))
    curve_cards = " ".join(f"curve{k}={offsets[k]:.9g}" for k in range(CURVE_POINTS))
    return f"""
.model oscillator girdclk_dco fnominal={TARGET_HZ:g} {band_cards} band_ref={bands[16]:.9g}
+ {curve_cards} curve_step={CURVE_STEP}
+ track_hz_per_code={params['track_hz_per_code']:.6g} track_mid={TRACK_MID}
+ drift_hz_per_c={params['drift_hz_per_c']:.6g} temp_fit={params['temp_c']:.6g}
+ push_vcc_hz_per_v={params['push_dc_vcc_hz_per_v']:.6g} push_vdd_hz_per_v={params['push_dc_vdd_hz_per_v']:.6g}
+ vcc_fit={vcc:.6g} vdd_fit={vdd:.6g} startup_s={params['startup_s']:.6g} on_threshold=0.5
.model filter girdclk_loop_filter r_ohm={params['r_ohm']:.6g} c1_f={params['c1_f']:.6g}
+ c2_f={params['c2_f']:.6g} preset_ohm={PRESET_OHM:g} c1_leak_v_per_s={params['c1_leak_v_per_s']:.6g}
+ clip_low_v={params['vctrl_clip_low_v']:.6g} clip_high_v={params['vctrl_clip_high_v']:.6g} on_threshold=0.5
.model clock_bridge adc_bridge(in_low={CLOCK_THRESHOLD_V} in_high={CLOCK_THRESHOLD_V} rise_delay={GATE_S} fall_delay={GATE_S})
.model level_bridge adc_bridge(in_low=0 in_high=0 rise_delay={GATE_S} fall_delay={GATE_S})
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=2e-12 t_fall=2e-12)
.model gate_buffer d_buffer(rise_delay={GATE_S} fall_delay={GATE_S} input_load=1e-15)
.model gate_inverter d_inverter(rise_delay={GATE_S} fall_delay={GATE_S} input_load=1e-15)
.model gate_and d_and(rise_delay={GATE_S} fall_delay={GATE_S} input_load=1e-15)
.model gate_or d_or(rise_delay={GATE_S} fall_delay={GATE_S} input_load=1e-15)
.model pulse_delay d_buffer(rise_delay={PULSE_S} fall_delay={PULSE_S} input_load=1e-15)
.model deadzone_delay d_buffer(rise_delay={HELPER_DEADZONE_S} fall_delay={HELPER_DEADZONE_S} input_load=1e-15)
.model reset_delay d_buffer(rise_delay={HELPER_RESET_S} fall_delay={HELPER_RESET_S} input_load=1e-15)
"""


def flop_model(name, state):
    return (f".model {name} d_dff(clk_delay={FLOP_S} set_delay={FLOP_S} reset_delay={FLOP_S} "
            f"ic={state} rise_delay={FLOP_S} fall_delay={FLOP_S} data_load=1e-15 clk_load=1e-15 "
            f"set_load=1e-15 reset_load=1e-15)")


def divider(name, clock, reset, state, output, lines, forced=None, reset_state=0):
    """Two-bit Johnson divide-by-4 from one of its four states; output is its second bit.

    reset puts it into reset_state. With forced, a high scramble sets it to
    that state and holds off reset.
    """
    for i, bit in enumerate(DIVIDER_STATES[state]):
        lines.append(flop_model(f"flop_{name}{i}", bit))
    pins = [flop_pins(DIVIDER_STATES[reset_state][i], None if forced is None else DIVIDER_STATES[forced][i],
                      reset) for i in range(2)]
    lines.append(f"a{name}0 {name}_nq1 {clock} {pins[0][0]} {pins[0][1]} {name}_q0 {name}_nq0 flop_{name}0")
    lines.append(f"a{name}1 {name}_q0 {clock} {pins[1][0]} {pins[1][1]} {output} {name}_nq1 flop_{name}1")


def flop_pins(reset_bit, forced_bit, reset):
    """Set and reset pins of a flop that reset puts at reset_bit and scramble at forced_bit."""
    if reset is None:
        return "NULL", "NULL"
    if forced_bit is None:
        return (reset, "NULL") if reset_bit else ("NULL", reset)
    table = {(0, 0): ("NULL", "reset_forced"), (1, 0): ("reset_kept", "scramble"),
             (0, 1): ("scramble", "reset_kept"), (1, 1): ("reset_forced", "NULL")}
    return table[(reset_bit, forced_bit)]


def one_shot(name, trigger, block, lines):
    """A PULSE_S pulse on each rising edge of trigger, unless block is high."""
    lines += [
        f"a{name}_late {trigger} {name}_late pulse_delay",
        f"a{name}_early {name}_late {name}_clear gate_inverter",
        f"a{name} [{trigger} {name}_clear {block}] {name} gate_and",
    ]


def vtrack_lines():
    """vtrack in codes, on node track, from the code on track_code.

    While preset_on is high the buffer drives vtrack toward the code plus its
    release offset, first-order and slew-limited. Otherwise vtrack follows the
    code through the low-pass alone.
    """
    corner = 2 * math.pi * VTRACK_CORNER_HZ
    slew = VTRACK_BUFFER_SLEW_V_PER_S / VTRACK_LSB_V
    buffer = (f"min(max((v(track_code) + {VTRACK_RELEASE_OFFSET_LSB:g} - v(track))/{VTRACK_BUFFER_TAU_S:.6g},"
              f" {-slew:.6g}), {slew:.6g})")
    return [
        f"btrack 0 track i='1e-9*((1 - v(preset_on_a))*(v(track_code) - v(track))*{corner:.6g}"
        f" + v(preset_on_a)*{buffer})'",
        "ctrack track 0 1e-9",
    ]


def deck_text(params, case, stimulus_file):
    """The model deck for one case."""
    params = checked(params)
    vdd, vcc = supplies(params)
    case_vdd = vdd if case.vdd is None else case.vdd
    case_vcc = vcc if case.vcc is None else case.vcc
    band = nearest_band(params) if case.band is None else case.band
    temperature = case.temperature or [(0.0, params["temp_c"])]
    start_error = static_error(params) if case.start_error_s is None else case.start_error_s
    vctrl = case.vctrl_start
    if vctrl is None:
        vctrl = lock_vctrl(params, band, case.track, temperature=temperature[0][1],
                           vdd=case_vdd, vcc=case_vcc)
    c1 = vctrl if case.c1_start is None else case.c1_start
    gain = gains(params)
    sign = kvco_sign(params)
    hold_delay = max(params["hold_delay_s"], 0.0)
    hold_whole = int(hold_delay // OSCILLATOR_PERIOD)
    hold_rest = hold_delay - hold_whole * OSCILLATOR_PERIOD
    omega = 2 * math.pi * REFERENCE_HZ

    # reference delay in ps, phase 0 starting start_error late
    delay = case.ref_delay or [(0.0, 0.0)]
    delay = [(when, value - start_error * 1e12) for when, value in delay]
    f_ref = REFERENCE_HZ + case.ref_offset_hz
    step_at, step_hz = case.ref_step if case.ref_step else (0.0, 0.0)
    stop = f"u({case.ref_stop_s:.6g} - {{t}})" if case.ref_stop_s is not None else "1"

    def ref_cycles(t):
        return (f"({f_ref:.12g}*{t} + {step_hz:.9g}*max({t} - {step_at:.6g}, 0)"
                f" - {f_ref:.12g}*v(ref_delay)*1e-12)")

    lines = [models_text(params)]
    states = case.states
    lines += [
        # supplies, temperature and leakage scale
        f"vvdd vdd 0 {case_vdd}",
        f"vvcc vcc 0 {pwl(case.vcc_ramp) if case.vcc_ramp else case_vcc}",
        f"vtemp temp 0 {pwl(temperature)}",
        f"vscale scale 0 {pwl(case.scale) if case.scale else 1}",

        # reference: its cycle count, the pin's sine and the oscillator-crossing staircase
        f"vref_delay ref_delay 0 {pwl(delay)}",
        f"bref_cycles ref_cycles 0 v='{ref_cycles('time')}'",
        f"bref ref 0 v='{VCM} + ({REF_PEAK}*sin(2*pi*v(ref_cycles)) + 0.05)*{stop.format(t='time')} - 0.05'",
        f"bosc_cycles osc_cycles 0 v='(time + v(err)*1e-12)*{TARGET_HZ:g}'",

        # oscillator
        "nosc tank_p tank_n err amplitude offset vctrl band track temp vdd vcc osc_on_a phase_start oscillator",
        f"vphase_start phase_start 0 {pwl(case.phase_start or [(0.0, 0.0)])}",
        "rerr err 0 1e15",
        "ramplitude amplitude 0 1e15",
        "roffset offset 0 1e9",
        "rtank_p tank_p 0 1e6",
        "rtank_n tank_n 0 1e6",
        f"bclock clock_in 0 v='v(clock_on_a)*(v(tank_p) - v(tank_n)) - (1 - v(clock_on_a))*0.1'",
        "aclock [clock_in] [ck] clock_bridge",

        # band and tracking codes as weighted sums, and vtrack in codes
        "bband band 0 v='" + " + ".join(f"{1 << i}*v(band{i}_a)" for i in range(5)) + "'",
        "btrack_code track_code 0 v='" + " + ".join(f"{1 << i}*v(track{i}_a)" for i in range(7)) + "'",
        *vtrack_lines(),
    ]

    lines += ["vlow low_level 0 -1", "alow_bridge [low_level] [low] level_bridge"]

    # Johnson counter: phase k falls at the oscillator crossing k after run rises
    johnson = JOHNSON_STATES[states.get("counter", 0)]
    forced = JOHNSON_STATES[2 * case.scramble_state + 1]
    for i, bit in enumerate(johnson):
        lines.append(flop_model(f"flop_counter{i}", bit))
    lines += [
        "acounter_reset run counter_reset gate_inverter",
        "ascramble_not scramble scramble_n gate_inverter",
        "areset_kept [counter_reset scramble_n] reset_kept gate_and",
        "areset_forced [counter_reset scramble] reset_forced gate_or",
    ]
    data = ["nq4", "q1", "q2", "q3"]
    for i in range(4):
        set_pin, reset_pin = flop_pins(0, forced[i], "counter_reset")
        lines.append(f"acounter{i + 1} {data[i]} ck {set_pin} {reset_pin} q{i + 1} nq{i + 1} flop_counter{i}")
    phase_nodes = {0: "nq1", 1: "nq2", 2: "nq3", 3: "nq4", 4: "q1", 5: "q2", 6: "q3", 7: "q4"}
    # The holds are left alone while the pump is off, which it cannot see, so
    # that a calibration runs at about half the cost.
    lines.append("afreeze_not freeze not_freeze gate_inverter")
    lines.append("asampling [not_freeze loop_on] sampling gate_and")
    for k in range(8):
        lines.append(f"afall{k} {phase_nodes[k]} fall{k} gate_inverter")


    # Samplers. Each path holds the reference at its own crossing, taken from a
    # staircase that lags by whole oscillator periods, so the track pulse can
    # come hold_whole periods later. The rest of the hold delay joins the settling.
    lines.append(f"bsampled sampled 0 v='time - (v(osc_cycles) - floor(v(osc_cycles)))/{TARGET_HZ:g}"
                 f" - {hold_whole}/({TARGET_HZ:g} + v(offset)*1e6)'")
    lines.append(f"bstair stair 0 v='{VCM} + ({REF_PEAK}*sin(2*pi*{ref_cycles('v(sampled)')}) + 0.05)"
                 f"*{stop.format(t='v(sampled)')} - 0.05'")
    track_g = HOLD_F / TRACK_TAU_S
    leak = params["hold_leak_v_per_s"] * HOLD_F
    settle = params["settle_tau_s"] + hold_rest
    for k in PHASES:
        # The pivot is dc-coupled, so its own ac term has no bias that can follow its hold node's
        # leakage through standby. Its charge is held while frozen, and the re-sampled hold then
        # brings back the pivot's output as it was.
        pivot_hold = "*(1 - v(freeze_a))" if k == 0 else ""
        one_shot(f"sample{k}", f"fall{(k + hold_whole) % 8}", "sampling", lines)
        lines += [
            f"apulse{k} [sample{k}] [sample{k}_a] to_analog",
            f"bsample{k} 0 held{k} i='v(sample{k}_a)*(v(stair) - v(held{k}))*{track_g:.6g}"
            f" + v(freeze_a)*v(scale)*{leak:.6g}*u(v(held{k}) - 0.05)*u({vdd - 0.05:.4f} - v(held{k}))'",
            f"cheld{k} held{k} 0 {HOLD_F:g}",
            f"rsettle{k} held{k} out{k} {settle / HOLD_F:.6g}",
            f"cout{k} out{k} 0 {HOLD_F:g}",
            # coupling charge: the high-pass corner, or fast while ac_zero holds the output at vcm
            f"bcharge{k} 0 charge{k} i='(v(out{k}) - v(charge{k}) - {VCM})*{HOLD_F:g}"
            f"*({2 * math.pi * params['ac_corner_hz']:.6g}*v(scale){pivot_hold} + v(ac_zero_a)*{1 / 1e-9:.6g}*{int(k != 0)})'",
            f"ccharge{k} charge{k} 0 {HOLD_F:g}",
        ]

    # pump: weighted paths, the pivot's dc gain below the corner, saturation and offset
    terms = [f"{gain[k]:.6g}*(v(out{k}) - v(charge{k}) - {VCM})" for k in AC_PHASES]
    terms.append(f"{gain['pivot_dc']:.6g}*(v(out0) - {VCM})")
    terms.append(f"{gain[0] - gain['pivot_dc']:.6g}*(v(out0) - v(charge0) - {VCM})")
    sat = params["pump_sat_a"]
    lines += [
        f"bdetector detector 0 v='{' + '.join(terms)}'",
        f"bdrive drive 0 v='v(loop_on_a)*({sign:g}*{sat:.6g}*tanh(v(detector)/{sat:.6g}) "
        f"+ {params['pump_offset_a']:.6g})*1e6'",
        "nfilter vctrl below c1 drive loop_on_a preset_on_a vpreset scale filter",
        f"bvpreset vpreset 0 v='{VCTRL_MID} - v(preset_sel_a)*{VCTRL_MID - VPRESET_SEARCH:.6g}'",
    ]

    # reference dividers, restart and the osc/32 divider
    lines += [
        f"bref_level ref_level 0 v='v(ref) - {VCM}'",
        "aref_bridge [ref_level] [ref_square] level_bridge",
    ]
    divider("ref4", "ref_square", None, states.get("ref4", 0), "ref4", lines)
    divider("ref16", "ref4", None, states.get("ref16", 0), "ref16", lines)
    delays = restart_delays(params, case.restart_offset_s)
    late_cycles = delays[0][1]
    if case.synced:
        lines.append(flop_model("flop_restart", 0))
        lines.append("arestart run_req ref4 NULL NULL run_synced run_synced_n flop_restart")
        # one release delay for each measured restart error, picked by restart0..3
        for index in range(4):
            delay = delays[index % len(delays)][0]
            lines += [
                f".model restart_delay{index} d_buffer(rise_delay={delay:.6g} fall_delay={GATE_S} input_load=1e-15)",
                f"arestart_delay{index} run_synced run_late{index} restart_delay{index}",
                f"arestart_pick{index} [run_late{index} restart{index}] run_picked{index} gate_and",
            ]
        if case.late_restarts:
            # Hold run back a reference cycle while late_restart is high. Once run has been high
            # that long, late_restart can change without a glitch on run.
            lines += [
                "arun_aligned [run_picked0 run_picked1 run_picked2 run_picked3] run_aligned gate_or",
                f".model cycle_delay d_buffer(rise_delay={REFERENCE_PERIOD:.6g} fall_delay={GATE_S} input_load=1e-15)",
                "arun_cycle run_aligned run_cycle cycle_delay",
                "alate_not late_restart on_time gate_inverter",
                "arun_allowed [on_time run_cycle] run_allowed gate_or",
                "arun [run_aligned run_allowed] run gate_and",
            ]
        else:
            lines.append("arun [run_picked0 run_picked1 run_picked2 run_picked3] run gate_or")
    else:
        lines.append("arun run_req run gate_buffer")
    if case.helper_edges:
        lines.append("aosc32_clock fall0 osc32_clock gate_buffer")
        lines.append("aref4_pfd ref4 ref4_pfd gate_buffer")
    else:
        lines.append("aosc32_clock low osc32_clock gate_buffer")
        lines.append("aref4_pfd low ref4_pfd gate_buffer")
    divider("osc32", "osc32_clock", "counter_reset", states.get("osc32", 0), "osc32", lines,
            forced=case.scramble_state, reset_state=osc32_reset_state(restart_delays(params)[0][0], late_cycles))

    # helper PFD with a dead zone and sticky flags, and its pump below R
    lines += [
        flop_model("flop_pfd", 0),
        "vhigh high_level 0 1",
        "ahigh_bridge [high_level] [high] level_bridge",
        "apfd_up high ref4_pfd NULL pfd_reset up up_n flop_pfd",
        "apfd_dn high osc32 NULL pfd_reset dn dn_n flop_pfd",
        "apfd_both [up dn] both gate_and",
        "apfd_late both both_late reset_delay",
        # run's reset holds the PFD clear, as its enable does on the transistors
        "apfd_reset [both_late counter_reset] pfd_reset gate_or",
        "aup_late up up_late deadzone_delay",
        "adn_late dn dn_late deadzone_delay",
        "aup_gated [up up_late] up_gated gate_and",
        "adn_gated [dn dn_late] dn_gated gate_and",
        # flags as set-reset latches, which flag_clear holds clear while it is high
        "aflag_clear_n flag_clear flag_clear_n gate_inverter",
        "aup_set [up_gated flag_clear_n] up_set gate_and",
        "adn_set [dn_gated flag_clear_n] dn_set gate_and",
        "aflag_up low low up_set flag_clear flag_up flag_up_n flop_pfd",
        "aflag_dn low low dn_set flag_clear flag_dn flag_dn_n flop_pfd",
        "ahelper_bridge [up_gated dn_gated] [up_a dn_a] to_analog",
        f"bhelper 0 below i='v(helper_on_a)*{sign * HELPER_PUMP_A:.6g}*(v(up_a) - v(dn_a))'",
    ]

    # reference detector: each ref/4 edge charges a node that decays in REFERENCE_LOST_S to half
    tau = REFERENCE_LOST_S / math.log(2)
    one_shot("ref4_edge", "ref4", "high", lines)
    lines += [
        "aref4_edge_bridge [ref4_edge] [ref4_edge_a] to_analog",
        f"bpresent 0 present_level i='v(ref4_edge_a)*(1 - v(present_level))*1e-12/2e-12"
        f" - v(present_level)*1e-12/{tau:.6g}'",
        "cpresent present_level 0 1e-12",
        "bpresent_test present_test 0 v='v(present_level) - 0.5'",
        "apresent_bridge [present_test] [present] level_bridge",
    ]

    # vctrl window on an RC-isolated copy of vctrl
    lines += [
        f"bwindow 0 window i='(v(vctrl) - v(window))*1e-12/{WINDOW_FILTER_S:.6g}'",
        "cwindow window 0 1e-12",
        f"bbelow_test below_test 0 v='{VCTRL_MID - WINDOW_HALF} - v(window)'",
        f"babove_test above_test 0 v='v(window) - {VCTRL_MID + WINDOW_HALF}'",
        "awindow_bridge [below_test above_test] [below_window above_window] level_bridge",
    ]

    # controls: the logic's outputs, or a stimulus file
    analog_controls = ["osc_on", "clock_on", "freeze", "ac_zero", "loop_on", "preset_on",
                       "preset_sel", "helper_on"]
    codes = [f"band{i}" for i in range(5)] + [f"track{i}" for i in range(7)]
    lines.append(f".model stimulus d_source(input_file=\"{stimulus_file}\")")
    lines.append(f"astimulus [{' '.join(stimulus_names(case))}] stimulus")
    if case.logic:
        lines += logic_lines(case.library)
    lines.append(f"acontrols_bridge [{' '.join(analog_controls + codes)}] "
                 f"[{' '.join(n + '_a' for n in analog_controls + codes)}] to_analog")

    # starting state: the loop in lock with the holds at their lock values
    held = held_values(start_error)
    running = controls_at(case.controls.get("osc_on", [(0.0, 0)]), 0.0)
    ics = [f"v(amplitude)={running}", f"v(c1)={c1:.6g}", f"v(below)={vctrl:.6g}", f"v(vctrl)={vctrl:.6g}",
           f"v(err)={(case.phase_start or [(0.0, 0.0)])[0][1]:.6g}",
           f"v(window)={vctrl:.6g}", "v(present_level)=1",
           f"v(track)={case.track if case.vtrack_start is None else case.vtrack_start:.6g}"]
    for k in PHASES:
        ics += [f"v(held{k})={held[k]:.6g}", f"v(out{k})={held[k]:.6g}",
                f"v(charge{k})={held[k] - VCM:.6g}"]
    lines.append(".ic " + " ".join(ics))
    return "\n".join(lines), band, vctrl


def controls_at(levels, when):
    """A control's level at a time from its [(time, level), ...]."""
    level = 0
    for at, value in levels:
        if at <= when:
            level = value
    return level


def osc32_reset_state(restart, late_cycles=0):
    """Reset state of osc/32 that puts its rising edges on ref/4's after a restart.

    The first fall of phase 0 after a release on ref/4's edge comes about
    restart plus half an oscillator period later, c reference cycles on, and
    osc/32 must rise at its (5 - c)th clock, counted modulo four. A restart
    moved late_cycles whole reference cycles later shifts the count with it.
    """
    cycles = round((restart + OSCILLATOR_PERIOD / 2) / REFERENCE_PERIOD) + late_cycles
    clock = (4 - cycles) % 4 + 1
    return {1: 1, 2: 0, 3: 3, 4: 2}[clock]


def restart_errors(params):
    """The restart errors measured on transistors at several tank phases, s."""
    try:
        errors = [float(e) for e in params["restart_error_s"]]
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"no restart errors in {params.get('restart_error_s')!r}") from None
    if not errors or not all(math.isfinite(e) and abs(e) < REFERENCE_PERIOD / 2 for e in errors):
        raise ModelError(f"restart_error_s must give errors within half a reference cycle, not {errors}")
    return errors


def restart_index(params, state):
    """The measured restart error that divider state s restarts on, cycling through them."""
    return state % len(restart_errors(params))


def restart_delays(params, offset_s=0.0):
    """Delay from run's release to the counter's for each measured restart error.

    The delay puts the release half an oscillator period before the crossing
    at which phase 0 lands on transistors, one reference cycle after ref/4's
    edge. With the tank's phase set by phase_start the counter then starts
    exactly there, and with a running tank within one period after it.
    offset_s moves phase 0 further. Returns (delay, whole reference cycles
    that the offset added) for each error.
    """
    result = []
    for error in restart_errors(params):
        delay = REFERENCE_PERIOD + error - OSCILLATOR_PERIOD / 2 + offset_s
        cycles = 0
        while delay < GATE_S:
            delay += REFERENCE_PERIOD
            cycles += 1
        result.append((delay, cycles))
    return result


def wake_phase(params, state, delay_ps=0.0):
    """Time error, ps, at which the tank restarts so that phase 0 lands on divider state's restart error."""
    error = restart_errors(params)[restart_index(params, state)] * 1e12
    return -((delay_ps + error) % (OSCILLATOR_PERIOD * 1e12))

SAVED = ("osc_cycles", "ref_cycles", "vctrl", "c1", "offset", "err", "amplitude")


def stimulus_names(case):
    """Digital nodes that the stimulus file drives."""
    extra = ["scramble"] + [f"restart{index}" for index in range(4)]
    if case.late_restarts:
        extra.append("late_restart")
    if case.logic:
        return list(HOST_PINS) + extra
    return list(CONTROLS) + list(CODES) + extra


def logic_lines(library=None):
    """girdclk_ctrl through d_cosim, with reg_clk from a pulse source."""
    library = library or BUILD / "girdclk_ctrl_cosim.so"
    inputs = {"ref16": "ref16", "below": "below_window", "above": "above_window",
              "ref_present": "present", "flag_up": "flag_up", "flag_dn": "flag_dn",
              "reg_clk": "reg_clk"}
    outputs = {"run": "run_req"}
    half = REG_CLOCK_PERIOD_S / 2
    return [
        f"vreg_clk reg_clk_level 0 pulse(-1 1 {half:g} 10p 10p {half - 10e-12:g} {REG_CLOCK_PERIOD_S:g})",
        "areg_clk [reg_clk_level] [reg_clk] level_bridge",
        f".model ctrl d_cosim(simulation=\"{library}\" delay={LOGIC_DELAY_S:g})",
        "actrl [" + " ".join(inputs.get(name, name) for name in ctrl_vectors.pins(ctrl_vectors.INPUTS))
        + "] [" + " ".join(outputs.get(name, name) for name in ctrl_vectors.pins(ctrl_vectors.OUTPUTS))
        + "] ctrl",
    ]


def write_stimulus(path, case):
    """The stimulus file: controls, or the logic's pins with its register writes."""
    levels = {name: list(case.controls.get(name, [(0.0, 0)])) for name in CONTROLS + CODES}
    levels["scramble"] = list(case.controls.get("scramble", [(0.0, 0)]))
    if case.late_restarts:
        levels["late_restart"] = list(case.late_restarts)
    for index in range(4):
        levels[f"restart{index}"] = [(when, int(state == index)) for when, state in case.restart_states]
    if case.logic:
        for name in HOST_PINS:
            levels[name] = list(case.host.get(name, [(0.0, 0)]))
        for when, address, data in case.writes:
            # strobe across exactly one rising edge of reg_clk
            edge = (math.floor(when / REG_CLOCK_PERIOD_S - 0.5) + 1.5) * REG_CLOCK_PERIOD_S
            start, end = edge - 0.4 * REG_CLOCK_PERIOD_S, edge + 0.4 * REG_CLOCK_PERIOD_S
            bits = {"reg_en": 1, "reg_we": 1}
            bits.update({f"reg_addr{i}": (address >> i) & 1 for i in range(3)})
            bits.update({f"reg_wdata{i}": (data >> i) & 1 for i in range(8)})
            for name, bit in bits.items():
                levels[name] += [(start, bit), (end, 0)]
        for name in levels:
            levels[name].sort(key=lambda point: point[0])
    digital_source_file(path, levels, stimulus_names(case))


def control_text(case, osdi):
    vectors = " ".join(f"v({name})" for name in SAVED)
    loads = "\n".join(f"pre_osdi {path}" for path in osdi)
    logic = f"eprint {' '.join(LOGIC_EVENTS)} > logic_events.txt" if case.logic else ""
    if case.watched:
        logic += f"\neprint {' '.join(case.watched)} > watched_events.txt"
    return f"""
.options method=trap reltol={RELTOL} interp
.control
{loads}
{spice.WRDATA_SETUP}
save {vectors}
tran {case.output_step_s:.6g} {case.stop_s:.6g} 0 {case.max_step_s:.6g}
wrdata model.txt {vectors}
eprint nq1 > phi0_events.txt
{logic}
rusage time
.endc
"""


def osdi_files(logic=False):
    """The compiled Verilog-A models, refused when one, or the logic's library, has not been built."""
    paths = [BUILD / f"{name}.osdi" for name in MODEL_SOURCES]
    needed = paths + ([BUILD / "girdclk_ctrl_cosim.so"] if logic else [])
    missing = [str(p) for p in needed if not p.exists()]
    if missing:
        raise ModelError(f"{', '.join(missing)} not built: run make model")
    return paths


def run_case(params, case, folder, timeout_s=1800):
    """Run one case in folder and return its waveforms, phase 0's events and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = folder / "stimulus.txt"
    controls = dict(case.controls)
    band = nearest_band(params) if case.band is None else case.band
    for i in range(5):
        controls.setdefault(f"band{i}", [(0.0, (band >> i) & 1)])
    for i in range(7):
        controls.setdefault(f"track{i}", [(0.0, (case.track >> i) & 1)])
    case.controls = controls
    body, band, vctrl = deck_text(params, case, stimulus.name)
    write_stimulus(stimulus, case)
    osdi = osdi_files(case.logic and not case.library)
    text = f"* girdclk model: {case.label}\n{body}\n{control_text(case, osdi)}\n.end\n"
    log = spice.run(text, case.label, folder=folder, timeout_s=timeout_s)
    cpu = cpu_seconds(log)
    data = spice.read_wrdata(folder / "model.txt")
    if data["time"][-1] < case.stop_s * (1 - 1e-6):
        raise ModelError(f"{case.label} ended at {data['time'][-1]:.4e} s, not {case.stop_s:.4e} s")
    events = read_events(folder / "phi0_events.txt")
    logic = read_event_table(folder / "logic_events.txt", LOGIC_EVENTS) if case.logic else None
    watched = read_event_table(folder / "watched_events.txt", case.watched) if case.watched else None
    return {"data": data, "events": events, "cpu_s": cpu, "band": band, "vctrl": vctrl, "logic": logic,
            "watched": watched}


def cpu_seconds(log):
    found = re.findall(r"Total (?:analysis|elapsed) time \(seconds\) = ([0-9.]+)", log)
    if not found:
        raise ModelError("the run printed no analysis time")
    return float(found[0])


def read_events(path):
    """Times and levels of one digital node from eprint's listing."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"missing event listing {path}")
    times, levels = [], []
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[1] in ("0s", "1s", "Us", "0r", "1r"):
            try:
                times.append(float(parts[0]))
            except ValueError:
                continue
            levels.append(parts[1][0])
    if not times:
        raise ModelError(f"{path} holds no events")
    return np.array(times), np.array(levels)


def read_event_table(path, names):
    """Times and 0/1 levels (-1 when unknown) of several digital nodes from one eprint listing."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"missing event listing {path}")
    times, rows = [], []
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) != len(names) + 1:
            continue
        try:
            when = float(parts[0])
        except ValueError:
            continue
        if not all(len(p) == 2 and p[0] in "01U" for p in parts[1:]):
            continue
        times.append(when)
        rows.append([{"0": 0, "1": 1}.get(p[0], -1) for p in parts[1:]])
    if not times:
        raise ModelError(f"{path} holds no events")
    table = np.array(rows)
    return {"time": np.array(times), **{name: table[:, i] for i, name in enumerate(names)}}


def level_at(table, name, when):
    """A digital node's level at a time from an event table."""
    index = np.searchsorted(table["time"], when, side="right") - 1
    if index < 0:
        raise ModelError(f"no level of {name} before {when:.4e} s")
    return int(table[name][index])


def code_at(table, prefix, width, when):
    return sum(level_at(table, f"{prefix}{i}", when) << i for i in range(width))


def sampling_instants(events, data):
    """Exact times of phase 0's falls.

    Each fall is an event at the analog time point after an oscillator
    crossing, so the crossing's count is read just before the event and the
    fall is put back on the crossing itself.
    """
    times, levels = events
    falls = times[1:][(levels[1:] == "0") & (levels[:-1] == "1")]
    t = data["time"]
    cycles = data["v(osc_cycles)"]
    if np.any(np.diff(cycles) <= 0):
        raise ModelError("the oscillator's cycle count does not rise")
    falls = falls[(falls > t[0] + PHI0_EVENT_DELAY_S) & (falls <= t[-1])]
    counts = np.floor(np.interp(falls - PHI0_EVENT_DELAY_S, t, cycles) + 1e-6)
    return np.interp(counts, cycles, t)


def phase_errors(result, t_from=0.0, t_to=None):
    """Reference crossing times and phase 0's error at each, s.

    The error is the time from the reference's rising crossing to phase 0's
    fall, so a late oscillator gives a positive error, as for the
    transistors. A reference cycle with no fall, or with two, fails.
    """
    data = result["data"]
    t = data["time"]
    instants = sampling_instants(result["events"], data)
    instants = instants[(instants >= t_from) & (instants <= (t[-1] if t_to is None else t_to))]
    if instants.size < 2:
        raise ModelError(f"{instants.size} falls of phase 0 from {t_from:.4e} s")
    reference = np.interp(instants, t, data["v(ref_cycles)"])
    nearest = np.round(reference)
    if np.unique(nearest).size != nearest.size:
        raise ModelError("two falls of phase 0 in one reference cycle")
    crossings = np.interp(nearest, data["v(ref_cycles)"], t)
    return crossings, instants - crossings


# step response: the counter starts aligned before the first crossing, the step comes later
T_RUN_S = 0.75e-9
T_STEP_S = 10e-9


def step_delay(step_s, at_s):
    """Reference delay points, ps, that make phase 0 step_s later from at_s on.

    The delay eases over twice the step's size, so the reference's phase
    never runs backwards.
    """
    ramp = max(2 * abs(step_s), 20e-12)
    return [(0.0, 0.0), (at_s, 0.0), (at_s + ramp, -step_s * 1e12)]


def locked_controls():
    on = [(0.0, 1)]
    return {"osc_on": on, "clock_on": on, "loop_on": on, "run_req": [(0.0, 0), (T_RUN_S, 1)]}


def step_response(params, folder, step_s, stop_s):
    """Phase error per reference cycle after a reference phase step.

    The loop starts in lock at the static phase where the pivot's dc gain
    cancels the pump's offset, on the band nearest 10 GHz with vctrl where the
    model oscillator runs at 10 GHz, with no logic, the helper off and
    loop_on high throughout. At T_STEP_S the reference moves so that phase 0
    falls step_s later, positive when phase 0 is late. Returns the reference
    crossing times, measured from the step, and the errors, s, of every
    cycle from the first fall of phase 0 until stop_s after the step. For
    the comparison with the transistor loop, whose step comes just before
    the loop closes, settling_run follows that sequence.
    """
    case = Case(stop_s=T_STEP_S + stop_s, synced=False, controls=locked_controls(),
                ref_delay=step_delay(step_s, T_STEP_S), label="step")
    wall = time.time()
    result = run_case(params, case, folder)
    times, errors = phase_errors(result)
    print(f"step response of {step_s * 1e12:.1f} ps: {len(errors)} cycles, "
          f"{result['cpu_s']:.1f} s of CPU, {time.time() - wall:.1f} s of wall time", flush=True)
    return times - T_STEP_S, errors


def closed_loop(times, errors, step_s, frequencies=None):
    """Closed-loop phase transfer from a step response.

    times are the reference crossings measured from the step and errors the
    phase error there. The output's step response is one less the error's
    change over the step, and the transfer is the discrete-time Fourier
    transform of its differences, evaluated at frequencies (log-spaced from
    100 kHz to 300 MHz by default). The response must have settled, within
    5% of the step, by its end.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise ModelError(f"{times.shape} times against {errors.shape} errors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ModelError("step response values that are not finite")
    if not math.isfinite(step_s) or abs(step_s) < 1e-13:
        raise ModelError(f"no step to divide by: {step_s}")
    if np.any(np.diff(times) <= 0):
        raise ModelError("step response times do not rise")
    before = errors[times < 0]
    after = times >= 0
    if before.size < 3 or np.count_nonzero(after) < 64:
        raise ModelError(f"{before.size} cycles before the step and {np.count_nonzero(after)} after it")
    baseline = float(np.mean(before[-8:]))
    response = 1 - (errors[after] - baseline) / step_s
    if abs(response[0]) > 0.5:
        raise ModelError(f"the first cycle after the step already shows {response[0]:.2f} of it")
    if abs(response[-8:].mean() - 1) > 0.05:
        raise ModelError(f"the step response ends at {response[-8:].mean():.3f} of the step, not settled")
    # treat the last cycles as settled, so the transform sees a clean end
    impulse = np.diff(np.concatenate(([0.0], response)))
    impulse[-1] += 1 - response[-1]
    when = times[after]
    if frequencies is None:
        frequencies = np.logspace(5, math.log10(300e6), 400)
    frequencies = np.asarray(frequencies, dtype=float)
    transfer = np.exp(-2j * np.pi * np.outer(frequencies, when)) @ impulse
    # remove the half cycle of sampling delay that the transform adds
    transfer *= np.exp(2j * np.pi * frequencies * when[0])
    return frequencies, transfer


def bandwidth_peaking(frequencies, transfer):
    """-3 dB bandwidth of |h|, Hz, and its largest value, dB.

    The bandwidth is where |h| first falls through 1/sqrt(2) above its
    peak, interpolated in log frequency. A transfer that starts away from
    unity, or never falls through -3 dB, fails.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(transfer))
    if frequencies.ndim != 1 or frequencies.shape != magnitude.shape or frequencies.size < 10:
        raise ModelError("a transfer of fewer than ten points or of mismatched shape")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(magnitude))):
        raise ModelError("transfer values that are not finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ModelError("transfer frequencies must be positive and rising")
    if abs(magnitude[0] - 1) > 0.05:
        raise ModelError(f"|h| is {magnitude[0]:.3f} at {frequencies[0]:.3g} Hz, not unity")
    peak = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[peak:] < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ModelError("|h| never falls 3 dB below unity")
    k = peak + below[0]
    level = 20 * np.log10(magnitude[k - 1:k + 1])
    logf = np.log10(frequencies[k - 1:k + 1])
    bandwidth = 10 ** (logf[0] + (-3.0103 - level[0]) * (logf[1] - logf[0]) / (level[1] - level[0]))
    return float(bandwidth), float(20 * math.log10(magnitude[peak]))


# settling run: preset, restart, step and close, as the transistor loop does
T_PUMP_ON_S = 0.5e-9
T_SETTLE_STEP_S = 15e-9
T_CLOSE_S = 16e-9


def settling_track(params, band):
    """Tracking code nearest to putting the model oscillator on 10 GHz at mid-range on band."""
    gain = params["track_hz_per_code"]
    if abs(gain) < 1e3:
        raise ModelError(f"tracking gain of {gain} Hz a code")
    error = frequency(params, band, VCTRL_MID) - TARGET_HZ
    return int(min(max(TRACK_MID - round(error / gain), 0), TRACK_CODES - 1))


def settling_run(params, folder, step_s, stop_s=400e-9, sign=None):
    """Phase error per reference cycle from the moment the loop closes, s.

    The run follows the transistor loop: the band nearest 10 GHz, the
    tracking code that puts the model oscillator nearest 10 GHz at
    mid-range, vpreset at mid-range until T_CLOSE_S, the pump on from
    T_PUMP_ON_S, and at T_SETTLE_STEP_S a reference step that puts phase 0
    step_s from its crossing, late when the loop's vctrl lies at or below
    mid-range and early above it, or with the sign of sign where it is given,
    to repeat a transistor run. There is no logic and the helper is off.
    Returns the reference crossing times measured from the close and their
    errors, from the close to stop_s after it.
    """
    band = nearest_band(params)
    track = settling_track(params, band)
    vctrl = lock_vctrl(params, band, track)
    if sign is None:
        signed = abs(step_s) if vctrl <= VCTRL_MID else -abs(step_s)
    else:
        signed = math.copysign(abs(step_s), sign)
    on = [(0.0, 1)]
    controls = {"osc_on": on, "clock_on": on, "loop_on": [(0.0, 0), (T_PUMP_ON_S, 1)],
                "preset_on": [(0.0, 1), (T_CLOSE_S, 0)], "run_req": [(0.0, 0), (T_RUN_S, 1)]}
    case = Case(stop_s=T_CLOSE_S + stop_s, band=band, track=track, vctrl_start=VCTRL_MID,
                synced=False, controls=controls, start_error_s=0.0,
                ref_delay=step_delay(signed, T_SETTLE_STEP_S), label="settling")
    wall = time.time()
    result = run_case(params, case, folder)
    times, errors = phase_errors(result, t_from=T_CLOSE_S)
    print(f"settling run at band {band}, tracking code {track}, 10 GHz at {vctrl:.3f} V, "
          f"step {signed * 1e12:+.1f} ps: {len(errors)} cycles, drift {drift(errors) * 1e12:.3f} ps "
          f"over the last 20, start error {start_error(errors) * 1e12:.2f} ps, "
          f"{result['cpu_s']:.1f} s of CPU, {time.time() - wall:.1f} s of wall time", flush=True)
    return times - T_CLOSE_S, errors


# runs with the logic
RESET_RELEASE_S = 50e-9
# the tracking search's seven settle waits of 48 loop-clock cycles, which move every close
TRACK_SETTLE_S = 7 * 48 * 16 / REFERENCE_HZ
COLD_START_S = 17e-6 + TRACK_SETTLE_S
LOCK_CFG = 0x45
LOCK_CFG_AT_S = 200e-9


def divider_states(state):
    """Starting states of every divider, the counter at its state 2s + 1 of eight."""
    if state not in range(4):
        raise ModelError(f"divider state {state} outside 0 to 3")
    return {"counter": 2 * state + 1, "ref4": state, "ref16": state, "osc32": state}


def logic_case(params, stop_s, state=0, label="logic", **fields):
    """A run with the logic from reset, C1 empty and every divider from state.

    LOCK_CFG is written for lock after 32 clear cycles instead of 256, and
    loss of lock after 16 flagged cycles as at reset, so that runs reach lock
    2.9 us sooner.
    """
    host = fields.pop("host", {})
    host.setdefault("rst_n", [(0.0, 0), (RESET_RELEASE_S, 1)])
    fields.setdefault("writes", [(LOCK_CFG_AT_S, ctrl_vectors.ADDRESSES["LOCK_CFG"], LOCK_CFG)])
    fields.setdefault("restart_states", [(0.0, state)])
    return Case(stop_s=stop_s, logic=True, host=host, states=divider_states(state),
                vctrl_start=0.0, c1_start=0.0, start_error_s=0.0, label=label, **fields)


def rises(table, name, t_from=0.0, t_to=None):
    """Times of a digital node's rises from an event table."""
    times, levels = table["time"], table[name]
    found = times[1:][(levels[1:] == 1) & (levels[:-1] != 1)]
    found = found[found > t_from]
    return found if t_to is None else found[found <= t_to]


def first_rise(table, name, after=0.0):
    """Time of the first rise of a digital node after a time, or None."""
    found = rises(table, name, after)
    return float(found[0]) if found.size else None


def lock_summary(result, t_from, label, t_to=None):
    """Lock and phase figures of a logic run from t_from to t_to or its end."""
    table = result["logic"]
    end = float(result["data"]["time"][-1]) if t_to is None else t_to
    _, errors = phase_errors(result, t_from, end)
    locked_at = first_rise(table, "lock")
    falls = table["time"][1:][(table["lock"][1:] == 0) & (table["lock"][:-1] == 1)]
    falls = falls[falls <= end]
    locked = level_at(table, "lock", end) == 1 and (locked_at is None or not np.any(falls > locked_at))
    point = lock_point(errors)
    summary = {
        "locked": bool(locked),
        "lock_time_s": locked_at,
        "band": code_at(table, "band", 5, end),
        "track": code_at(table, "track", 7, end),
        "closed_s": first_rise(table, "loop_on"),
        "lock_point_s": point,
        "worst_error_s": float(np.max(np.abs(errors - point))),
        "drift_s": drift(errors),
        "vctrl_v": float(result["data"]["v(vctrl)"][-1]),
        "cpu_s": result["cpu_s"],
    }
    when = "never" if locked_at is None else f"at {locked_at * 1e6:.2f} us"
    print(f"{label}: {'locked' if locked else 'not locked'} ({when}), band {summary['band']}, "
          f"tracking code {summary['track']}, vctrl {summary['vctrl_v']:.3f} V, "
          f"worst error {summary['worst_error_s'] * 1e12:.2f} ps from the lock point "
          f"{point * 1e12:.2f} ps after {t_from * 1e6:.2f} us, {result['cpu_s']:.1f} s of CPU", flush=True)
    return summary


def cold_start(params, folder, divider_state=0, stop_s=COLD_START_S):
    """Calibration and lock from reset, every divider from divider_state.

    The logic calibrates the band and tracking code, closes the loop and
    counts to lock. Returns whether the loop locked and stayed locked, when,
    its codes, and its worst distance from the final lock point once the
    logic reported lock.
    """
    case = logic_case(params, stop_s, divider_state, label=f"cold_start{divider_state}")
    result = run_case(params, case, folder)
    locked_at = first_rise(result["logic"], "lock")
    t_from = locked_at if locked_at is not None else stop_s - 2e-6
    return lock_summary(result, t_from, f"cold start from divider state {divider_state}")


# drift: calibrate at one extreme, ramp to the other after the loop closes
DRIFT_RAMP_S = 1e-6
DRIFT_HOLD_S = 1e-6
DRIFT_START_S = 16.3e-6 + TRACK_SETTLE_S
DRIFT_FAST_FORWARD_S = (15.6e-6 + TRACK_SETTLE_S, 16.2e-6 + TRACK_SETTLE_S)
# ac_zero's release after the loop closes, with room
CLOSE_MARGIN_S = 0.25e-6


def drift_case(params, folder, calibrate, run, delay_s=0.0):
    """Calibrate at one (temperature, vcc) and run at another.

    The logic calibrates at calibrate, and once the loop has closed and run
    0.5 us, temperature and vcc ramp to run over DRIFT_RAMP_S and stay there
    DRIFT_HOLD_S. Before the ramp the ac paths' settling is fast-forwarded,
    as for the wake. The ramp is far faster than a die warms but far slower
    than the loop, so the loop sees it as a static frequency change carried
    by vctrl. A calibration that closes the loop later than usual, after an
    end-of-range check window, is run once more with everything after it
    moved by delay_s. Returns the lock summary from the start of the ramp.
    """
    (temp_a, vcc_a), (temp_b, vcc_b) = calibrate, run
    forward = [when + delay_s for when in DRIFT_FAST_FORWARD_S]
    start = DRIFT_START_S + delay_s
    stop = start + DRIFT_RAMP_S + DRIFT_HOLD_S
    temperature = [(0.0, temp_a), (start, temp_a), (start + DRIFT_RAMP_S, temp_b)]
    scale = [(0.0, 1.0)]
    scale_window(scale, *forward, FAST_FORWARD)
    case = logic_case(params, stop, 0, label="drift", temperature=temperature, vcc=vcc_a, scale=scale,
                      vcc_ramp=[(0.0, vcc_a), (start, vcc_a), (start + DRIFT_RAMP_S, vcc_b)])
    result = run_case(params, case, folder)
    closed = first_rise(result["logic"], "loop_on")
    if closed is None:
        raise ModelError(f"the loop never closed in {stop * 1e6:.1f} us")
    if closed > forward[0] - CLOSE_MARGIN_S:
        if delay_s:
            raise ModelError(f"the loop closed at {closed * 1e6:.2f} us, after the moved fast-forward")
        later = closed + CLOSE_MARGIN_S - DRIFT_FAST_FORWARD_S[0]
        print(f"the loop closed at {closed * 1e6:.2f} us, so the case runs again {later * 1e6:.2f} us later",
              flush=True)
        return drift_case(params, folder, calibrate, run, later)
    return lock_summary(result, start, f"drift from {temp_a:g} C, {vcc_a:g} V to {temp_b:g} C, {vcc_b:g} V")


# wake: standbys after lock, each followed by a wake and its measurement
WAKE_FIRST_S = 16.8e-6 + TRACK_SETTLE_S
WAKE_FROM_S = 300e-9
WAKE_WINDOW_S = 1.2e-6
AFTER_RELEASE_S = 300e-9
LONG_STANDBY_S = 2.05e-6
SCALE_MARGIN_S = 100e-9
STANDBYS = (1e-6, 20e-6, 10e-3)

# The ac paths settle over microseconds, so before each standby their bias is
# sped up FAST_FORWARD times for FAST_FORWARD_S, and the lock point that the
# wake is judged against is the settled one.
FAST_FORWARD = 80.0
FAST_FORWARD_S = 0.25e-6
FIRST_FAST_FORWARD_S = (15.6e-6 + TRACK_SETTLE_S, 16.6e-6 + TRACK_SETTLE_S)
SETTLE_GAP_S = 50e-9


def simulated_standby(standby_s):
    """Simulated length of a standby: itself up to 2 us, else LONG_STANDBY_S.

    The logic counts 156 loop-clock cycles (2.0 us) as long, so a standby
    shortened to LONG_STANDBY_S is still long to it.
    """
    return standby_s if standby_s <= 2e-6 else LONG_STANDBY_S


def scale_window(scale, start, stop, level):
    scale += [(start, 1.0), (start + 1e-9, level), (stop - 1e-9, level), (stop, 1.0)]


def wake_schedule(states, standbys, delay_s=0.0):
    """Standby pin, leakage scale, scramble and restart state of a run of wakes, and each wake's time.

    While the logic is in standby, the leakage scale is raised so that C1,
    the hold nodes and the ac paths' bias move exactly as over the whole
    standby: its integral over the simulated standby equals the real one.
    Between wakes it fast-forwards the ac paths' settling. The scramble
    pulse in the middle of a standby puts the counter and osc/32 into the
    case's state, and the tank restarts so that phase 0 lands on the case's
    restart error.
    """
    standby = [(0.0, 0)]
    scale = [(0.0, 1.0)]
    scale_window(scale, *(when + delay_s for when in FIRST_FAST_FORWARD_S), FAST_FORWARD)
    scramble = [(0.0, 0)]
    chosen = [(0.0, 0)]
    wakes = []
    when = WAKE_FIRST_S + delay_s
    for state in states:
        for real in standbys:
            length = simulated_standby(real)
            standby += [(when, 1), (when + length, 0)]
            chosen.append((when, state))
            if real > length:
                level = 1 + (real - length) / (length - 2 * SCALE_MARGIN_S)
                scale_window(scale, when + SCALE_MARGIN_S, when + length - SCALE_MARGIN_S, level)
            scramble += [(when + length / 2, 1), (when + length / 2 + 5e-9, 0)]
            wakes.append((state, real, when + length))
            settled = when + length + WAKE_FROM_S + WAKE_WINDOW_S
            scale_window(scale, settled, settled + FAST_FORWARD_S, FAST_FORWARD)
            when = settled + FAST_FORWARD_S + SETTLE_GAP_S
    return standby, scale, scramble, chosen, wakes, when


def wake_cases(params, folder, states=(0, 1, 2, 3), standbys=STANDBYS, delay_s=0.0):
    """Worst phase error from 300 ns after wake, for each divider state and standby.

    One run calibrates and locks from reset, then enters and leaves standby
    once for each pair, in order, with the logic sequencing freeze, the
    pumps, run and the oscillator. C1 leaks at c1_leak_v_per_s and the hold
    nodes at hold_leak_v_per_s through each standby, at the corner's
    temperature. Standbys over 2 us are simulated as LONG_STANDBY_S with the
    leakage and the ac paths' bias sped up so that they move exactly as over
    the whole standby, and the logic still counts them as long. Before each
    standby the ac paths' microsecond settling is fast-forwarded, so each
    wake starts from a settled lock. State s sets
    the dividers' state in standby and the tank's phase at wake, so that
    phase 0 restarts at the s-th restart error measured on transistors,
    counted modulo their number. The error is measured from 300 ns to
    1.5 us after the standby pin falls, against the lock point of the 20
    cycles before the standby. After a long standby that window must run
    300 ns past ac_zero's release, or the case fails. A calibration that
    closes the loop later than usual is run once more with every standby
    moved by delay_s. Returns {(state, standby_s): worst error, s}, the cold start's lock
    summary up to the first standby, and the run's CPU seconds.
    """
    pin, scale, scramble, chosen, wakes, stop = wake_schedule(states, standbys, delay_s)
    phase = [(0.0, 0.0)] + [(when, wake_phase(params, state)) for when, state in chosen[1:]]
    case = logic_case(params, stop, 0, label="wake", host={"standby": pin}, scale=scale,
                      controls={"scramble": scramble}, restart_states=chosen, phase_start=phase)
    result = run_case(params, case, folder)
    table = result["logic"]
    closed = first_rise(table, "loop_on")
    forward = FIRST_FAST_FORWARD_S[0] + delay_s
    first = WAKE_FIRST_S + delay_s
    if closed is not None and closed > forward - CLOSE_MARGIN_S and not delay_s:
        later = closed + CLOSE_MARGIN_S - FIRST_FAST_FORWARD_S[0]
        print(f"the loop closed at {closed * 1e6:.2f} us, so the wakes run again {later * 1e6:.2f} us later",
              flush=True)
        return wake_cases(params, folder, states, standbys, later)
    if closed is None or closed > forward - CLOSE_MARGIN_S or level_at(table, "lock", first) != 1:
        raise ModelError(f"the loop closed at {closed} s and had not locked when the first standby "
                         f"began at {first * 1e6:.2f} us")
    # the cold start's figures stop where the fast-forward begins, if it begins after lock
    locked = first_rise(table, "lock")
    cold = lock_summary(result, locked, "cold start from divider state 0",
                        forward if forward - locked > 40 * REFERENCE_PERIOD else first)
    worst = {}
    for state, real, woke in wakes:
        entered = woke - simulated_standby(real)
        end = woke + WAKE_FROM_S + WAKE_WINDOW_S
        released = zero_release(table, woke, end)
        _, before = phase_errors(result, entered - 20.5 * REFERENCE_PERIOD, entered)
        _, errors = phase_errors(result, woke + WAKE_FROM_S, end)
        if errors.size < 20:
            raise ModelError(f"only {errors.size} cycles measured after the wake at {woke * 1e6:.2f} us")
        worst[(state, real)] = float(np.max(np.abs(errors - lock_point(before, 20))))
        shortened = "" if simulated_standby(real) == real else (
            f" (simulated as {simulated_standby(real) * 1e6:.2f} us with the leakage scaled to {real:g} s)")
        release = "no ac_zero" if released is None else f"ac_zero released {(released - woke) * 1e9:.0f} ns after wake"
        print(f"wake from a {real:g} s standby{shortened}, divider state {state}, {release}: "
              f"worst error {worst[(state, real)] * 1e12:.2f} ps from {WAKE_FROM_S * 1e9:.0f} ns "
              f"to {(WAKE_FROM_S + WAKE_WINDOW_S) * 1e9:.0f} ns after wake", flush=True)
    print(f"wake run: {result['cpu_s']:.1f} s of CPU", flush=True)
    return worst, cold, result["cpu_s"]


def zero_release(table, woke, end):
    """Time at which ac_zero falls after a wake, or None when the wake never raised it.

    The window must run AFTER_RELEASE_S past the fall, because the ac paths hold whatever error
    is left at the release. A release too late for that, or none at all, fails.
    """
    times, levels = table["time"], table["ac_zero"]
    inside = (times > woke) & (times <= end)
    if level_at(table, "ac_zero", woke) != 1 and not np.any(levels[inside] == 1):
        return None
    falls = times[1:][(levels[1:] == 0) & (levels[:-1] == 1)]
    falls = falls[falls > woke]
    if falls.size == 0 or falls[0] + AFTER_RELEASE_S > end:
        when = "never fell" if falls.size == 0 else f"fell {(falls[0] - woke) * 1e9:.0f} ns"
        raise ModelError(f"ac_zero {when} after the wake at {woke * 1e6:.2f} us, "
                         f"less than {AFTER_RELEASE_S * 1e9:.0f} ns before the window's end")
    return float(falls[0])


def wake(params, folder, divider_state, standby_s):
    """Worst phase error from 300 ns after one wake, s; see wake_cases, which runs every pair at once."""
    worst, _, _ = wake_cases(params, folder, (divider_state,), (standby_s,))
    return worst[(divider_state, standby_s)]


# close with a frequency error, or on a false zero
FALSE_ZERO_BUILD = {"WINDOW_CYCLES": 16, "PRESET_CYCLES": 16, "TRACK_SETTLE_CYCLES": 10, "RELOCK_FLAGS": 128}
FALSE_ZERO_CLOSE_S = 4.788e-6
FALSE_ZERO_AFTER_S = 3.5e-6
CLOSE_STEP_HZ = 5e6
CLOSE_STEP_BEFORE_S = 40e-9
LATE_WINDOW_S = (-150e-9, 500e-9)
HELPER_NODES = ("ref4", "ref16", "osc32", "flag_up", "flag_dn")
LOOP_CYCLE_S = 16 * REFERENCE_PERIOD
END_CYCLES = 32
FALSE_ZERO_VARIANTS = ("step", "late")


def osc32_offsets(result, t_from=0.0, t_to=None):
    """Times of osc/32's rises and how far each comes after the nearest rise of ref/4, s.

    Both dividers fire at the first time point after their clock's crossing,
    so each rise is put back on that crossing: osc/32's on the last fall of
    phase 0 before it, and ref/4's on the reference's rising crossing. The
    distance is positive when osc/32 is late.
    """
    table = result.get("watched")
    if table is None or "osc32" not in table or "ref4" not in table:
        raise ModelError("no osc32 and ref4 events to compare")
    data = result["data"]
    t, cycles = data["time"], data["v(ref_cycles)"]
    osc = rises(table, "osc32", t_from, t_to)
    ref = rises(table, "ref4")
    if osc.size == 0 or ref.size < 2:
        raise ModelError(f"{osc.size} rises of osc/32 and {ref.size} of ref/4 from {t_from:.4e} s")
    if np.any(np.diff(cycles) <= 0):
        raise ModelError("the reference's cycle count does not rise")
    crossings = np.interp(np.floor(np.interp(ref, t, cycles) + 1e-6), cycles, t)
    instants = sampling_instants(result["events"], data)
    index = np.searchsorted(instants, osc) - 1
    if np.any(index < 0):
        raise ModelError("a rise of osc/32 with no fall of phase 0 before it")
    falls = instants[index]
    nearest = crossings[np.argmin(np.abs(falls[:, None] - crossings[None, :]), axis=1)]
    return osc, falls - nearest


def flagged_cycles(table, t_from, t_to):
    """Whole loop-clock cycles from t_from to t_to, and how many saw flag_up, flag_dn and either set."""
    edges = rises(table, "ref16", t_from, t_to)
    if edges.size < 2:
        raise ModelError(f"{edges.size} loop-clock edges from {t_from:.4e} to {t_to:.4e} s")
    seen = {}
    for flag in ("flag_up", "flag_dn"):
        set_at = rises(table, flag, edges[0], edges[-1])
        high = np.array([level_at(table, flag, edge) == 1 for edge in edges[:-1]])
        seen[flag] = high | (np.histogram(set_at, bins=edges)[0] > 0)
    return {"cycles": edges.size - 1, "flag_up": int(np.count_nonzero(seen["flag_up"])),
            "flag_dn": int(np.count_nonzero(seen["flag_dn"])),
            "flagged": int(np.count_nonzero(seen["flag_up"] | seen["flag_dn"]))}


def false_zero_case(params, folder, variant, library, delay_s=0.0):
    """One close with the logic, on a frequency error (step) or on a false zero (late).

    The short build calibrates from reset and closes the loop at
    FALSE_ZERO_CLOSE_S. For step the reference moves up by CLOSE_STEP_HZ,
    40 MHz at the oscillator, CLOSE_STEP_BEFORE_S before the pumps turn on,
    so the loop closes with the oscillator that far below its target. For
    late the closing restart releases the counter and osc/32 one reference
    cycle late, so phase 0 lands on a crossing while osc/32 rises one
    reference cycle after ref/4. The run stops FALSE_ZERO_AFTER_S after the
    close. A calibration that closes elsewhere, after an end-of-range check
    window, is run once more with the step or late window moved by delay_s.
    """
    close = FALSE_ZERO_CLOSE_S + delay_s
    stop = close + FALSE_ZERO_AFTER_S
    fields = {}
    if variant == "step":
        fields["ref_step"] = (close - CLOSE_STEP_BEFORE_S, CLOSE_STEP_HZ)
    elif variant == "late":
        fields["late_restarts"] = [(0.0, 0), (close + LATE_WINDOW_S[0], 1), (close + LATE_WINDOW_S[1], 0)]
    else:
        raise ModelError(f"no false-zero variant {variant!r}")
    case = logic_case(params, stop, 0, label=f"false_zero_{variant}", watched=HELPER_NODES,
                      library=str(Path(library).resolve()), **fields)
    result = run_case(params, case, Path(folder) / variant)
    table = result["logic"]
    closed = first_rise(table, "loop_on")
    if closed is None:
        raise ModelError(f"the loop never closed in {stop * 1e6:.2f} us")
    if abs(closed - close) > LOOP_CYCLE_S / 2:
        if delay_s:
            raise ModelError(f"the loop closed at {closed * 1e6:.3f} us, not at the moved {close * 1e6:.3f} us")
        later = closed - FALSE_ZERO_CLOSE_S
        print(f"the loop closed at {closed * 1e6:.3f} us, so the {variant} case runs again "
              f"{later * 1e9:.0f} ns later", flush=True)
        return false_zero_case(params, folder, variant, library, later)
    return false_zero_summary(result, closed, stop, variant)


def false_zero_summary(result, closed, stop, variant):
    """Lock, restarts, osc/32 against ref/4 and the helper's flags at the end of one close."""
    table, watched = result["logic"], result["watched"]
    locked_at = rises(table, "lock", closed)
    falls = table["time"][1:][(table["lock"][1:] == 0) & (table["lock"][:-1] == 1)]
    held = locked_at.size > 0 and not np.any(falls > locked_at[0]) and level_at(table, "lock", stop) == 1
    restarts = table["time"][1:][(table["run_req"][1:] == 0) & (table["run_req"][:-1] == 1)]
    restarts = restarts[restarts > closed]
    # judge the last END_CYCLES whole loop-clock cycles
    edges = rises(watched, "ref16", closed, stop)[-END_CYCLES - 1:]
    _, offsets = osc32_offsets(result, edges[0], edges[-1])
    flags = flagged_cycles(watched, edges[0] - LOOP_CYCLE_S / 2, edges[-1])
    summary = {
        "locked": bool(held),
        "lock_after_close_s": float(locked_at[0] - closed) if locked_at.size else None,
        "restarts": int(restarts.size),
        "first_restart_after_close_s": float(restarts[0] - closed) if restarts.size else None,
        "osc32_end_s": float(np.mean(offsets)),
        "cycles": flags["cycles"],
        "flagged_cycles": flags["flagged"],
        "flag_up_cycles": flags["flag_up"],
        "flag_dn_cycles": flags["flag_dn"],
        "band": code_at(table, "band", 5, stop),
        "track": code_at(table, "track", 7, stop),
        "vctrl_v": float(result["data"]["v(vctrl)"][-1]),
        "cpu_s": result["cpu_s"],
    }
    when = ("never" if summary["lock_after_close_s"] is None
            else f"{summary['lock_after_close_s'] * 1e6:.2f} us after the close")
    restart = ("no restart" if not restarts.size else
               f"{restarts.size} restart(s), the first {summary['first_restart_after_close_s'] * 1e6:.2f} us "
               "after the close")
    print(f"false zero, {variant}: {'locked and held' if held else 'not locked'} (lock {when}), {restart}, "
          f"osc/32 {summary['osc32_end_s'] * 1e12:.0f} ps after ref/4 over the last {flags['cycles']} "
          f"loop-clock cycles, up flagged in {flags['flag_up']} and down in {flags['flag_dn']} of them, "
          f"band {summary['band']}, tracking code {summary['track']}, vctrl {summary['vctrl_v']:.3f} V, "
          f"{result['cpu_s']:.1f} s of CPU", flush=True)
    return summary


def false_zero_cases(params, folder, variants=FALSE_ZERO_VARIANTS):
    """Both closes of false_zero_case on a short build of the logic made in folder."""
    from girdclk import logic

    folder = Path(folder)
    library = logic.build(folder / "build", FALSE_ZERO_BUILD)
    return {variant: false_zero_case(params, folder, variant, library) for variant in variants}
# power-up and recalibration: reset 100 ns after power-up with vtrack at 0 V, then CTRL 0x09 once locked
POWER_UP_RESET_S = 100e-9
RECALIBRATION_HOLD_S = 100e-6
RECALIBRATION_STOP_S = 165e-6
RECALIBRATION_TIMEOUT_S = 4800


def calibration_closes(table):
    """Times at which a calibration closes the loop: loop_on rising with the preset still held.

    A relock or a wake raises loop_on with the preset off, so neither counts.
    """
    for name in ("time", "loop_on", "preset_on"):
        if name not in table:
            raise ModelError(f"an event table without {name}")
    times, loop_on = table["time"], table["loop_on"]
    if times.size < 2 or np.any(np.diff(times) < 0):
        raise ModelError("an event table whose times do not rise")
    rising = np.nonzero((loop_on[1:] == 1) & (loop_on[:-1] != 1))[0] + 1
    return [float(times[i]) for i in rising if table["preset_on"][i] == 1]


def lock_held(table, since, until):
    """Whether lock is high at until and has stayed high since it first rose after since, and that rise.

    A lock already high at since counts as rising there.
    """
    if "lock" not in table or "time" not in table:
        raise ModelError("an event table without lock")
    if not until > since:
        raise ModelError(f"lock judged from {since:.4e} s to {until:.4e} s")
    rose = since if level_at(table, "lock", since) == 1 else first_rise(table, "lock", since)
    if rose is None or rose > until:
        return False, None
    times, levels = table["time"], table["lock"]
    falls = times[1:][(levels[1:] == 0) & (levels[:-1] == 1)]
    held = level_at(table, "lock", until) == 1 and not np.any((falls > rose) & (falls <= until))
    return bool(held), rose


def mid_range_codes(params, band):
    """Band nearest 10 GHz at mid-range vctrl, and the tracking code that puts band there.

    The code is not clipped to 0 to 127, so that a band too far off still shows its error.
    """
    gain = params["track_hz_per_code"]
    if abs(gain) < 1e3:
        raise ModelError(f"tracking gain of {gain} Hz a code")
    error = frequency(params, band, VCTRL_MID) - TARGET_HZ
    return nearest_band(params), TRACK_MID - round(error / gain)


def worst_code_error(errors):
    """The error of largest magnitude, with its sign."""
    errors = list(errors)
    if not errors or not all(isinstance(e, int) for e in errors):
        raise ModelError(f"code errors {errors!r}")
    return max(errors, key=abs)


def calibration_figures(params, result, closed, until, label):
    """Codes, vctrl at lock and lock held for one calibration that closed the loop at closed."""
    table = result["logic"]
    data = result["data"]
    band = code_at(table, "band", 5, closed)
    track = code_at(table, "track", 7, closed)
    band_mid, track_mid = mid_range_codes(params, band)
    held, rose = lock_held(table, closed, until)
    vctrl = None if rose is None else float(np.interp(rose, data["time"], data["v(vctrl)"]))
    try:
        expected = f"{lock_vctrl(params, band, track):.3f} V"
    except ModelError:
        expected = "no vctrl from 0 to 1.2 V"
    when = "never" if rose is None else f"at {rose * 1e6:.2f} us, vctrl {vctrl:.3f} V"
    print(f"{label}: closed at {closed * 1e6:.2f} us on band {band} against {band_mid} and tracking code "
          f"{track} against {track_mid}, 10 GHz at {expected} on these codes; lock {when}, "
          f"{'held' if held else 'not held'} to {until * 1e6:.2f} us", flush=True)
    return {"closed_s": closed, "band": band, "band_error": band - band_mid, "track": track,
            "track_error": track - track_mid, "lock_s": rose, "vctrl_v": vctrl, "held": held}


def recalibration_case(params, folder, stop_s=RECALIBRATION_STOP_S):
    """Power-up calibration, then a recalibration from lock, and lock 100 us after its close.

    vtrack starts at 0 V and reset is released 100 ns after power-up. The
    logic runs with its own parameters and reset LOCK_CFG, and its host
    writes CTRL 0x09 (calibrate, tracking enabled) once STATUS shows lock.
    The power-up calibration's lock must hold until the recalibration
    starts, and the recalibration's from its first rise to 100 us after its
    close. Returns both calibrations' figures, None for a recalibration
    that never closed, and the run's CPU seconds.
    """
    host = {"rst_n": [(0.0, 0), (POWER_UP_RESET_S, 1)]}
    host.update({f"host_case{bit}": [(0.0, ctrl_vectors.HOST_CASES["recalibrate"] >> bit & 1)]
                 for bit in range(3)})
    case = logic_case(params, stop_s, 0, label="recalibration", host=host, writes=[],
                      vtrack_start=VTRACK_POWER_UP)
    # The run takes 22 to 25 CPU minutes, more on a loaded machine.
    result = run_case(params, case, folder, timeout_s=RECALIBRATION_TIMEOUT_S)
    table = result["logic"]
    end = float(result["data"]["time"][-1])

    # power-up calibration, judged up to the recalibration's start
    closes = calibration_closes(table)
    if not closes:
        raise ModelError(f"the power-up calibration never closed the loop in {stop_s * 1e6:.0f} us")
    restarts = table["time"][1:][(table["osc_on"][1:] == 0) & (table["osc_on"][:-1] == 1)]
    restarts = restarts[restarts > closes[0]]
    until = float(restarts[0]) - 1e-9 if restarts.size else end
    power_up = calibration_figures(params, result, closes[0], until, "power-up calibration")

    # recalibration, judged 100 us after its close
    recalibration = None
    if len(closes) > 1 and closes[1] + RECALIBRATION_HOLD_S <= end:
        recalibration = calibration_figures(params, result, closes[1], closes[1] + RECALIBRATION_HOLD_S,
                                            "recalibration")
    else:
        print(f"no recalibration closed the loop 100 us before the run's end at {end * 1e6:.1f} us", flush=True)
    vctrl_end = float(result["data"]["v(vctrl)"][-1])
    print(f"recalibration run: lock {level_at(table, 'lock', end)} and vctrl {vctrl_end:.3f} V at its end, "
          f"{result['cpu_s']:.1f} s of CPU", flush=True)
    return power_up, recalibration, result["cpu_s"]


STEP_S = 20e-12
STEP_STOP_S = 600e-9
DRIFT_EXTREMES = ((-40.0, 2.375), (105.0, 2.625))
