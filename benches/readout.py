#!/usr/bin/env python3
"""Read-cycle readout

Counts bit errors at the end of every read cycle and takes the access time
from the clock's 50% point to the latest Q within 10% of its rail.
"""
import json
import os
import sys
from pathlib import Path

import numpy as np

BITS = 16


class ReadoutError(Exception):
    pass


def block_main(label, filename, judge, count_name, count):
    """Judge a block bench's waves in its run folder and print its check count and errors.

    judge takes the waves and the corner's VDD and returns the failed checks.
    """
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        path = run_dir / filename
        print(f"reading {path}", flush=True)
        errors = judge(load_waves(path), vdd)
    except (ReadoutError, KeyError, ValueError, OSError) as error:
        sys.stdout.flush()
        print(f"{label} readout failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"{count_name} = {count}", flush=True)
    print(f"errors = {errors}", flush=True)
    return 0


def load_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ReadoutError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ReadoutError(f"waveform file {path} is empty")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ReadoutError(f"garbled line in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ReadoutError(f"waveform file {path} has rows of the wrong width")
    waves = {name: data[:, column] for column, name in enumerate(names)}
    time = waves.get("time")
    if time is None or np.any(np.diff(time) <= 0):
        raise ReadoutError(f"waveform file {path} has no rising time column")
    return waves


def rising_crossing(time, wave, level, start, stop):
    """First time in [start, stop] at which wave rises through level."""
    window = (time >= start) & (time <= stop)
    index = np.nonzero(window)[0]
    for i in index[:-1]:
        if wave[i] < level <= wave[i + 1]:
            return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
    return None


def settle_time(time, wave, expected, vdd, start, stop):
    """Last time in [start, stop] at which wave enters the 10% band of its expected rail."""
    window = (time >= start) & (time <= stop)
    inside = wave <= 0.1 * vdd if expected == 0 else wave >= 0.9 * vdd
    index = np.nonzero(window)[0]
    if not inside[index[-1]]:
        return None
    outside = index[~inside[index]]
    if len(outside) == 0:
        return start
    return time[outside[-1] + 1]


def evaluate(plan, waves, vdd):
    """Errors over every read and the worst access time in ns."""
    if not plan.get("reads"):
        raise ReadoutError("the plan has no read cycle")
    time = waves["time"]
    errors = 0
    worst_ns = 0.0
    for check in plan["reads"]:
        edge = check["edge_ns"] * 1e-9
        sample = check["sample_ns"] * 1e-9
        if sample > time[-1]:
            raise ReadoutError(f"the run stops before the read at {check['edge_ns']} ns")
        clock = rising_crossing(time, waves["v(clk)"], vdd / 2, edge - 2e-9, edge + 2e-9)
        if clock is None:
            raise ReadoutError(f"no clock edge near {check['edge_ns']} ns")
        for bit in range(BITS):
            name = f"v(q{bit})"
            if name not in waves:
                raise ReadoutError(f"no waveform for {name}")
            expected = (check["word"] >> bit) & 1
            level = np.interp(sample, time, waves[name])
            if (level > vdd / 2) != bool(expected):
                errors += 1
                worst_ns = max(worst_ns, (sample - clock) * 1e9)
                continue
            settled = settle_time(time, waves[name], expected, vdd, clock, sample)
            if settled is None:
                worst_ns = max(worst_ns, (sample - clock) * 1e9)
            else:
                worst_ns = max(worst_ns, (settled - clock) * 1e9)
    return errors, worst_ns


def falling_crossing(time, wave, level, start, stop):
    """First time in [start, stop] at which wave falls through level."""
    window = (time >= start) & (time <= stop)
    index = np.nonzero(window)[0]
    for i in index[:-1]:
        if wave[i] > level >= wave[i + 1]:
            return time[i] + (wave[i] - level) * (time[i + 1] - time[i]) / (wave[i] - wave[i + 1])
    return None


def last_fall(time, wave, level, start, stop):
    """Time in [start, stop] after which wave stays below level until stop, None if it ends above."""
    window = (time >= start) & (time <= stop)
    index = np.nonzero(window)[0]
    above = index[wave[index] >= level]
    if len(above) == 0:
        return start
    i = above[-1]
    if i == index[-1]:
        return None
    return time[i] + (wave[i] - level) * (time[i + 1] - time[i]) / (wave[i] - wave[i + 1])


def precharge_gaps(plan, waves, vdd):
    """Time from the last word line below 10% of VDD to PRE_N below 90% of VDD, each access.

    A negative gap means the precharge turned on while a word line was still up.
    """
    accesses = plan.get("accesses")
    if not accesses:
        raise ReadoutError("the plan has no access cycle")
    lines = [f"v(xcore.wl{row})" for row in range(plan["rows"])] + \
        [f"v(xcore.rwl{row})" for row in range(plan["rows"])]
    for name in ["v(xcore.pre_n)"] + lines:
        if name not in waves:
            raise ReadoutError(f"no waveform for {name}")
    time = waves["time"]
    envelope = np.max(np.array([waves[name] for name in lines]), axis=0)
    precharge = waves["v(xcore.pre_n)"]
    cycle = plan["cycle_ns"] * 1e-9
    gaps = []
    for access in accesses:
        start = access["edge_ns"] * 1e-9
        stop = start + cycle
        if stop > time[-1]:
            raise ReadoutError(f"the run stops before the end of the access at {access['edge_ns']} ns")
        line_up = rising_crossing(time, envelope, 0.9 * vdd, start, stop)
        if line_up is None:
            raise ReadoutError(f"no word line rose in the {access['kind']} at {access['edge_ns']} ns")
        precharge_off = rising_crossing(time, precharge, 0.9 * vdd, start, stop)
        if precharge_off is None:
            raise ReadoutError(f"PRE_N did not rise in the {access['kind']} at {access['edge_ns']} ns")
        precharge_on = falling_crossing(time, precharge, 0.9 * vdd, precharge_off, stop)
        if precharge_on is None:
            raise ReadoutError(f"PRE_N did not fall in the {access['kind']} at {access['edge_ns']} ns")
        lines_down = last_fall(time, envelope, 0.1 * vdd, line_up, stop)
        if lines_down is None:
            raise ReadoutError(f"a word line is still up at the end of the {access['kind']} at {access['edge_ns']} ns")
        gaps.append((precharge_on - lines_down) * 1e9)
    return gaps


def band_entry(time, waves, word, vdd, start, stop):
    """First time in [start, stop] from which every Q sits in the 10% band of word until stop."""
    latest = start
    for bit in range(BITS):
        expected = (word >> bit) & 1
        settled = settle_time(time, waves[f"v(q{bit})"], expected, vdd, start, stop)
        if settled is None:
            return None
        latest = max(latest, settled)
    return latest


def word_at(time, waves, when, vdd):
    word = 0
    for bit in range(BITS):
        if np.interp(when, time, waves[f"v(q{bit})"]) > vdd / 2:
            word |= 1 << bit
    return word


def evaluate_wake(plan, waves, vdd):
    """Wake time from the fall of SLEEP to the first correct retained word, and read faults.

    A read counts as accepted when READY is high at its clock edge; an accepted read
    must return its word, and Q must keep the held word until the first accepted read.
    """
    for name in ["v(clk)", "v(sleep)", "v(ready)"] + [f"v(q{bit})" for bit in range(BITS)]:
        if name not in waves:
            raise ReadoutError(f"no waveform for {name}")
    time = waves["time"]
    reads = plan["wake_reads"]
    if not reads:
        raise ReadoutError("the plan has no wake-up read")
    if reads[-1]["sample_ns"] * 1e-9 > time[-1]:
        raise ReadoutError("the run stops before the last wake-up read")
    sleep_fall = plan["sleep_fall_ns"] * 1e-9
    falling = np.nonzero((waves["v(sleep)"][:-1] >= vdd / 2) & (waves["v(sleep)"][1:] < vdd / 2)
                         & (time[1:] > sleep_fall - 2e-9))[0]
    if len(falling) == 0:
        raise ReadoutError("SLEEP never falls")
    sleep_fall = time[falling[0] + 1]

    faults = 0
    wake = None
    accepted_any = False
    for check in reads:
        edge = check["edge_ns"] * 1e-9
        sample = check["sample_ns"] * 1e-9
        clock = rising_crossing(time, waves["v(clk)"], vdd / 2, edge - 2e-9, edge + 2e-9)
        if clock is None:
            raise ReadoutError(f"no clock edge near {check['edge_ns']} ns")
        accepted = np.interp(clock, time, waves["v(ready)"]) > vdd / 2
        word = word_at(time, waves, sample, vdd)
        if accepted:
            accepted_any = True
            if word != check["word"]:
                print(f"accepted read at {check['edge_ns']} ns returned {word:04X}, not {check['word']:04X}")
                faults += 1
        elif not accepted_any and word != plan["held_word"]:
            print(f"Q changed to {word:04X} before READY at {check['edge_ns']} ns")
            faults += 1
        if wake is None and word == plan["retained_word"]:
            entry = band_entry(time, waves, plan["retained_word"], vdd, clock, sample)
            wake = (entry if entry is not None else sample) - sleep_fall
    if wake is None:
        raise ReadoutError("the retained word never came out")
    return wake * 1e9, faults


def main_wake(plan, waves, vdd):
    wake_ns, faults = evaluate_wake(plan, waves, vdd)
    print(f"read_faults = {faults}")
    if faults:
        print("readout failed: reads after wake-up returned wrong data", file=sys.stderr)
        return 1
    print(f"wake_ns = {wake_ns:.2f}")
    return 0


def main(argv):
    if len(argv) != 2:
        print("usage: readout.py PLAN.json  (waveforms from $SIGNOFF_DIR/q.txt)", file=sys.stderr)
        return 2
    try:
        plan = json.loads(Path(argv[1]).read_text())
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(f"reading {run_dir / 'q.txt'} against {argv[1]}")
        waves = load_waves(run_dir / "q.txt")
        if "wake_reads" in plan:
            return main_wake(plan, waves, vdd)
        errors, access_ns = evaluate(plan, waves, vdd)
    except (ReadoutError, KeyError, ValueError, OSError) as error:
        print(f"readout failed: {error}", file=sys.stderr)
        return 1
    if "accesses" in plan:
        try:
            print(f"reading {run_dir / 'lines.txt'} for the precharge gap")
            gaps = precharge_gaps(plan, load_waves(run_dir / "lines.txt"), vdd)
        except (ReadoutError, KeyError, ValueError, OSError) as error:
            print(f"readout failed: {error}", file=sys.stderr)
            return 1
        print(f"accesses = {len(gaps)}")
        print(f"pre_gap_ns = {min(gaps):.3f}")
    print(f"reads = {len(plan['reads'])}")
    print(f"errors = {errors}")
    print(f"access_ns = {access_ns:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
