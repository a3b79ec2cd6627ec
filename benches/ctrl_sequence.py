#!/usr/bin/env python3
"""Access control sequence readout"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readout import ReadoutError, block_main, falling_crossing, last_fall, rising_crossing  # noqa: E402

# Cycles of benches/ctrl_sequence.sp, one for each rising CLK edge
CYCLES = ("idle", "idle", "write", "idle", "read", "write", "write", "read", "read", "idle", "write",
          "clamp", "clamp", "read", "clamp")
FIRST_EDGE_NS = 10.0
PERIOD_NS = 20.0
EDGE_WINDOW_NS = 1.0

SIGNALS = ("v(clk)", "v(clamp)", "v(gclk)", "v(wlen)", "v(wep)", "v(rlen)", "v(sae)", "v(pre_n)", "v(wl0)", "v(rwl0)")

# Enables that must pulse in each kind of cycle and stay low in every other
ENABLES = (("WLEN", "write"), ("WEP", "write"), ("RLEN", "read"), ("SAE", "read"))
CLAMPED = ("GCLK", "WLEN", "WEP", "RLEN", "SAE")


def wave(waves, name):
    return waves[f"v({name.lower()})"]


def check_count(cycles=CYCLES):
    """Number of checks that count_errors makes over the cycles."""
    count = 0
    for kind in cycles:
        if kind == "clamp":
            count += len(CLAMPED)
        else:
            count += len(ENABLES) + 1 + (kind == "read")
    return count


def check_stimulus(waves, cycles, vdd):
    """Fail the run if the clock or the clamp is not what the deck plans."""
    for name in SIGNALS:
        if name not in waves:
            raise ReadoutError(f"no waveform for {name}")
    time = waves["time"]
    stop = (FIRST_EDGE_NS + len(cycles) * PERIOD_NS) * 1e-9
    if time[-1] < stop - 0.1e-9:
        raise ReadoutError(f"the run stops at {time[-1] * 1e9:.2f} ns, before the end of the last cycle at {stop * 1e9:g} ns")
    for index, kind in enumerate(cycles):
        edge = (FIRST_EDGE_NS + index * PERIOD_NS) * 1e-9
        window = EDGE_WINDOW_NS * 1e-9
        if rising_crossing(time, waves["v(clk)"], vdd / 2, edge - window, edge + window) is None:
            raise ReadoutError(f"no rising CLK edge near {edge * 1e9:.1f} ns")
        clamp = np.interp(edge, time, waves["v(clamp)"])
        if kind == "clamp" and clamp < 0.9 * vdd or kind != "clamp" and clamp > 0.1 * vdd:
            raise ReadoutError(f"CLAMP is {clamp:.3f} V at the {kind} cycle's edge at {edge * 1e9:.1f} ns")


def precharge_order(waves, start, stop, vdd):
    """True where PRE_N stays above 90% of VDD while either word line is above 10%."""
    time = waves["time"]
    envelope = np.maximum(waves["v(wl0)"], waves["v(rwl0)"])
    precharge = waves["v(pre_n)"]
    line_up = rising_crossing(time, envelope, 0.1 * vdd, start, stop)
    if line_up is None:
        return False, "no word line rose above 10% of VDD"
    lines_down = last_fall(time, envelope, 0.1 * vdd, line_up, stop)
    if lines_down is None:
        return False, "a word line is still above 10% of VDD at the end of the cycle"
    if np.interp(line_up, time, precharge) < 0.9 * vdd:
        return False, f"PRE_N is {np.interp(line_up, time, precharge):.3f} V when a word line rises at {line_up * 1e9:.2f} ns"
    early = falling_crossing(time, precharge, 0.9 * vdd, line_up, lines_down)
    if early is not None:
        return False, f"PRE_N falls below 90% of VDD at {early * 1e9:.2f} ns, before the word lines are down at {lines_down * 1e9:.2f} ns"
    window = (time >= start) & (time < stop)
    overlap = window & (envelope >= 0.1 * vdd) & (precharge < 0.9 * vdd)
    if np.any(overlap):
        return False, f"PRE_N is under 90% of VDD at {time[np.argmax(overlap)] * 1e9:.2f} ns while a word line is up"
    gap = (falling_crossing(time, precharge, 0.9 * vdd, lines_down, stop) or stop) - lines_down
    return True, f"word lines down {gap * 1e9:.2f} ns before PRE_N falls"


def count_errors(waves, vdd, cycles=CYCLES):
    """Failed enable levels, SAE order, precharge order and clamp checks over every cycle."""
    check_stimulus(waves, cycles, vdd)
    time = waves["time"]
    errors = 0
    for index, kind in enumerate(cycles):
        start = (FIRST_EDGE_NS + index * PERIOD_NS) * 1e-9
        stop = start + PERIOD_NS * 1e-9
        window = (time >= start) & (time < stop)
        label = f"{kind} at {start * 1e9:g} ns"
        peaks = {name: float(np.max(wave(waves, name)[window])) for name in CLAMPED}

        # Judge the clamped cycle: the clock and every enable stay low
        if kind == "clamp":
            for name in CLAMPED:
                if peaks[name] > 0.1 * vdd:
                    print(f"{label}: {name} reaches {peaks[name]:.3f} V with the clamp on", flush=True)
                    errors += 1
            continue

        # Judge each enable against the cycle's kind
        for name, pulsed in ENABLES:
            if kind == pulsed and peaks[name] < 0.9 * vdd:
                print(f"{label}: {name} peaks at {peaks[name]:.3f} V, under 90% of VDD", flush=True)
                errors += 1
            elif kind != pulsed and peaks[name] > 0.1 * vdd:
                print(f"{label}: {name} reaches {peaks[name]:.3f} V, over 10% of VDD", flush=True)
                errors += 1

        # Judge SAE's rise against RLEN's in a read
        if kind == "read":
            rlen = rising_crossing(time, wave(waves, "RLEN"), vdd / 2, start, stop)
            sae = rising_crossing(time, wave(waves, "SAE"), vdd / 2, start, stop)
            if rlen is None or sae is None or sae <= rlen:
                print(f"{label}: SAE does not rise after RLEN (RLEN {rlen}, SAE {sae})", flush=True)
                errors += 1
            else:
                print(f"{label}: SAE rises {(sae - rlen) * 1e9:.2f} ns after RLEN", flush=True)

        # Judge the precharge against the word lines, which stay low in an idle cycle
        envelope = np.maximum(waves["v(wl0)"], waves["v(rwl0)"])[window]
        if kind == "idle" and np.max(envelope) < 0.1 * vdd:
            continue
        held, note = precharge_order(waves, start, stop, vdd)
        print(f"{label}: {note}", flush=True)
        if not held:
            errors += 1
    return errors


def access_times(waves, vdd, cycles=CYCLES):
    """Latest enable and precharge times over the accesses, in ns after CLK rises through half VDD."""
    time = waves["time"]
    found = {name: [] for name in ("rlen", "sae_half", "sae_full", "line_down", "precharge_fall")}
    for index, kind in enumerate(cycles):
        if kind not in ("read", "write"):
            continue
        start = (FIRST_EDGE_NS + index * PERIOD_NS) * 1e-9
        stop = start + PERIOD_NS * 1e-9
        clock = rising_crossing(time, waves["v(clk)"], vdd / 2, start - EDGE_WINDOW_NS * 1e-9, start + EDGE_WINDOW_NS * 1e-9)
        if clock is None:
            continue
        marks = {"precharge_fall": None}
        if kind == "read":
            marks["rlen"] = rising_crossing(time, wave(waves, "RLEN"), vdd / 2, start, stop)
            marks["sae_half"] = rising_crossing(time, wave(waves, "SAE"), vdd / 2, start, stop)
            marks["sae_full"] = rising_crossing(time, wave(waves, "SAE"), 0.9 * vdd, start, stop)
            lines_down = last_fall(time, waves["v(rwl0)"], 0.1 * vdd, start, stop)
        else:
            marks["line_down"] = last_fall(time, waves["v(wl0)"], 0.1 * vdd, start, stop)
            lines_down = marks["line_down"]
        if lines_down is not None:
            marks["precharge_fall"] = falling_crossing(time, waves["v(pre_n)"], 0.9 * vdd, lines_down, stop)
        for name, mark in marks.items():
            if mark is not None:
                found[name].append((mark - clock) * 1e9)

    # Keep the latest of each, and the earliest SAE, which sets the read stack's swing
    figures = {f"{name}_ns": max(values) for name, values in found.items() if values}
    if found["sae_half"]:
        figures["sae_half_first_ns"] = min(found["sae_half"])
    return figures


def judge(waves, vdd):
    errors = count_errors(waves, vdd)
    for name, value in access_times(waves, vdd).items():
        print(f"{name} = {value:.3f}", flush=True)
    return errors


def main():
    return block_main("ctrl_sequence", "ctrl.txt", judge, "checks", check_count())


if __name__ == "__main__":
    sys.exit(main())
