#!/usr/bin/env python3
"""Flip-flop capture readout"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readout import ReadoutError, block_main, rising_crossing  # noqa: E402

# Stimulus of benches/dff_capture.sp: the bit captured at each rising edge
PATTERN = (0, 1, 0, 0, 1, 1, 0)
FIRST_EDGE_NS = 10.0
PERIOD_NS = 20.0
EDGE_WINDOW_NS = 1.0

# Sample points after each rising edge: mid-high, mid-low and just before the next edge
SAMPLES_NS = (5.0, 15.0, 19.0)


def within_rail(level, bit, vdd):
    return level >= 0.9 * vdd if bit else level <= 0.1 * vdd


def check_signals(waves):
    for name in ("v(clk)", "v(d)", "v(q)", "v(qb)"):
        if name not in waves:
            raise ReadoutError(f"no waveform for {name}")


def judge_capture(waves, edge_ns, bit, offsets, vdd, note=""):
    """Failed Q and QB levels at offsets (ns) after the edge near edge_ns that captures bit."""
    time = waves["time"]
    edge = edge_ns * 1e-9
    window = EDGE_WINDOW_NS * 1e-9

    # Check the stimulus at the flip-flop's own pins
    crossing = rising_crossing(time, waves["v(clk)"], vdd / 2, edge - window, edge + window)
    if crossing is None:
        raise ReadoutError(f"no rising CLK edge near {edge_ns:.1f} ns")
    data = np.interp(crossing, time, waves["v(d)"])
    if not within_rail(data, bit, vdd):
        raise ReadoutError(f"D is {data:.3f} V at the edge at {edge_ns:.1f} ns, not a clean {bit}")

    # Judge Q and QB at each sample
    errors = 0
    for offset in offsets:
        sample = edge + offset * 1e-9
        if sample > time[-1]:
            raise ReadoutError(f"the run stops before {sample * 1e9:.1f} ns")
        for name, expected in (("Q", bit), ("QB", 1 - bit)):
            level = np.interp(sample, time, waves[f"v({name.lower()})"])
            if not within_rail(level, expected, vdd):
                print(f"{name} is {level:.3f} V at {sample * 1e9:.1f} ns{note}, expected {expected}", flush=True)
                errors += 1
    return errors


def count_errors(waves, vdd, pattern=PATTERN):
    """Wrong or weak Q and QB levels over every sample of every captured bit."""
    check_signals(waves)
    return sum(judge_capture(waves, FIRST_EDGE_NS + index * PERIOD_NS, bit, SAMPLES_NS, vdd)
               for index, bit in enumerate(pattern))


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
    check_signals(waves)
    time = waves["time"]
    errors = sum(judge_capture(waves, edge_ns, bit, offsets, vdd, " with the clock stopped")
                 for edge_ns, bit, offsets in HOLD_CHECKS)

    # Check that D did fall while CLK was high
    toggle = (HOLD_EDGE_NS + HOLD_NS / 2 + 5.0) * 1e-9
    if not within_rail(np.interp(toggle, time, waves["v(d)"]), 0, vdd):
        raise ReadoutError("D did not fall in the stopped high phase")
    if not within_rail(np.interp(toggle, time, waves["v(clk)"]), 1, vdd):
        raise ReadoutError("CLK is not high in the stopped high phase")
    return errors


def main():
    return block_main("flip-flop", "dff.txt", lambda waves, vdd: count_errors(waves, vdd) + count_hold_errors(waves, vdd),
                      "samples", len(PATTERN) * len(SAMPLES_NS) * 2 + HOLD_SAMPLES)


if __name__ == "__main__":
    sys.exit(main())
