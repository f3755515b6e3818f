#!/usr/bin/env python3
"""Output driver bench."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girdclk import spice  # noqa: E402
from girdclk.measure import MeasureError, duty  # noqa: E402
from girdclk.netlist import hbt_terminals, subcircuits  # noqa: E402
from girdclk.phase import largest_vce  # noqa: E402

TANK_HZ = 10e9
TANK_OHMS = 150
# suffix, tank amplitude (V), enable edge (ns, none for enabled from the start), stop (ns)
RUNS = [("", 0.4, 0.2, 12.0), ("_low_drive", 0.25, None, 4.0), ("_high_drive", 0.6, None, 4.0)]
SETTLED_NS = 2.0
VCE_LIMITS = {"npn13g2_5t": 1.6, "npn13g2v_5t": 2.2}
STEP_PS = 0.5

# every block in the deck, with the bench nets on its ports
BLOCKS = [
    ("xbias", "bias", ["ibias_dco", "ibias_buf", "ibias_pa", "ibias_sampler", "ibias_pump", "ibias_ref",
                       "ibias_hp", "ibias_drv", "ibias_clk", "ibias_tune", "ibias_win", "vdd_bias", "vcc_bias", "0"]),
    ("xlevel_driver", "level_up", ["driver_on", "driver_on_hv", "vdd", "vcc", "0"]),
    ("xlevel_osc", "level_up", ["osc_on", "osc_on_hv", "vdd", "vcc", "0"]),
    ("xdriver", "cml_driver", ["tank_p", "tank_n", "clk_p", "clk_n", "driver_on_hv",
                               "ibias_drv", "vcc_drv", "0"]),
    ("xbuffer", "cml_buffer", ["tank_p", "tank_n", "ck_p", "ck_n", "osc_on_hv",
                               "ibias_buf", "vcc", "0"]),
]

BODY = """
* supplies, with ammeters on the driver and the bias block
vdd vdd 0 {{vdd}}
vcc vcc 0 {{vcc}}
vmeter_drv vcc vcc_drv 0
vmeter_bias_vcc vcc vcc_bias 0
vmeter_bias_vdd vdd vdd_bias 0

* tank stand-in at vcc behind the tank impedance
vtank_p tank_src_p 0 dc {{vcc}} sin({{vcc}} {amplitude} {tank_hz} 0 0 0)
vtank_n tank_src_n 0 dc {{vcc}} sin({{vcc}} {amplitude} {tank_hz} 0 0 180)
rtank_p tank_src_p tank_p {tank_ohms}
rtank_n tank_src_n tank_n {tank_ohms}

* enables from vdd-level sources with real edges
{enable_source}
rsource_drv driver_src driver_on 1k
venable_osc osc_src 0 {{vdd}}
rsource_osc osc_src osc_on 1k

{instances}

* diodes of the blocks fed by the other bias outputs
xload_dco ibias_dco ibias_dco 0 0 sg13_hv_nmos w=2u l=0.5u
xload_pa ibias_pa ibias_pa 0 0 sg13_hv_nmos w=2u l=0.5u
xload_sampler ibias_sampler ibias_sampler 0 0 sg13_hv_nmos w=2u l=0.5u
xload_pump ibias_pump ibias_pump 0 0 sg13_hv_nmos w=2u l=0.5u
xload_ref ibias_ref ibias_ref 0 0 sg13_hv_nmos w=2u l=0.5u
xload_hp ibias_hp ibias_hp 0 0 sg13_hv_nmos w=2u l=0.5u
xload_clk ibias_clk ibias_clk 0 0 sg13_hv_nmos w=2u l=0.5u
xload_tune ibias_tune ibias_tune 0 0 sg13_hv_nmos w=2u l=0.5u
xload_win ibias_win ibias_win 0 0 sg13_hv_nmos w=2u l=0.5u

* lane and counter clock loads
rlane clk_p clk_n 100
ccounter_p ck_p 0 40f
ccounter_n ck_n 0 40f

.option method=trap
.control
tran {step_ps}p {stop_ns}n 0 {step_ps}p
{wrdata_setup}
wrdata {waves} {vectors}
.endc
"""


def peak_to_peak(t, v, t_from):
    """Peak-to-peak of v from t_from to the end."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasureError("garbled waveform")
    window = t >= t_from
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no samples after {t_from:.3e} s")
    return float(v[window].max() - v[window].min())


def mean_value(t, v, t_from):
    """Time average of v from t_from to the end."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasureError("garbled waveform")
    window = t >= t_from
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no samples after {t_from:.3e} s")
    return float(np.trapezoid(v[window], t[window]) / (t[window][-1] - t[window][0]))


def bench_hbts(netlist):
    """Every HBT of the deck as (name, collector, emitter), and each one's model."""
    circuits = subcircuits(netlist)
    found, models = [], {}
    for instance, block, nets in BLOCKS:
        mapping = dict(zip(circuits[block]["ports"], nets))
        for name, collector, emitter in hbt_terminals(netlist, block, instance):
            found.append((name, mapping.get(collector, collector), mapping.get(emitter, emitter)))
        for name, _, model in circuits[block]["instances"]:
            models[f"{instance}.{name}"] = model
    return found, models


def simulate(suffix, amplitude, edge_ns, stop_ns, hbts, models):
    """One transient at a tank amplitude; returns the figures of that run.

    The driver takes about 6 ns to come up after its enable, so the run
    with the edge is measured only over its last 2 ns.
    """
    where = spice.corner()
    name = f"driver{suffix or '_nominal'}"
    folder = where["dir"] / name
    waves = folder / "waves.txt"
    nodes = sorted({n for _, c, e in hbts for n in (c, e)} - {"0"})
    vectors = ["v(clk_p)", "v(clk_n)", "vmeter_drv#branch", "vmeter_bias_vcc#branch",
               "vmeter_bias_vdd#branch"] + [f"v({n})" for n in nodes]
    instances = "\n".join(f"{i} {' '.join(nets)} {block}" for i, block, nets in BLOCKS)
    if edge_ns is None:
        enable_source = "venable_drv driver_src 0 {vdd}"
    else:
        enable_source = f"venable_drv driver_src 0 pulse(0 {{vdd}} {edge_ns}n 50p 50p 1u 2u)"
    body = BODY.format(amplitude=amplitude, enable_source=enable_source, tank_hz=TANK_HZ,
                       tank_ohms=TANK_OHMS, instances=instances, step_ps=STEP_PS,
                       stop_ns=stop_ns, wrdata_setup=spice.WRDATA_SETUP, waves=waves,
                       vectors=" ".join(vectors))
    text = spice.deck(f"driver bench, tank +/- {amplitude} V", body)

    print(f"simulating {name} at {where['name']}, tank +/- {amplitude} V", flush=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, name, folder)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    print(f"{name} took {used:.1f} s of ngspice CPU", flush=True)

    data = spice.read_wrdata(waves)
    t = data["time"]
    t_from = (stop_ns - SETTLED_NS) * 1e-9
    differential = data["v(clk_p)"] - data["v(clk_n)"]
    figures = {
        f"swing{suffix}_mvppd": 1e3 * peak_to_peak(t, differential, t_from),
        f"duty{suffix}_pct": 100 * duty(t, differential, 0.0, t_from),
    }
    voltages = {n: data[f"v({n})"] for n in nodes}
    voltages["0"] = np.zeros_like(t)
    vce, worst = largest_vce(t, hbts, voltages)
    print(f"largest Vce {vce:.3f} V in {worst}", flush=True)
    for model, limit in VCE_LIMITS.items():
        group = [h for h in hbts if models.get(h[0]) == model]
        if group:
            peak, device = largest_vce(t, group, voltages)
            print(f"largest Vce of {model} {peak:.3f} V in {device}, rated {limit} V", flush=True)
    if suffix == "":
        vdd, vcc = where["vdd"], where["vcc"]
        bias_power = vcc * data["vmeter_bias_vcc#branch"] + vdd * data["vmeter_bias_vdd#branch"]
        figures.update({
            "driver_current_ma": 1e3 * mean_value(t, data["vmeter_drv#branch"], t_from),
            "bias_current_ma": 1e3 * (mean_value(t, data["vmeter_bias_vcc#branch"], t_from)
                                      + mean_value(t, data["vmeter_bias_vdd#branch"], t_from)),
            "vce_max_v": vce,
        })
        print(f"bias power {1e3 * mean_value(t, bias_power, t_from):.3f} mW", flush=True)
    return figures


def main():
    where = spice.corner()
    netlist = Path(where["netlist"]).read_text()
    hbts, models = bench_hbts(netlist)
    print(f"{len(hbts)} HBTs in the bench", flush=True)
    figures = {}
    try:
        for suffix, amplitude, edge_ns, stop_ns in RUNS:
            figures.update(simulate(suffix, amplitude, edge_ns, stop_ns, hbts, models))
    except (spice.SimulationError, MeasureError) as failure:
        print(f"driver bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
