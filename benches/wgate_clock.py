#!/usr/bin/env python3
"""Write clock gate readout"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readout import ReadoutError, block_main, falling_crossing, rising_crossing  # noqa: E402

# Cycles of benches/wgate_clock.sp, one for each rising clock edge
KINDS = ("idle", "idle", "write", "idle", "read", "idle", "idle_we", "write", "write", "read",
         "write", "idle_we", "read", "read", "idle_we", "idle_we", "idle")
FIRST_EDGE_NS = 20.0
PERIOD_NS = 20.0
EDGE_WINDOW_NS = 2.0

# Pin levels of each kind of cycle: EN, WE
PINS = {"write": (1, 1), "read": (1, 0), "idle": (0, 0), "idle_we": (0, 1)}

# GCLKW must reach 90% of VDD within half the high phase and stay there until GCLK falls,
# then be back under 10% of VDD this long after GCLK falls
RISE_BY_NS = 5.0
FALL_NS = 1.0

SIGNALS = ("v(gclk)", "v(en)", "v(we)", "v(gclkw)")


def check_count(kinds=KINDS):
    """Two checks for each write (the pulse and the low phase after it), one for every other cycle."""
    return sum(2 if kind == "write" else 1 for kind in kinds)


def peak(time, wave, start, stop):
    window = (time >= start) & (time <= stop)
    inner = wave[window]
    edges = np.interp([start, stop], time, wave)
    return max(np.max(inner) if inner.size else -np.inf, np.max(edges))


def trough(time, wave, start, stop):
    """Lowest level after start up to and including stop."""
    window = (time > start) & (time <= stop)
    inner = wave[window]
    return min(np.min(inner) if inner.size else np.inf, float(np.interp(stop, time, wave)))


def clock_edges(waves, index, vdd):
    """GCLK's rise and fall in cycle index and its next rise, in seconds."""
    time, gclk = waves["time"], waves["v(gclk)"]
    edge = (FIRST_EDGE_NS + index * PERIOD_NS) * 1e-9
    window = EDGE_WINDOW_NS * 1e-9
    period = PERIOD_NS * 1e-9
    rise = rising_crossing(time, gclk, vdd / 2, edge - window, edge + window)
    if rise is None:
        raise ReadoutError(f"no rising GCLK edge near {edge * 1e9:.1f} ns")
    fall = falling_crossing(time, gclk, vdd / 2, edge + period / 2 - window, edge + period / 2 + window)
    if fall is None:
        raise ReadoutError(f"no falling GCLK edge near {(edge + period / 2) * 1e9:.1f} ns")
    following = rising_crossing(time, gclk, vdd / 2, edge + period - window, edge + period + window)
    if following is None:
        raise ReadoutError(f"no rising GCLK edge near {(edge + period) * 1e9:.1f} ns, the run ends too soon")
    return rise, fall, following


def check_pins(waves, index, kind, rise, vdd):
    """Fail the run if EN and WE at the gate's pins are not the cycle's levels at its edge."""
    for name, level in zip(("v(en)", "v(we)"), PINS[kind]):
        seen = float(np.interp(rise, waves["time"], waves[name]))
        if not (seen >= 0.9 * vdd if level else seen <= 0.1 * vdd):
            raise ReadoutError(f"{name} is {seen:.3f} V at the edge of cycle {index} ({kind}), not {level}")


def count_errors(waves, vdd, kinds=KINDS):
    """Missing or weak GCLKW pulses in writes and GCLKW above 10% of VDD in reads and idle cycles."""
    for name in SIGNALS:
        if name not in waves:
            raise ReadoutError(f"no waveform for {name}")
    time, gclkw = waves["time"], waves["v(gclkw)"]
    errors = 0
    for index, kind in enumerate(kinds):
        if kind not in PINS:
            raise ReadoutError(f"unknown cycle kind {kind}")
        rise, fall, following = clock_edges(waves, index, vdd)
        check_pins(waves, index, kind, rise, vdd)
        label = f"cycle {index} ({kind}) at {rise * 1e9:.2f} ns"
        if kind == "write":
            # Judge the pulse from its 90% crossing to the fall of GCLK, then the low phase after it
            crossing = rising_crossing(time, gclkw, 0.9 * vdd, rise, min(rise + RISE_BY_NS * 1e-9, fall))
            highest = peak(time, gclkw, fall + FALL_NS * 1e-9, following)
            if crossing is None:
                print(f"{label}: GCLKW does not reach 90% of VDD within {RISE_BY_NS:g} ns, "
                      f"at most {highest:.3f} V while GCLK is low", flush=True)
                errors += 1
            else:
                lowest = trough(time, gclkw, crossing, fall)
                print(f"{label}: GCLKW at 90% of VDD {(crossing - rise) * 1e9:.3f} ns after GCLK, "
                      f"then at least {lowest:.3f} V while GCLK is high, at most {highest:.3f} V while it is low",
                      flush=True)
                if lowest < 0.9 * vdd:
                    print(f"{label}: GCLKW does not stay above 90% of VDD in the write", flush=True)
                    errors += 1
        else:
            highest = peak(time, gclkw, rise, following)
            print(f"{label}: GCLKW at most {highest:.3f} V", flush=True)
        if highest > 0.1 * vdd:
            print(f"{label}: GCLKW rises above 10% of VDD outside a write pulse", flush=True)
            errors += 1
    return errors


def main():
    return block_main("write clock gate", "wgate_clock.txt", count_errors, "checks", check_count())


if __name__ == "__main__":
    sys.exit(main())
