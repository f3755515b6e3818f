#!/usr/bin/env python3
"""Lock transient plot."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girdclk import spice  # noqa: E402
from girdclk.measure import MeasureError, crossings  # noqa: E402
from girdclk.phase import phase_errors  # noqa: E402


def main():
    run_folder, output, label = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    print(f"reading {run_folder / 'loop' / 'loop.txt'}", flush=True)
    data = spice.read_wrdata(run_folder / "loop" / "loop.txt")
    t = data["time"]
    threshold = float(data["v(vdd)"][-1]) / 2

    # start at phi0's first fall, since the counter is held until its restart
    falls = crossings(t, data["v(xchip.phi0)"], threshold, "fall")
    if falls.size == 0:
        raise MeasureError("phi0 never falls in the run")
    times, errors = phase_errors(t, data["v(ref)"], data["v(xchip.vcm)"], data["v(xchip.phi0)"],
                                 threshold, t_from=falls[0])

    # draw phase error and vctrl
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(times * 1e9, errors * 1e12, ".-", markersize=3)
    top.set_ylabel("phase error (ps)")
    top.grid(True, alpha=0.3)
    top.set_title(label, fontsize=9)
    step = max(1, t.size // 4000)
    bottom.plot(t[::step] * 1e9, data["v(xchip.vctrl)"][::step])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}", flush=True)


if __name__ == "__main__":
    main()
