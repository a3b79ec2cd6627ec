#!/usr/bin/env python3
"""Column write and read readout"""
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readout import ReadoutError, load_waves  # noqa: E402

PLAN = Path(__file__).resolve().parent / "column_rw.json"


def count_errors(plan, waves, vdd):
    """Bit errors over every read of the plan, judged on OUT and OUTB while SAE is high."""
    if not plan.get("reads"):
        raise ReadoutError("the plan has no read")
    for name in ["v(out)", "v(outb)", "v(sae)"]:
        if name not in waves:
            raise ReadoutError(f"no waveform for {name}")
    time = waves["time"]
    errors = 0
    for check in plan["reads"]:
        sample = check["sample_ns"] * 1e-9
        if sample > time[-1]:
            raise ReadoutError(f"the run stops before the read of row {check['row']}")
        if np.interp(sample, time, waves["v(sae)"]) < vdd / 2:
            raise ReadoutError(f"SAE is low at the sample of row {check['row']}")
        out = np.interp(sample, time, waves["v(out)"]) > vdd / 2
        outb = np.interp(sample, time, waves["v(outb)"]) > vdd / 2
        # a stored 1 discharges RBL below VREF, which raises OUT
        if out == outb or out != bool(check["bit"]):
            print(f"row {check['row']} read wrong: expected {check['bit']}, OUT {int(out)}, OUTB {int(outb)}")
            errors += 1
    return errors


def main():
    try:
        plan = json.loads(PLAN.read_text())
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(f"reading {run_dir / 'column.txt'} against {PLAN.name}")
        errors = count_errors(plan, load_waves(run_dir / "column.txt"), vdd)
    except (ReadoutError, KeyError, ValueError, OSError) as error:
        print(f"column readout failed: {error}", file=sys.stderr)
        return 1
    print(f"reads = {len(plan['reads'])}")
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
