#!/usr/bin/env python3
"""Array header switch readout"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readout import ReadoutError, block_main  # noqa: E402

# Sequencer timing and the rail bands (V)
CYCLE_NS = 20.0
ACTIVE_SETTLE_CYCLES = 2
RETENTION_SETTLE_CYCLES = 10
BAND = 0.020
OVERSHOOT_LIMIT = 0.1

SIGNALS = ["v(act_en)", "v(ret_en)", "v(vdd)", "v(vret)", "v(vdda)"]


def crossings(time, wave, level):
    """Times (s) and senses (+1 rising, -1 falling) at which wave crosses level."""
    above = wave >= level
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        when = time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
        found.append((float(when), 1 if above[i + 1] else -1))
    return found


def level(waves, name, time):
    return float(np.interp(time, waves["time"], waves[name]))


def overshoot(waves):
    """Highest VDDA over VDD (V) and its time (s)."""
    above = waves["v(vdda)"] - waves["v(vdd)"]
    worst = int(np.argmax(above))
    return float(above[worst]), float(waves["time"][worst])


def sequence(waves, vdd):
    """Edge times (s) of the enables, checked against the sequencer's order."""
    time = waves["time"]
    act = crossings(time, waves["v(act_en)"], vdd / 2)
    ret = crossings(time, waves["v(ret_en)"], vdd / 2)
    if [sense for _, sense in act] != [1, -1, 1]:
        raise ReadoutError(f"ACT_EN does not turn on, off and on again: edges {act}")
    if [sense for _, sense in ret] != [1, -1]:
        raise ReadoutError(f"RET_EN does not turn on and off once: edges {ret}")
    edges = {
        "act_on": act[0][0], "act_off": act[1][0], "ret_on": ret[0][0], "ret_off": ret[1][0], "act_wake": act[2][0],
    }
    order = ["act_on", "act_off", "ret_on", "ret_off", "act_wake"]
    if sorted(order, key=edges.get) != order:
        raise ReadoutError("the enables switch out of the sequencer's order: " + ", ".join(
            f"{name} {edges[name] * 1e9:.2f} ns" for name in sorted(order, key=edges.get)))

    # Require a whole cycle with both headers off at entry and at wake-up
    cycle = CYCLE_NS * 1e-9
    for before, after in (("act_off", "ret_on"), ("ret_off", "act_wake")):
        gap = edges[after] - edges[before]
        if gap < cycle - 1e-9:
            raise ReadoutError(f"only {gap * 1e9:.2f} ns with both headers off between {before} and {after}")

    # Require each state to last past the time at which it is judged
    for start, stop, cycles in (("act_on", "act_off", ACTIVE_SETTLE_CYCLES),
                                ("ret_on", "ret_off", RETENTION_SETTLE_CYCLES)):
        if edges[stop] - edges[start] <= cycles * cycle:
            raise ReadoutError(f"{stop} comes within {cycles} cycles of {start}")
    if time[-1] < edges["act_wake"] + ACTIVE_SETTLE_CYCLES * cycle:
        raise ReadoutError(f"the run stops at {time[-1] * 1e9:.2f} ns, before VDDA is judged after wake-up")
    return edges


def count_errors(waves, vdd, vret):
    """Failed rail checks: VDDA on VDD after ACT_EN, on VRET after RET_EN, never far above VDD."""
    for name in ["time"] + SIGNALS:
        if name not in waves:
            raise ReadoutError(f"no waveform for {name}")
        if not np.all(np.isfinite(waves[name])):
            raise ReadoutError(f"waveform {name} holds a value that is not a number")
    edges = sequence(waves, vdd)
    cycle = CYCLE_NS * 1e-9
    errors = 0

    # Judge VDDA against the rail of each state once it has had its settling cycles
    checks = (
        ("power-up", "act_on", ACTIVE_SETTLE_CYCLES, "VDD", vdd),
        ("retention", "ret_on", RETENTION_SETTLE_CYCLES, "VRET", vret),
        ("wake-up", "act_wake", ACTIVE_SETTLE_CYCLES, "VDD", vdd),
    )
    for label, edge, cycles, rail, target in checks:
        when = edges[edge] + cycles * cycle
        vdda = level(waves, "v(vdda)", when)
        distance = vdda - target
        print(f"{label}: {edge} at {edges[edge] * 1e9:.2f} ns, VDDA {vdda:.4f} V at {when * 1e9:.2f} ns, "
              f"{distance * 1e3:+.1f} mV from {rail} ({target:g} V)")
        if abs(distance) > BAND:
            print(f"{label}: VDDA is not within {BAND * 1e3:.0f} mV of {rail} {cycles} cycles after {edge}")
            errors += 1

    # Judge the highest VDDA over VDD anywhere in the run
    height, when = overshoot(waves)
    print(f"overshoot: VDDA at most {height * 1e3:.1f} mV above VDD, at {when * 1e9:.2f} ns")
    if height > OVERSHOOT_LIMIT:
        print(f"overshoot: VDDA rises more than {OVERSHOOT_LIMIT:g} V above VDD")
        errors += 1
    return errors


def main():
    return block_main("header_switch", "header_switch.txt",
                      lambda waves, vdd: count_errors(waves, vdd, float(os.environ["SIGNOFF_VRET"])), "checks", 4)


if __name__ == "__main__":
    sys.exit(main())
