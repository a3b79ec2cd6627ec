#!/usr/bin/env python3
"""Word-line decoder selection readout"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readout import ReadoutError, block_main  # noqa: E402

# Cycles of benches/decoder_select.sp (ns): cycle n addresses row n mod 16
FIRST_NS = 5.0
CYCLE_NS = 5.0
WRITE_CYCLES = range(0, 16)
READ_CYCLES = range(16, 32)
CLAMP_CYCLES = range(32, 40)
CYCLES = 40
ROWS = 16

# Enable pulse middle and release time, ns into a cycle
PULSE_MIDDLE_NS = 1.4
RELEASED_NS = 4.5

ADDRESS = [f"v(a{bit})" for bit in range(4)]
ADDRESS_BAR = [f"v(a{bit}b)" for bit in range(4)]
LINES = [f"v(wl{row})" for row in range(ROWS)] + [f"v(rwl{row})" for row in range(ROWS)]
SIGNALS = ADDRESS + ADDRESS_BAR + ["v(clamp_n)", "v(wlen)", "v(rlen)"] + LINES


def level(waves, name, time_ns):
    return float(np.interp(time_ns * 1e-9, waves["time"], waves[name]))


def at_rail(value, high, vdd):
    return value >= 0.9 * vdd if high else value <= 0.1 * vdd


def plan(cycle):
    """Row, WLEN, RLEN and CLAMP_N of a cycle, and the line it must raise (None under the clamp)."""
    row = cycle % ROWS
    write = cycle in WRITE_CYCLES or cycle in CLAMP_CYCLES
    read = cycle in READ_CYCLES or cycle in CLAMP_CYCLES
    clamp_n = cycle not in CLAMP_CYCLES
    if cycle in WRITE_CYCLES:
        selected = f"v(wl{row})"
    elif cycle in READ_CYCLES:
        selected = f"v(rwl{row})"
    else:
        selected = None
    return row, write, read, clamp_n, selected


def check_stimulus(waves, cycle, vdd):
    """Fail the run if the bench did not drive this cycle's address, enables and clamp."""
    row, write, read, clamp_n, _ = plan(cycle)
    start = FIRST_NS + CYCLE_NS * cycle
    middle = start + PULSE_MIDDLE_NS
    expected = {"v(wlen)": write, "v(rlen)": read, "v(clamp_n)": clamp_n}
    for bit in range(4):
        expected[ADDRESS[bit]] = bool(row >> bit & 1)
        expected[ADDRESS_BAR[bit]] = not row >> bit & 1
    for name, high in expected.items():
        seen = level(waves, name, middle)
        if not at_rail(seen, high, vdd):
            raise ReadoutError(f"{name} is {seen:.3f} V at {middle:g} ns in cycle {cycle}, "
                               f"not at its {'high' if high else 'low'} rail")
    released = start + RELEASED_NS
    for name in ("v(wlen)", "v(rlen)"):
        seen = level(waves, name, released)
        if not at_rail(seen, False, vdd):
            raise ReadoutError(f"{name} is {seen:.3f} V at {released:g} ns, not released in cycle {cycle}")


def peaks(waves, start_ns, stop_ns):
    """Highest level of every word line within [start_ns, stop_ns)."""
    time = waves["time"]
    window = (time >= start_ns * 1e-9) & (time < stop_ns * 1e-9)
    if np.count_nonzero(window) < 2:
        raise ReadoutError(f"no samples between {start_ns:g} and {stop_ns:g} ns")
    return {name: float(np.max(waves[name][window])) for name in LINES}


def count_errors(waves, vdd):
    """Failed checks: in every cycle, each word line against its expected level."""
    for name in SIGNALS:
        if name not in waves:
            raise ReadoutError(f"no waveform for {name}")
    end = FIRST_NS + CYCLE_NS * CYCLES
    if waves["time"][-1] < end * 1e-9:
        raise ReadoutError(f"the run stops at {waves['time'][-1] * 1e9:.2f} ns, "
                           f"before the last cycle ends at {end:g} ns")

    errors = 0
    lowest_selected = vdd
    highest_other = 0.0
    for cycle in range(CYCLES):
        check_stimulus(waves, cycle, vdd)
        start = FIRST_NS + CYCLE_NS * cycle
        selected = plan(cycle)[4]
        for name, peak in peaks(waves, start, start + CYCLE_NS).items():
            if name == selected:
                lowest_selected = min(lowest_selected, peak)
                if peak < 0.9 * vdd:
                    print(f"cycle {cycle}: {name} peaks at {peak:.3f} V, under 90% of VDD")
                    errors += 1
            else:
                highest_other = max(highest_other, peak)
                if peak > 0.1 * vdd:
                    print(f"cycle {cycle}: {name} reaches {peak:.3f} V, over 10% of VDD")
                    errors += 1
    print(f"lowest selected peak {lowest_selected:.3f} V, highest unselected peak {highest_other:.3f} V, VDD {vdd:g} V")
    return errors


def main():
    return block_main("decoder_select", "decoder_select.txt", count_errors, "checks", CYCLES * len(LINES))


if __name__ == "__main__":
    sys.exit(main())
