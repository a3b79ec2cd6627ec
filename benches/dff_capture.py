#!/usr/bin/env python3
"""Flip-flop capture readout"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readout import ReadoutError, load_waves, rising_crossing  # noqa: E402

# Stimulus of benches/dff_capture.sp: the bit captured at each rising edge
PATTERN = (0, 1, 0, 0, 1, 1, 0)
FIRST_EDGE_NS = 10.0
PERIOD_NS = 20.0
EDGE_WINDOW_NS = 1.0

# Sample points after each rising edge: mid-high, mid-low and just before the next edge
SAMPLES_NS = (5.0, 15.0, 19.0)


def within_rail(level, bit, vdd):
    return level >= 0.9 * vdd if bit else level <= 0.1 * vdd


def count_errors(waves, vdd, pattern=PATTERN):
    """Wrong or weak Q and QB levels over every sample of every captured bit."""
    for name in ("v(clk)", "v(d)", "v(q)", "v(qb)"):
        if name not in waves:
            raise ReadoutError(f"no waveform for {name}")
    time = waves["time"]
    errors = 0
    for index, bit in enumerate(pattern):
        edge = (FIRST_EDGE_NS + index * PERIOD_NS) * 1e-9
        window = EDGE_WINDOW_NS * 1e-9

        # Check the stimulus at the flip-flop's own pins
        crossing = rising_crossing(time, waves["v(clk)"], vdd / 2, edge - window, edge + window)
        if crossing is None:
            raise ReadoutError(f"no rising CLK edge near {edge * 1e9:.1f} ns")
        data = np.interp(crossing, time, waves["v(d)"])
        if not within_rail(data, bit, vdd):
            raise ReadoutError(f"D is {data:.3f} V at the edge at {edge * 1e9:.1f} ns, not a clean {bit}")

        # Judge Q and QB at each sample
        for offset in SAMPLES_NS:
            sample = edge + offset * 1e-9
            if sample > time[-1]:
                raise ReadoutError(f"the run stops before {sample * 1e9:.1f} ns")
            q = np.interp(sample, time, waves["v(q)"])
            qb = np.interp(sample, time, waves["v(qb)"])
            if not within_rail(q, bit, vdd):
                print(f"Q is {q:.3f} V at {sample * 1e9:.1f} ns, expected {bit}", flush=True)
                errors += 1
            if not within_rail(qb, 1 - bit, vdd):
                print(f"QB is {qb:.3f} V at {sample * 1e9:.1f} ns, expected {1 - bit}", flush=True)
                errors += 1
    return errors


# Stopped clock of benches/dff_capture.sp: the edge that captures 1 before 2 us high and
# 2 us low with D falling halfway through the high phase, and the edge that captures the 0
HOLD_EDGE_NS = 150.0
HOLD_NS = 2000.0
HOLD_CHECKS = (
    (HOLD_EDGE_NS, 1, (5.0, HOLD_NS / 2 - 1.0, HOLD_NS / 2 + 5.0, HOLD_NS - 1.0, 2 * HOLD_NS - 1.0)),
    (HOLD_EDGE_NS + 2 * HOLD_NS, 0, (5.0,)),
)
HOLD_SAMPLES = sum(len(offsets) for _, _, offsets in HOLD_CHECKS) * 2


def count_hold_errors(waves, vdd):
    """Wrong or weak Q and QB levels through the stopped clock."""
    for name in ("v(clk)", "v(d)", "v(q)", "v(qb)"):
        if name not in waves:
            raise ReadoutError(f"no waveform for {name}")
    time = waves["time"]
    window = EDGE_WINDOW_NS * 1e-9
    errors = 0
    for edge_ns, bit, offsets in HOLD_CHECKS:
        edge = edge_ns * 1e-9

        # Check the stimulus at the flip-flop's own pins
        crossing = rising_crossing(time, waves["v(clk)"], vdd / 2, edge - window, edge + window)
        if crossing is None:
            raise ReadoutError(f"no rising CLK edge near {edge_ns:.1f} ns")
        data = np.interp(crossing, time, waves["v(d)"])
        if not within_rail(data, bit, vdd):
            raise ReadoutError(f"D is {data:.3f} V at the edge at {edge_ns:.1f} ns, not a clean {bit}")

        # Judge Q and QB at each sample
        for offset in offsets:
            sample = edge + offset * 1e-9
            if sample > time[-1]:
                raise ReadoutError(f"the run stops before {sample * 1e9:.1f} ns")
            q = np.interp(sample, time, waves["v(q)"])
            qb = np.interp(sample, time, waves["v(qb)"])
            if not within_rail(q, bit, vdd):
                print(f"Q is {q:.3f} V at {sample * 1e9:.1f} ns with the clock stopped, expected {bit}", flush=True)
                errors += 1
            if not within_rail(qb, 1 - bit, vdd):
                print(f"QB is {qb:.3f} V at {sample * 1e9:.1f} ns with the clock stopped, expected {1 - bit}",
                      flush=True)
                errors += 1

    # Check that D did fall while CLK was high
    toggle = (HOLD_EDGE_NS + HOLD_NS / 2 + 5.0) * 1e-9
    if not within_rail(np.interp(toggle, time, waves["v(d)"]), 0, vdd):
        raise ReadoutError("D did not fall in the stopped high phase")
    if not within_rail(np.interp(toggle, time, waves["v(clk)"]), 1, vdd):
        raise ReadoutError("CLK is not high in the stopped high phase")
    return errors


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(f"reading {run_dir / 'dff.txt'}", flush=True)
        waves = load_waves(run_dir / "dff.txt")
        errors = count_errors(waves, vdd) + count_hold_errors(waves, vdd)
    except (ReadoutError, KeyError, ValueError, OSError) as error:
        print(f"flip-flop readout failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"samples = {len(PATTERN) * len(SAMPLES_NS) * 2 + HOLD_SAMPLES}", flush=True)
    print(f"errors = {errors}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
