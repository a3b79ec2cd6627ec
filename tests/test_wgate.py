"""Tests of the write clock gate readout"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wgate_clock  # noqa: E402
from readout import ReadoutError, load_waves  # noqa: E402

VDD = 1.8
SCRIPT = str(ROOT / "benches" / "wgate_clock.py")
DECK = ROOT / "benches" / "wgate_clock.sp"
GARBLED = ROOT / "tests" / "cases" / "wgate_clock_garbled.txt"
KINDS = wgate_clock.KINDS
WRITES = sum(kind == "write" for kind in KINDS)
OTHERS = len(KINDS) - WRITES


def ramp(time_ns, start_ns, low, high, edge_ns=0.1):
    """An edge from low to high that starts at start_ns and lasts edge_ns."""
    return low + (high - low) * np.clip((time_ns - start_ns) / edge_ns, 0.0, 1.0)


def gate_waves(kinds=KINDS, pulse=lambda index, kinds: kinds[index] == "write", level=1.0, stop_ns=362.0,
               rise_ns=0.1):
    """GCLK, EN, WE and GCLKW of a gate that pulses in the cycles that pulse picks.

    GCLK rises 0.2 ns after each planned edge and falls 10 ns later, EN and WE
    change 0.2 ns after each falling edge, and GCLKW follows GCLK by 0.1 ns up to
    level (in units of VDD) in every pulsed cycle, rising linearly over rise_ns.
    """
    time = np.arange(0.0, stop_ns, 0.01)
    first, period = wgate_clock.FIRST_EDGE_NS, wgate_clock.PERIOD_NS
    gclk = np.zeros_like(time)
    gclkw = np.zeros_like(time)
    en = np.zeros_like(time)
    we = np.zeros_like(time)
    for index in range(len(kinds) + 1):
        edge = first + index * period
        high = ramp(time, edge + 0.2, 0.0, VDD) - ramp(time, edge + 10.2, 0.0, VDD)
        gclk += high
        if index < len(kinds) and pulse(index, kinds):
            gclkw += level * (ramp(time, edge + 0.3, 0.0, VDD, rise_ns) - ramp(time, edge + 10.3, 0.0, VDD))
    previous = (0, 0)
    for index, kind in enumerate(kinds):
        launch = first + index * period - period / 2 + 0.2
        pins = wgate_clock.PINS[kind]
        en += ramp(time, launch, 0.0, VDD * (pins[0] - previous[0]))
        we += ramp(time, launch, 0.0, VDD * (pins[1] - previous[1]))
        previous = pins
    return {"time": time * 1e-9, "v(gclk)": gclk, "v(en)": en, "v(we)": we, "v(gclkw)": gclkw}


def add_pulse(waves, start_ns, width_ns, level):
    """Add a square glitch of level (units of VDD) to GCLKW."""
    ns = waves["time"] * 1e9
    waves["v(gclkw)"] = np.where((ns >= start_ns) & (ns < start_ns + width_ns), level * VDD, waves["v(gclkw)"])
    return waves


def cycle_start(index):
    return wgate_clock.FIRST_EDGE_NS + index * wgate_clock.PERIOD_NS


def write_file(path, waves):
    names = ["time", "v(gclk)", "v(en)", "v(we)", "v(gclkw)"]
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")


def run_script(tmp_path, waves=None):
    if waves is not None:
        write_file(tmp_path / "wgate_clock.txt", waves)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_plan_holds_every_order():
    print("checking that every ordered pair of write, read, idle and idle with WE occurs")
    pairs = set(zip(KINDS, KINDS[1:]))
    assert pairs == {(a, b) for a in wgate_clock.PINS for b in wgate_clock.PINS}


def test_deck_pins_follow_the_plan():
    print("checking the deck's EN and WE sources against the readout's cycles")
    text = DECK.read_text()
    levels = {}
    for name in ("en", "we"):
        match = re.search(rf"^v{name} {name}_src 0 pwl\((.*)\)$", text, re.MULTILINE)
        assert match, f"no source for {name} in the deck"
        fields = match.group(1).replace("{vdd}", "1").split()
        times = [float(value.rstrip("n")) for value in fields[0::2]]
        values = [float(value) for value in fields[1::2]]
        levels[name] = (times, values)
    for index, kind in enumerate(KINDS):
        sample = cycle_start(index) - 5.0
        for name, expected in zip(("en", "we"), wgate_clock.PINS[kind]):
            source = np.interp(sample, *levels[name])
            # The bench driver inverts its source
            assert 1 - source == expected, f"{name} in cycle {index} ({kind})"


def test_check_count():
    print("checking two checks for each write and one for every other cycle")
    assert wgate_clock.check_count() == 2 * WRITES + OTHERS == 21


def test_ideal_gate_has_no_error():
    print("checking an ideal gate over every cycle")
    assert wgate_clock.count_errors(gate_waves(), VDD) == 0


def test_gate_that_never_pulses():
    print("checking a gate whose output stays low")
    assert wgate_clock.count_errors(gate_waves(pulse=lambda index, kinds: False), VDD) == WRITES


def test_ungated_clock():
    print("checking a gate that passes GCLK in every cycle")
    assert wgate_clock.count_errors(gate_waves(pulse=lambda index, kinds: True), VDD) == OTHERS


def test_request_one_cycle_late():
    print("checking a gate that pulses on the previous cycle's request")
    late = gate_waves(pulse=lambda index, kinds: index > 0 and kinds[index - 1] == "write")
    # three writes after a non-write lose their pulse, three cycles after a write pulse wrongly
    assert wgate_clock.count_errors(late, VDD) == 6


def test_weak_pulse_band_is_ninety_percent():
    print("checking pulses at 91% and at 85% of VDD")
    assert wgate_clock.count_errors(gate_waves(level=0.91), VDD) == 0
    assert wgate_clock.count_errors(gate_waves(level=0.85), VDD) == WRITES


def test_slow_pulse_limit_is_half_the_high_phase():
    print("checking pulses that reach 90% of VDD about 4.3 ns and 8.2 ns after GCLK")
    assert wgate_clock.count_errors(gate_waves(rise_ns=4.7), VDD) == 0
    assert wgate_clock.count_errors(gate_waves(rise_ns=9.0), VDD) == WRITES


def test_pulse_dip_at_either_end_of_the_high_phase():
    print("checking a dip early and a dip late in the high phase of a write")
    for offset in (1.5, 9.5):
        waves = add_pulse(gate_waves(), cycle_start(7) + offset, 0.2, 0.5)
        assert wgate_clock.count_errors(waves, VDD) == 1, offset


def test_glitch_at_either_end_of_a_read():
    print("checking a glitch early and a glitch late in a read cycle")
    for offset in (0.5, 19.5):
        waves = add_pulse(gate_waves(), cycle_start(9) + offset, 0.2, 0.5)
        assert wgate_clock.count_errors(waves, VDD) == 1, offset


def test_glitch_at_the_falling_edge_before_a_write():
    print("checking a glitch as GCLK falls in the read before a write")
    waves = add_pulse(gate_waves(), cycle_start(9) + 10.25, 0.15, 0.3)
    assert wgate_clock.count_errors(waves, VDD) == 1


def test_glitch_in_the_low_phase_of_a_write():
    print("checking a glitch in the low phase after a write pulse")
    waves = add_pulse(gate_waves(), cycle_start(8) + 15.0, 0.2, 0.5)
    assert wgate_clock.count_errors(waves, VDD) == 1


def test_low_band_is_ten_percent():
    print("checking glitches of 9% and 11% of VDD in an idle cycle")
    assert wgate_clock.count_errors(add_pulse(gate_waves(), cycle_start(5) + 5.0, 0.5, 0.09), VDD) == 0
    assert wgate_clock.count_errors(add_pulse(gate_waves(), cycle_start(5) + 5.0, 0.5, 0.11), VDD) == 1


def test_wrong_pins_fail():
    print("checking EN and WE swapped against the plan")
    waves = gate_waves()
    waves["v(en)"], waves["v(we)"] = waves["v(we)"], waves["v(en)"]
    with pytest.raises(ReadoutError):
        wgate_clock.count_errors(waves, VDD)


def test_missing_clock_edge_fails():
    print("checking a GCLK that misses an edge")
    waves = gate_waves()
    ns = waves["time"] * 1e9
    waves["v(gclk)"][(ns > cycle_start(6) - 1) & (ns < cycle_start(6) + 12)] = 0.0
    with pytest.raises(ReadoutError):
        wgate_clock.count_errors(waves, VDD)


def test_short_run_fails():
    print("checking a run that stops before the last cycle closes")
    with pytest.raises(ReadoutError):
        wgate_clock.count_errors(gate_waves(stop_ns=355.0), VDD)


def test_missing_wave_fails():
    print("checking waves without GCLKW")
    waves = gate_waves()
    del waves["v(gclkw)"]
    with pytest.raises(ReadoutError):
        wgate_clock.count_errors(waves, VDD)


def test_script_on_missing_and_garbled_files(tmp_path):
    print("checking the script on a missing and a garbled waveform file")
    missing = run_script(tmp_path)
    assert missing.returncode != 0 and "errors =" not in missing.stdout
    (tmp_path / "wgate_clock.txt").write_text(GARBLED.read_text())
    garbled = run_script(tmp_path)
    assert garbled.returncode != 0 and "errors =" not in garbled.stdout


def test_script_on_known_waves(tmp_path):
    print("checking the script end to end on a gate that never pulses")
    waves = gate_waves(pulse=lambda index, kinds: False)
    write_file(tmp_path / "wgate_clock.txt", waves)
    assert load_waves(tmp_path / "wgate_clock.txt")["v(gclkw)"].shape == waves["v(gclkw)"].shape
    result = run_script(tmp_path)
    assert result.returncode == 0
    lines = result.stdout.strip().splitlines()
    assert lines[-2] == "checks = 21"
    assert lines[-1] == f"errors = {WRITES}"
