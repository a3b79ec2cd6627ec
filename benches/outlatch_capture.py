#!/usr/bin/env python3
"""Output latch capture readout"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readout import ReadoutError, block_main  # noqa: E402

# Pulse plan of outlatch_capture.sp: one pulse a period, SET for 1 and RESET for 0
VALUES = [0, 1, 0, 0, 1, 1, 0]
FIRST_NS = 5.0
PERIOD_NS = 10.0
WIDTH_NS = 1.5
EDGE_NS = 0.1

# Check Q this long after the pulse has ended, and again this long before the next one
AFTER_NS = 0.5
BEFORE_NS = 0.2

WAVES = ["v(q)", "v(set)", "v(reset)"]


def schedule():
    """Each pulse's value and its times in ns: middle of the pulse, first check, last check."""
    pulses = []
    for index, value in enumerate(VALUES):
        start = FIRST_NS + index * PERIOD_NS
        pulses.append({
            "value": value,
            "start": start,
            "middle": start + (EDGE_NS + WIDTH_NS) / 2,
            "after": start + WIDTH_NS + EDGE_NS + AFTER_NS,
            "before": start + PERIOD_NS - BEFORE_NS,
        })
    return pulses


def on_rail(level, value, vdd):
    """True when level lies within 10% of VDD of the rail that value names."""
    return level >= 0.9 * vdd if value else level <= 0.1 * vdd


def span(time, wave, start, stop):
    """Samples of wave in [start, stop] with both ends interpolated."""
    inside = wave[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, wave)
    return np.concatenate([ends, inside])


def check_stimulus(time, waves, pulse, vdd):
    """Fail the run unless only the expected input is high mid-pulse and both are low in the gap."""
    driven, idle = ("v(set)", "v(reset)") if pulse["value"] else ("v(reset)", "v(set)")
    middle = pulse["middle"] * 1e-9
    if not on_rail(np.interp(middle, time, waves[driven]), 1, vdd):
        raise ReadoutError(f"{driven} is not high in its pulse at {pulse['start']} ns")
    if not on_rail(np.interp(middle, time, waves[idle]), 0, vdd):
        raise ReadoutError(f"{idle} is not low during the pulse at {pulse['start']} ns")
    for name in ("v(set)", "v(reset)"):
        gap = span(time, waves[name], pulse["after"] * 1e-9, pulse["before"] * 1e-9)
        if np.max(gap) > 0.1 * vdd:
            raise ReadoutError(f"{name} is not low in the gap after the pulse at {pulse['start']} ns")


def count_errors(waves, vdd):
    """Wrong or off-rail Q after each pulse and over the gap up to the next one."""
    for name in WAVES:
        if name not in waves:
            raise ReadoutError(f"no waveform for {name}")
        if not np.all(np.isfinite(waves[name])):
            raise ReadoutError(f"{name} holds a value that is not a number")
    time = waves["time"]
    pulses = schedule()
    if time[0] > pulses[0]["start"] * 1e-9 or time[-1] < pulses[-1]["before"] * 1e-9:
        raise ReadoutError(f"the run covers {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, "
                           f"short of {pulses[-1]['before']} ns")
    errors = 0
    for pulse in pulses:
        check_stimulus(time, waves, pulse, vdd)
        value = pulse["value"]

        # Check Q once the pulse has ended
        level = np.interp(pulse["after"] * 1e-9, time, waves["v(q)"])
        if not on_rail(level, value, vdd):
            print(f"pulse at {pulse['start']} ns: Q is {level:.3f} V {AFTER_NS} ns after the pulse, expected {value}")
            errors += 1

        # Check that Q holds until just before the next pulse
        held = span(time, waves["v(q)"], pulse["after"] * 1e-9, pulse["before"] * 1e-9)
        worst = np.min(held) if value else np.max(held)
        if not on_rail(worst, value, vdd):
            print(f"pulse at {pulse['start']} ns: Q reaches {worst:.3f} V before the next pulse, expected {value}")
            errors += 1
    return errors


def main():
    return block_main("outlatch", "outlatch.txt", count_errors, "checks", 2 * len(VALUES))


if __name__ == "__main__":
    sys.exit(main())
