#!/usr/bin/env python3
"""Frequency helper bench."""

import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girdclk import spice  # noqa: E402
from girdclk.measure import MeasureError, crossings  # noqa: E402

PERIOD = 800e-12
EDGE = 30e-12
VCM = 0.6
STEP_PS = 2
# Against a 2 ps largest step, 10 ps moved the skews by less than 0.5 ps and ran 3.6 times faster.
LARGEST_STEP_PS = 10
CAPTURE_RANGE_PS = 200.0
PUMP_VCTRL = 0.625

# delay of the stand-in's inverter, taken off its source so that phi0 lands on the lock point
STANDIN_DELAY = 30e-12

# The ref dividers leave reset between the squarer edges of crossings 2 and 3, so ref/4 rises
# on crossings 5, 9, 13 and so on. A run request made 1.6 ns ahead of crossing n (n = 1 mod 4)
# is taken by that ref/4 edge. The counter's first falling edge comes about 1.5 ns after
# crossing n, so the stand-in's first falling edge sits on crossing n + 2.
DIVIDER_RELEASE = 2.2e-9
REQUEST_LEAD = 1.6e-9
FIRST_EDGE = 2

# restart run with a short burst, 200 ns of standby and the judged restart
FIRST_RUN = 9
FIRST_STOP = 18
RESTART = 269
RESTART_CYCLES = 10
SETTLED_CYCLES = 6
FLAG_CYCLES = 20

# dead-zone runs that ramp the offset one way after two settled cycles
SWEEP_RUN = 9
SWEEP_HOLD = 18
OFFSET_START = 50e-12
OFFSET_END = 220e-12
OFFSET_STEP = 1.25e-12

# restart runs of the real counter and converter 0 at four tank phases
TANK_HZ = 10e9
TANK_PHASES = (0.0, 25e-12, 50e-12, 75e-12)
# The request comes after the dividers leave reset and well ahead of crossing 5's ref/4 edge.
RESTART_REQUEST = 5
RESTART_LEAD = 0.6e-9
RESTART_FALLS = 3
RESTART_LOOK = 3.6e-9
RESTART_STEP_PS = 4

CIRCUIT = """
* supplies and bias
vdd vdd 0 {{vdd}}
vvcm vcm 0 {vcm}
ibias vdd ibias 20u

* reference: 600 mV peak behind 50 ohm into the on-chip termination
vsource source 0 sin({vcm} 0.6 1.25g)
rsource source ref 50
xterm ref vcm 0 rppd w=4u l=0.5u

* controls through kit buffers for real edges
vdiv_rst div_rst_src 0 pwl({div_rst})
xdiv_rst div_rst div_rst_src vdd 0 sg13g2_buf_1
vrun run_src 0 pwl({run_in})
xrun run_in run_src vdd 0 sg13g2_buf_1
vclear clear_src 0 pwl({flag_clear})
xclear flag_clear clear_src vdd 0 sg13g2_buf_1

* reference path
xsquarer ref ref_square vdd vdd 0 ref_squarer
xref4 ref_square div_rst ref4 vdd 0 tspc_div4
xref16 ref4 div_rst ref16 vdd 0 tspc_div4
xlogic ref16_n ref16 vdd 0 sg13g2_inv_2

* phi0 stand-in, not the phase array: a PWL clock through a kit inverter onto the phi0 net's 25 fF
vclock clock_n 0 pwl({clock})
xstandin phi0 clock_n vdd 0 sg13g2_inv_4
cphi0 phi0 0 25f

* oscillator path and restart
xreplica phi0 phi0_square vdd vdd 0 squarer_replica
xosc32 phi0_square osc32_rst osc32 vdd 0 tspc_div4
xrestart run_in ref4 run osc32_rst vdd 0 restart_sync
xcounter run_n run vdd 0 sg13g2_inv_2

* detector and pump into a held vctrl
xpfd ref4 osc32 run flag_clear up dn flag_up flag_dn vdd 0 helper_pfd
xpump up dn vctrl vdd ibias vdd 0 helper_pump
vctrl vctrl 0 {vctrl}

.option method=trap
.control
tran {step}p {stop}n 0 {largest}p
{wrdata_setup}
wrdata {waves} v(ref) v(vcm) v(phi0) v(ref4) v(osc32) v(up) v(dn) v(flag_up) v(flag_dn) v(run)
.endc
"""

RESTART_CIRCUIT = """
* supplies and bias
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
xbias ibias_dco ibias_buf ibias_pa ibias_sampler ibias_pump ibias_ref ibias_hp ibias_drv ibias_clk ibias_tune ibias_win vdd vcc 0 bias
xload_dco ibias_dco ibias_dco 0 0 sg13_hv_nmos w=2u l=0.5u
xload_hp ibias_hp ibias_hp 0 0 sg13_hv_nmos w=2u l=0.5u
xload_drv ibias_drv ibias_drv 0 0 sg13_hv_nmos w=2u l=0.5u
xload_tune ibias_tune ibias_tune 0 0 sg13_hv_nmos w=2u l=0.5u
xload_win ibias_win ibias_win 0 0 sg13_hv_nmos w=2u l=0.5u
xload_pump ibias_pump ibias_pump 0 0 sg13_lv_nmos w=2u l=2u

* tank stand-in behind the tank's impedance, running from the start at the given phase
btank_p tank_source_p 0 v = {vcc} + 0.4*cos({tank_omega}*(time - {tank_delay}))
btank_n tank_source_n 0 v = {vcc} - 0.4*cos({tank_omega}*(time - {tank_delay}))
rtank_p tank_source_p tank_p 150
rtank_n tank_source_n tank_n 150
ven en_source 0 {vcc}
ren en_source en 1k
xbuffer tank_p tank_n ck_p ck_n en ibias_buf vcc 0 cml_buffer

* clock supply
vclock_on clock_on_source 0 {vdd}
rclock_on clock_on_source clock_on 200
xlevel clock_on clock_en vdd vcc 0 level_up
xregulator vclk clock_en ibias_clk vcc 0 clock_regulator
* The deck's operating point does not converge with the regulator alone, so vclk is held near
* its loaded level through 5 ohm for the operating point and let go over the first 0.3 ns.
vaid aid 0 pwl(0 1 0.1n 1 0.3n 0)
baid vclk 0 i = (v(vclk) - 1.15)*v(aid)/5

* reference behind 50 ohm and a dc block, fading in over one period so the block stays charged
bref ref_source 0 v = 0.6*min(1, time/{period})*sin({ref_omega}*time)
cref_block ref_source ref_block 200p
rref_source ref_block ref 50
xref ref vcm ibias_ref vdd 0 ref_input

* controls through kit buffers for real edges
vdiv_rst div_rst_src 0 pwl({div_rst})
xdiv_rst div_rst div_rst_src vdd 0 sg13g2_buf_1
vrun run_src 0 pwl({run_in})
xrun run_in run_src vdd 0 sg13g2_buf_1
vfreeze freeze 0 0
vac_zero ac_zero 0 0

* reference path, restart and the phase array
xsquarer ref ref_square vdd vdd 0 ref_squarer
xref4 ref_square div_rst ref4 vdd 0 tspc_div4
xref16 ref4 div_rst ref16 vdd 0 tspc_div4
xrestart run_in ref4 run osc32_rst vdd 0 restart_sync
xphases ck_p ck_n ref vcm run freeze ac_zero clock_en s0 s1 s3 s4 s5 s7 phi0 ibias_pa ibias_sampler vclk vcc vdd 0
+ phase_array
xreplica phi0 phi0_square vdd vdd 0 squarer_replica
xosc32 phi0_square osc32_rst osc32 vdd 0 tspc_div4

* wire loads of the deck
xw_tank_p tank_p 0 cparasitic c=12f
xw_tank_n tank_n 0 cparasitic c=12f
xw_ck_p ck_p 0 cparasitic c=20f
xw_ck_n ck_n 0 cparasitic c=20f
xw_ref ref 0 cparasitic c=40f
xw_vcm vcm 0 cparasitic c=20f
xw_vclk vclk 0 cparasitic c=40f
xw_phi0 phi0 0 cparasitic c=8f
xw_ref_square ref_square 0 cparasitic c=4f
xw_ref4 ref4 0 cparasitic c=6f
xw_osc32 osc32 0 cparasitic c=4f
xw_run run 0 cparasitic c=10f

.option method=trap trtol=1
.control
tran {step}p {stop}n 0 {largest}p
{wrdata_setup}
wrdata {waves} v(ref) v(vcm) v(phi0) v(run) v(vclk)
.endc
"""

PUMP = """
* supplies and bias
vdd vdd 0 {{vdd}}

* pump sourcing, sinking and disabled, each on its own held vctrl
{pumps}

.control
op
{prints}
.endc
"""

# case, up, dn, en, vctrl
PUMP_CASES = [
    ("up", 1, 0, 1, PUMP_VCTRL),
    ("dn", 0, 1, 1, PUMP_VCTRL),
    ("up_top", 1, 0, 1, 0.95),
    ("dn_bottom", 0, 1, 1, 0.3),
    ("off", 1, 1, 0, PUMP_VCTRL),
]


def crossing_time(k):
    """Rising zero crossing k of the reference source."""
    return k * PERIOD


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def step_points(vdd, edges, start_high):
    """A PWL level that toggles at the given times with 30 ps edges."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for t in edges:
        points.append((t - EDGE / 2, level))
        level = vdd - level
        points.append((t + EDGE / 2, level))
    return pwl_text(points)


def standin_source(vdd, segments):
    """Inverted phi0 for the stand-in, low phi0 between segments.

    Each segment is a list of (crossing, offset) pairs, and phi0 falls at
    each crossing plus its offset after a high half-period.
    """
    points = [(0.0, vdd)]
    for segment in segments:
        for k, offset in segment:
            fall = crossing_time(k) + offset - STANDIN_DELAY
            rise = fall - PERIOD / 2
            points += [(rise - EDGE / 2, vdd), (rise + EDGE / 2, 0.0),
                       (fall - EDGE / 2, 0.0), (fall + EDGE / 2, vdd)]
    return pwl_text(points)


def nearest_delays(first, second, window):
    """Signed delay from each edge of first to the nearest edge of second.

    Edges with no partner within the window are dropped. Returns the kept
    edges of first and their delays.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size == 0 or second.size == 0:
        raise MeasureError(f"{first.size} and {second.size} edges, nothing to pair")
    index = np.clip(np.searchsorted(second, first), 1, max(second.size - 1, 1))
    before = second[np.maximum(index - 1, 0)]
    after = second[np.minimum(index, second.size - 1)]
    chosen = np.where(np.abs(before - first) <= np.abs(after - first), before, after)
    delays = chosen - first
    keep = np.abs(delays) <= window
    if not np.any(keep):
        raise MeasureError("no edge of second lies within the window of an edge of first")
    return first[keep], delays[keep]


def pulsed(edges, pulses, before, after):
    """Whether a pulse starts within [edge - before, edge + after] of each edge."""
    edges = np.asarray(edges, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if edges.size == 0:
        raise MeasureError("no edges to look at")
    return np.array([np.any((pulses >= t - before) & (pulses <= t + after)) for t in edges])


def dead_zone(skews, fired):
    """Smallest |skew| that gave a pulse, once the sweep brackets it.

    The smallest |skew| tried must stay silent, or the dead zone may lie
    anywhere below it.
    """
    skews = np.asarray(skews, dtype=float)
    fired = np.asarray(fired, dtype=bool)
    if skews.shape != fired.shape or skews.size == 0:
        raise MeasureError(f"{skews.size} skews for {fired.size} pulse flags")
    if not np.all(np.isfinite(skews)):
        raise MeasureError("a skew that is not finite")
    size = np.abs(skews)
    if not np.any(fired):
        raise MeasureError(f"no pulse up to {np.max(size) * 1e12:.0f} ps")
    if fired[np.argmin(size)]:
        raise MeasureError(f"the smallest skew tried, {np.min(size) * 1e12:.1f} ps, already gave a pulse")
    return float(np.min(size[fired]))


def finite_figures(**figures):
    """The figures as floats, refusing a missing or non-finite one."""
    values = {}
    for name, value in figures.items():
        if value is None:
            raise MeasureError(f"no {name}")
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        values[name] = value
    return values


def deadzone_margin(up, dn, skew):
    """Narrower dead zone less the lock-point skew."""
    found = finite_figures(up=up, dn=dn, skew=skew)
    return min(found["up"], found["dn"]) - abs(found["skew"])


def capture_margin(up, dn, skew, capture_range=CAPTURE_RANGE_PS):
    """Capture range less the wider dead zone and the skew.

    The wider side sets how far from lock the helper stays silent.
    """
    found = finite_figures(up=up, dn=dn, skew=skew, capture_range=capture_range)
    return found["capture_range"] - max(found["up"], found["dn"]) - abs(found["skew"])


def largest_error(errors):
    """Largest restart error magnitude over the tank phases."""
    if not errors:
        raise MeasureError("no restart errors")
    found = finite_figures(**{f"error {index}": value for index, value in enumerate(errors)})
    return max(abs(value) for value in found.values())


def wrapped(delay, period=PERIOD):
    """A delay folded into one period around zero."""
    return (delay + period / 2) % period - period / 2


def controls(vdd, request_edges, clear_fall, stop):
    """PWL text of the divider reset, run request and flag clear."""
    return {
        "div_rst": step_points(vdd, [DIVIDER_RELEASE], True),
        "run_in": step_points(vdd, request_edges, False),
        "flag_clear": step_points(vdd, [clear_fall] if clear_fall < stop else [], True),
    }


def transient(name, where, clock, control, stop):
    body = CIRCUIT.format(vcm=VCM, vctrl=PUMP_VCTRL, clock=clock, step=STEP_PS, largest=LARGEST_STEP_PS,
                          stop=f"{stop * 1e9:.3f}", wrdata_setup=spice.WRDATA_SETUP,
                          waves=f"{name}.dat", **control)
    spice.run(spice.deck(f"helper {name}", body), name)
    print(f"{name} run done", flush=True)
    return spice.read_wrdata(where["dir"] / name / f"{name}.dat")


def edges(data, vdd):
    t = data["time"]
    return {
        "ref": crossings(t, data["v(ref)"] - data["v(vcm)"], 0.0, "rise"),
        "phi0": crossings(t, data["v(phi0)"], vdd / 2, "fall"),
        "ref4": crossings(t, data["v(ref4)"], vdd / 2, "rise"),
        "osc32": crossings(t, data["v(osc32)"], vdd / 2, "rise"),
        "up": crossings(t, data["v(up)"], vdd / 2, "rise"),
        "dn": crossings(t, data["v(dn)"], vdd / 2, "rise"),
        "flag_up": crossings(t, data["v(flag_up)"], vdd / 2, "rise"),
        "flag_dn": crossings(t, data["v(flag_dn)"], vdd / 2, "rise"),
    }


def compares(found):
    """Skew at the PFD inputs and phi0 offset for every ref/4 edge."""
    ref4, skew = nearest_delays(found["ref4"], found["osc32"], 2 * PERIOD)
    crossing, offset = nearest_delays(found["ref"], found["phi0"], PERIOD / 2)
    # each ref/4 edge comes from the latest reference crossing before it
    index = np.searchsorted(crossing, ref4) - 1
    if np.any(index < 0):
        raise MeasureError("a ref/4 edge before the first reference crossing")
    late = ref4 - crossing[index]
    if np.any(late > PERIOD):
        raise MeasureError("a ref/4 edge with no phi0 edge at its crossing")
    return ref4, skew, offset[index]


def restart_run(where):
    vdd = where["vdd"]
    first = [(k, 0.0) for k in range(FIRST_RUN + FIRST_EDGE, FIRST_STOP + 1)]
    judged_end = RESTART + 4 * (RESTART_CYCLES + SETTLED_CYCLES) + 2
    stop = crossing_time(judged_end) + 0.6e-9
    again = [(k, 0.0) for k in range(RESTART + FIRST_EDGE, judged_end + 1)]
    request = [crossing_time(FIRST_RUN) - REQUEST_LEAD, crossing_time(FIRST_STOP) + 0.2e-9,
               crossing_time(RESTART) - REQUEST_LEAD]
    standby = crossing_time(RESTART + FIRST_EDGE) - PERIOD / 2 - crossing_time(FIRST_STOP)
    print(f"restart run: phi0 static for {standby * 1e9:.1f} ns before the restart", flush=True)
    window = stop - FLAG_CYCLES * PERIOD
    control = controls(vdd, request, window - 0.2e-9, stop)
    data = transient("restart", where, standin_source(vdd, [first, again]), control, stop)
    found = edges(data, vdd)

    ref4, skew, offset = compares(found)
    after = ref4 > crossing_time(RESTART)
    lock_point = (skew - offset)[after]
    if lock_point.size < RESTART_CYCLES + SETTLED_CYCLES - 1:
        raise MeasureError(f"{lock_point.size} ref/4 and osc/32 pairs after the restart")
    early = lock_point[:RESTART_CYCLES]
    settled = lock_point[RESTART_CYCLES:]
    worst = early[np.argmax(np.abs(early))]

    pulses = np.concatenate([found["up"], found["dn"]])
    flags = np.concatenate([found["flag_up"], found["flag_dn"]])
    return {
        "skew": float(np.mean(settled)),
        "restart_skew": float(worst),
        "offset": float(np.mean(offset[after])),
        "flag_pulses": int(np.count_nonzero(pulses >= window)),
        "flags_set": int(np.count_nonzero(flags >= window)),
    }


def counter_restart(where, tank_delay):
    """Restart error of phi0 from the real counter at one tank phase."""
    vdd = where["vdd"]
    name = f"counter_{tank_delay * 1e12:.0f}ps"
    request = crossing_time(RESTART_REQUEST) - RESTART_LEAD
    stop = crossing_time(RESTART_REQUEST) + RESTART_LOOK
    body = RESTART_CIRCUIT.format(
        vdd=vdd, vcc=where["vcc"], tank_omega=2 * math.pi * TANK_HZ, tank_delay=f"{tank_delay:.4e}",
        period=f"{PERIOD:.4e}", ref_omega=2 * math.pi / PERIOD,
        div_rst=step_points(vdd, [DIVIDER_RELEASE], True), run_in=step_points(vdd, [request], False),
        step=RESTART_STEP_PS / 4, largest=RESTART_STEP_PS, stop=f"{stop * 1e9:.3f}",
        wrdata_setup=spice.WRDATA_SETUP, waves=f"{name}.dat")
    spice.run(spice.deck(f"helper {name}", body, ("johnson_counter", "phase_array")), name)
    data = spice.read_wrdata(where["dir"] / name / f"{name}.dat")
    t = data["time"]
    run = crossings(t, data["v(run)"], vdd / 2, "rise")
    if run.size != 1:
        raise MeasureError(f"{name}: run rose {run.size} times")
    ref = crossings(t, data["v(ref)"] - data["v(vcm)"], 0.0, "rise")
    vclk = float(np.mean(data["v(vclk)"][t > run[0]]))
    falls = crossings(t, data["v(phi0)"], vclk / 2, "fall")
    falls = falls[falls > run[0]]
    if falls.size < RESTART_FALLS:
        raise MeasureError(f"{name}: {falls.size} phi0 falls after run")
    periods = np.diff(falls[:RESTART_FALLS])
    if np.any(np.abs(periods - PERIOD) > 0.1 * PERIOD):
        raise MeasureError(f"{name}: phi0 periods of {np.round(periods * 1e12)} ps after the restart")

    # judge the last fall, once the counter's first cycle has passed
    _, delay = nearest_delays(falls[RESTART_FALLS - 1:RESTART_FALLS], ref, PERIOD)
    error = float(wrapped(-delay[0]))
    print(f"{name}: phi0 falls {error * 1e12:+.1f} ps from its crossing, "
          f"the first fall {(falls[0] - run[0]) * 1e12:.0f} ps after run", flush=True)
    return error


def sweep_run(where, sign):
    vdd = where["vdd"]
    side = "up" if sign > 0 else "dn"
    ramp = int(np.ceil((OFFSET_END - OFFSET_START) / OFFSET_STEP))
    last = SWEEP_HOLD + ramp
    stop = crossing_time(last) + 1.0e-9
    segment = [(k, 0.0) for k in range(SWEEP_RUN + FIRST_EDGE, SWEEP_HOLD + 1)]
    segment += [(SWEEP_HOLD + i, sign * (OFFSET_START + (i - 1) * OFFSET_STEP))
                for i in range(1, ramp + 1)]
    print(f"dead-zone run {side}: phi0 offset swept to {sign * OFFSET_END * 1e12:+.0f} ps",
          flush=True)
    control = controls(vdd, [crossing_time(SWEEP_RUN) - REQUEST_LEAD], stop + 1e-9, stop)
    data = transient(f"sweep_{side}", where, standin_source(vdd, [segment]), control, stop)
    found = edges(data, vdd)

    ref4, skew, offset = compares(found)
    # a detector output starts within the compare, between the earlier input edge and the reset
    opened = np.minimum(ref4, ref4 + skew)
    wanted = pulsed(opened, found[side], 0.0, 1.0e-9)
    wrong = pulsed(opened, found["dn" if sign > 0 else "up"], 0.0, 1.0e-9)
    toward = sign * skew > 0
    if np.any(wrong & toward):
        raise MeasureError(f"pulses on the wrong output in the {side} sweep")
    return {
        "dead_zone": dead_zone(skew[toward], wanted[toward]),
        "offset": float(np.min(np.abs(offset[toward][wanted[toward]]))),
    }


def pump_currents(where):
    pumps, prints = [], []
    for name, up, dn, en, level in PUMP_CASES:
        pumps.append(
            f"vup_{name} up_{name} 0 {{{up}*vdd}}\n"
            f"vdn_{name} dn_{name} 0 {{{dn}*vdd}}\n"
            f"ven_{name} en_{name} 0 {{{en}*vdd}}\n"
            f"ibias_{name} vdd ibias_{name} 20u\n"
            f"xpump_{name} up_{name} dn_{name} out_{name} en_{name} ibias_{name} vdd 0 helper_pump\n"
            f"vout_{name} out_{name} 0 {level}\n")
        prints.append(f"let pump_{name} = i(vout_{name})\nprint pump_{name}")
    prints.append("let pump_pin = v(ibias_up)\nprint pump_pin")
    body = PUMP.format(pumps="\n".join(pumps), prints="\n".join(prints))
    log = spice.run(spice.deck("helper pump currents", body), "pump")
    found = spice.measures(log)
    names = [f"pump_{case[0]}" for case in PUMP_CASES] + ["pump_pin"]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"pump run printed no {', '.join(missing)}")
    return found


def main():
    where = spice.corner()
    print(f"helper bench at {where['name']}: the skew and dead-zone runs drive phi0 from a stand-in "
          "clock, the restart runs from the phase array", flush=True)

    try:
        with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
            restart_job = pool.submit(restart_run, where)
            up_job = pool.submit(sweep_run, where, +1)
            dn_job = pool.submit(sweep_run, where, -1)
            counter_jobs = [pool.submit(counter_restart, where, delay) for delay in TANK_PHASES]
            restart = restart_job.result()
            up_side = up_job.result()
            dn_side = dn_job.result()
            errors = [job.result() for job in counter_jobs]
        print("measuring the pump", flush=True)
        pump = pump_currents(where)
        skew_ps = restart["skew"] * 1e12
        zones = (up_side["dead_zone"] * 1e12, dn_side["dead_zone"] * 1e12)
        margins = (deadzone_margin(*zones, skew_ps), capture_margin(*zones, skew_ps))
        restart_max = largest_error(errors) * 1e12
    except (spice.SimulationError, MeasureError) as failure:
        print(f"helper bench failed: {failure}", flush=True)
        return 1

    figures = {
        "skew_ps": skew_ps,
        "restart_skew_ps": restart["restart_skew"] * 1e12,
        "phi0_offset_ps": restart["offset"] * 1e12,
        "deadzone_up_ps": zones[0],
        "deadzone_dn_ps": zones[1],
        "deadzone_ps": deadzone_margin(*zones, 0.0),
        "deadzone_margin_ps": margins[0],
        "capture_margin_ps": margins[1],
        "offset_up_ps": up_side["offset"] * 1e12,
        "offset_dn_ps": -dn_side["offset"] * 1e12,
        "helper_flags": restart["flag_pulses"],
        "helper_flags_set": restart["flags_set"],
        "pump_up_ua": pump["pump_up"] * 1e6,
        "pump_dn_ua": -pump["pump_dn"] * 1e6,
        "pump_up_at_095_ua": pump["pump_up_top"] * 1e6,
        "pump_dn_at_030_ua": -pump["pump_dn_bottom"] * 1e6,
        "pump_off_na": abs(pump["pump_off"]) * 1e9,
        "pump_ibias_v": pump["pump_pin"],
        "restart_error_max_ps": restart_max,
    }
    for delay, error in zip(TANK_PHASES, errors):
        figures[f"restart_error_{delay * 1e12:.0f}ps"] = error * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
