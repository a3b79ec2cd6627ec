#!/usr/bin/env python3
"""Write driver flip readout"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readout import ReadoutError, block_main  # noqa: E402

# Write cycles of benches/write_flip.sp, start (ns) and bit
CYCLE_NS = 20.0
WRITES = [(10.0, 1), (30.0, 0), (50.0, 1), (70.0, 0)]

# Middle of each write pulse (ns into the cycle) and the saved waveforms
PULSE_NS = 2.0
SIGNALS = ["v(bl)", "v(blb)", "v(d)", "v(db)", "v(wep)", "v(pre_n)", "v(wl0)", "v(xcell0.q)", "v(xcell0.qb)"]


def level(waves, name, time_ns):
    return float(np.interp(time_ns * 1e-9, waves["time"], waves[name]))


def high(value, vdd):
    return value >= 0.9 * vdd


def low(value, vdd):
    return value <= 0.1 * vdd


def check_stimulus(waves, start, bit, vdd):
    """Fail the run if the bench did not drive a write at this cycle."""
    middle = start + PULSE_NS
    expected = {"v(wep)": 1, "v(wl0)": 1, "v(pre_n)": 1, "v(d)": bit, "v(db)": 1 - bit}
    for name, value in expected.items():
        seen = level(waves, name, middle)
        if not (high(seen, vdd) if value else low(seen, vdd)):
            raise ReadoutError(f"{name} is {seen:.3f} V at {middle:g} ns, not at its {'high' if value else 'low'} rail")
    end = start + CYCLE_NS
    for name in ("v(wep)", "v(wl0)", "v(pre_n)"):
        seen = level(waves, name, end)
        if not low(seen, vdd):
            raise ReadoutError(f"{name} is {seen:.3f} V at {end:g} ns, not released")


def count_errors(waves, vdd):
    """Wrong stored values and unrestored bit lines at the end of every write cycle."""
    for name in SIGNALS:
        if name not in waves:
            raise ReadoutError(f"no waveform for {name}")
    time = waves["time"]
    errors = 0
    for start, bit in WRITES:
        end = start + CYCLE_NS
        if end * 1e-9 > time[-1]:
            raise ReadoutError(f"the run stops at {time[-1] * 1e9:.2f} ns, before the end of the write at {start:g} ns")
        check_stimulus(waves, start, bit, vdd)

        # Judge the cell and both lines at the next cycle's start
        q = level(waves, "v(xcell0.q)", end)
        qb = level(waves, "v(xcell0.qb)", end)
        bl = level(waves, "v(bl)", end)
        blb = level(waves, "v(blb)", end)
        print(f"write {bit} at {start:g} ns: Q {q:.3f} V, QB {qb:.3f} V, BL {bl:.3f} V, BLB {blb:.3f} V at {end:g} ns")
        held = (high(q, vdd) and low(qb, vdd)) if bit else (low(q, vdd) and high(qb, vdd))
        if not held:
            print(f"write {bit} at {start:g} ns: the cell does not hold {bit}")
            errors += 1
        for name, value in (("BL", bl), ("BLB", blb)):
            if not high(value, vdd):
                print(f"write {bit} at {start:g} ns: {name} is not restored to within 10% of VDD")
                errors += 1
    return errors


def main():
    return block_main("write_flip", "write_flip.txt", count_errors, "writes", len(WRITES))


if __name__ == "__main__":
    sys.exit(main())
