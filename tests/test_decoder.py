"""Tests of the word-line decoder selection readout"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import decoder_select  # noqa: E402
from readout import ReadoutError, load_waves  # noqa: E402

VDD = 1.8
SCRIPT = str(ROOT / "benches" / "decoder_select.py")
GARBLED = ROOT / "tests" / "cases" / "decoder_select_garbled.txt"


def decoder_waves(missing=(), selected_level=1.0, glitches=(), swap_lines=False, late=False,
                  silent_enable=None, clamp_falls=True, stop_ns=210.0):
    """Ideal pins and word lines for the planned cycles.

    The selected line stays low in the cycles in missing and otherwise rises to
    selected_level of VDD. A glitch (cycle, line, offset_ns, fraction of VDD) adds a
    0.2 ns spike on a line. swap_lines raises RWL in place of WL and WL in place of
    RWL, late raises each cycle's line in the next cycle, and WLEN and RLEN stay low
    in the cycle numbered silent_enable.
    """
    time = np.arange(0.0, stop_ns * 1e-9, 0.05e-9)
    ns = time * 1e9
    waves = {name: np.zeros_like(time) for name in decoder_select.SIGNALS}
    if clamp_falls:
        waves["v(clamp_n)"][ns < 163.5] = VDD
    else:
        waves["v(clamp_n)"][:] = VDD
    for bit in range(4):
        waves[f"v(a{bit}b)"][:] = VDD
    for cycle in range(decoder_select.CYCLES):
        row, write, read, _, selected = decoder_select.plan(cycle)
        start = decoder_select.FIRST_NS + decoder_select.CYCLE_NS * cycle
        during = (ns >= start + 0.1) & (ns < start + decoder_select.CYCLE_NS + 0.1)
        for bit in range(4):
            waves[f"v(a{bit})"][during] = VDD * (row >> bit & 1)
            waves[f"v(a{bit}b)"][during] = VDD * (1 - (row >> bit & 1))
        pulse = (ns >= start + 0.4) & (ns < start + 2.4)
        if cycle != silent_enable:
            waves["v(wlen)"][pulse] = VDD if write else 0.0
            waves["v(rlen)"][pulse] = VDD if read else 0.0
        if selected is None or cycle in missing:
            continue
        if swap_lines:
            selected = selected.replace("v(wl", "v(x").replace("v(rwl", "v(wl").replace("v(x", "v(rwl")
        rise = start + 0.6 + (decoder_select.CYCLE_NS if late else 0.0)
        waves[selected][(ns >= rise) & (ns < rise + 2.0)] = VDD * selected_level
    for cycle, line, offset, fraction in glitches:
        start = decoder_select.FIRST_NS + decoder_select.CYCLE_NS * cycle + offset
        waves[line][(ns >= start) & (ns < start + 0.2)] = VDD * fraction
    waves["time"] = time
    return waves


def write_file(path, waves):
    names = ["time"] + decoder_select.SIGNALS
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")


def test_every_cycle_correct():
    print("checking 40 ideal cycles: 32 selections and 8 clamped cycles")
    assert decoder_select.count_errors(decoder_waves(), VDD) == 0


def test_missing_selections_are_counted():
    print("checking that a WL and an RWL that never rise give two errors")
    assert decoder_select.count_errors(decoder_waves(missing={3, 20}), VDD) == 2


def test_selected_band_is_ninety_percent():
    print("checking selected lines at 0.92 and at 0.88 of VDD")
    assert decoder_select.count_errors(decoder_waves(selected_level=0.92), VDD) == 0
    assert decoder_select.count_errors(decoder_waves(selected_level=0.88), VDD) == 32


def test_unselected_band_is_ten_percent():
    print("checking a glitch on WL7 in cycle 2 at 0.08 and at 0.15 of VDD")
    assert decoder_select.count_errors(decoder_waves(glitches=[(2, "v(wl7)", 0.5, 0.08)]), VDD) == 0
    assert decoder_select.count_errors(decoder_waves(glitches=[(2, "v(wl7)", 0.5, 0.15)]), VDD) == 1


def test_line_under_clamp_is_counted():
    print("checking an RWL that rises in a clamped cycle")
    assert decoder_select.count_errors(decoder_waves(glitches=[(35, "v(rwl3)", 1.0, 1.0)]), VDD) == 1


def test_highest_glitch_of_a_window_counts_in_either_order():
    print("checking two glitches on one line in one cycle, the high one first and then last")
    first = [(9, "v(rwl12)", 0.5, 0.2), (9, "v(rwl12)", 2.0, 0.05)]
    last = [(9, "v(rwl12)", 0.5, 0.05), (9, "v(rwl12)", 2.0, 0.2)]
    assert decoder_select.count_errors(decoder_waves(glitches=first), VDD) == 1
    assert decoder_select.count_errors(decoder_waves(glitches=last), VDD) == 1


def test_swapped_lines_are_counted():
    print("checking WL and RWL swapped: each selecting cycle misses one line and raises another")
    assert decoder_select.count_errors(decoder_waves(swap_lines=True), VDD) == 64


def test_late_lines_are_counted():
    print("checking each line raised one cycle late")
    # Cycle 0 misses its line; cycles 1 to 31 miss theirs and see the last one up;
    # cycle 32 sees RWL15 up under the clamp.
    assert decoder_select.count_errors(decoder_waves(late=True), VDD) == 1 + 2 * 31 + 1


def test_missing_enable_fails():
    print("checking a cycle whose enables never rise")
    with pytest.raises(ReadoutError):
        decoder_select.count_errors(decoder_waves(silent_enable=7), VDD)


def test_swapped_address_bits_fail():
    print("checking A0 and A1 swapped against the plan")
    waves = decoder_waves()
    waves["v(a0)"], waves["v(a1)"] = waves["v(a1)"], waves["v(a0)"]
    with pytest.raises(ReadoutError):
        decoder_select.count_errors(waves, VDD)


def test_clamp_that_never_falls_fails():
    print("checking a run whose CLAMP_N stays high")
    with pytest.raises(ReadoutError):
        decoder_select.count_errors(decoder_waves(clamp_falls=False), VDD)


def test_short_run_fails():
    print("checking a run that stops before the last clamped cycle ends")
    with pytest.raises(ReadoutError):
        decoder_select.count_errors(decoder_waves(stop_ns=200.0), VDD)


def test_missing_wave_fails():
    print("checking waves without RWL9")
    waves = decoder_waves()
    del waves["v(rwl9)"]
    with pytest.raises(ReadoutError):
        decoder_select.count_errors(waves, VDD)


def test_script_on_missing_and_garbled_files(tmp_path):
    print("checking the script on a missing and a garbled waveform file")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    missing = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert missing.returncode != 0 and "errors =" not in missing.stdout
    (tmp_path / "decoder_select.txt").write_text(GARBLED.read_text())
    garbled = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert garbled.returncode != 0 and "errors =" not in garbled.stdout


def test_script_on_known_waves(tmp_path):
    print("checking the script end to end on waves with one missing selection")
    waves = decoder_waves(missing={11})
    write_file(tmp_path / "decoder_select.txt", waves)
    assert load_waves(tmp_path / "decoder_select.txt")["v(wl11)"].shape == waves["v(wl11)"].shape
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    lines = result.stdout.strip().splitlines()
    assert lines[-2:] == ["checks = 1280", "errors = 1"]
