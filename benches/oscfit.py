"""Oscillator fit at one corner, printed"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girdclk import netlist, oscillator_fit, spice  # noqa: E402
from girdclk.measure import MeasureError  # noqa: E402


def main():
    found = oscillator_fit.measure(spice.corner())
    print("oscillator parameters (phase noise an estimate from the ISF and .noise):")
    print(json.dumps(found, indent=1))
    print(f"fit_kvco_mhz_per_v = {found['kvco_hz_per_v'] / 1e6:.2f}")
    print(f"fit_track_mhz_per_code = {found['track_hz_per_code'] / 1e6:.3f}")
    print(f"fit_drift_khz_per_c = {found['drift_hz_per_c'] / 1e3:.1f}")
    print(f"fit_startup_ns = {found['startup_s'] * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, netlist.NetlistError, ValueError) as failure:
        print(f"oscillator fit failed: {failure}", file=sys.stderr)
        sys.exit(1)
