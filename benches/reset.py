#!/usr/bin/env python3
"""Reset test of the control logic."""

import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girdclk import rtl  # noqa: E402
from girdclk.measure import MeasureError  # noqa: E402

TESTBENCH = rtl.ROOT / "tests" / "cases" / "girdclk_ctrl_reset_tb.sv"
CHECKS = ("reset", "reset_clocked", "released", "read")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="girdclk_reset_"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        print(f"synthesising {rtl.RTL.name} with yosys read_slang", flush=True)
        cells = rtl.synthesize(folder)
        print(f"synthesis gave {cells} cells", flush=True)

        print("running the reset testbench in Icarus", flush=True)
        trace = rtl.simulate(folder, [rtl.RTL, TESTBENCH], "reset")
        count = rtl.unknown_outputs(trace, CHECKS)
    except (rtl.ToolError, MeasureError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
