"""Tests of the output latch capture readout"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import outlatch_capture  # noqa: E402
from readout import ReadoutError, load_waves  # noqa: E402

VDD = 1.8
STEP_NS = 0.01


def trapezoid(time_ns, start, width, edge=0.1):
    """A pulse to VDD whose half-VDD points lie start + edge / 2 and width later."""
    rise = np.clip((time_ns - start) / edge, 0, 1)
    fall = np.clip((time_ns - start - width) / edge, 0, 1)
    return VDD * (rise - fall)


def latch_waves(delay_ns=0.3, high=VDD, hold=True, swapped=False, stop_ns=75.0, initial=0):
    """SET, RESET and the Q of a latch that follows each pulse after delay_ns."""
    time_ns = np.arange(0.0, stop_ns + STEP_NS / 2, STEP_NS)
    set_wave = np.zeros_like(time_ns)
    reset_wave = np.zeros_like(time_ns)
    q = np.full_like(time_ns, high if initial else 0.0)
    for pulse in outlatch_capture.schedule():
        start = pulse["start"]
        pulse_wave = trapezoid(time_ns, start, outlatch_capture.WIDTH_NS)
        if bool(pulse["value"]) != swapped:
            set_wave += pulse_wave
        else:
            reset_wave += pulse_wave
        level = high if pulse["value"] else 0.0
        q = np.where(time_ns >= start + delay_ns, level, q)
        if not hold and pulse["value"]:
            end = start + outlatch_capture.WIDTH_NS + outlatch_capture.EDGE_NS
            q = np.where(time_ns >= end, 0.0, q)
    return {"time": time_ns * 1e-9, "v(q)": q, "v(set)": set_wave, "v(reset)": reset_wave}


def test_good_latch_has_no_error():
    print("checking a latch that follows every pulse in 0.3 ns")
    assert outlatch_capture.count_errors(latch_waves(), VDD) == 0


def test_inverted_q_fails_every_check():
    print("checking that an inverted Q fails all 14 checks")
    waves = latch_waves()
    waves["v(q)"] = VDD - waves["v(q)"]
    assert outlatch_capture.count_errors(waves, VDD) == 2 * len(outlatch_capture.VALUES)


def test_latch_that_does_not_hold():
    print("checking that a Q falling back at the end of each SET pulse gives two errors a SET pulse")
    assert outlatch_capture.count_errors(latch_waves(hold=False), VDD) == 2 * sum(outlatch_capture.VALUES)


def test_slow_q_fails_each_flip():
    print("checking that Q settling 2.5 ns after the pulse starts fails at each of the four flips")
    assert outlatch_capture.count_errors(latch_waves(delay_ns=2.5), VDD) == 8


def test_q_just_inside_the_deadline_passes():
    print("checking that Q settling 2.0 ns after the pulse starts passes")
    assert outlatch_capture.count_errors(latch_waves(delay_ns=2.0), VDD) == 0


def test_weak_high_level_fails():
    print("checking that a high Q at 85% of VDD fails both checks of every SET pulse")
    assert outlatch_capture.count_errors(latch_waves(high=0.85 * VDD), VDD) == 2 * sum(outlatch_capture.VALUES)


def test_high_level_at_91_percent_passes():
    print("checking that a high Q at 91% of VDD passes")
    assert outlatch_capture.count_errors(latch_waves(high=0.91 * VDD), VDD) == 0


def test_glitch_in_a_gap_is_counted_once():
    print("checking that a 0.2 ns dip of Q to half VDD after a SET pulse is one error")
    waves = latch_waves()
    pulse = outlatch_capture.schedule()[1]
    middle = (pulse["after"] + pulse["before"]) / 2 * 1e-9
    dip = (waves["time"] > middle) & (waves["time"] < middle + 0.2e-9)
    waves["v(q)"][dip] = VDD / 2
    assert outlatch_capture.count_errors(waves, VDD) == 1


def test_supply_read_twice_as_high_fails():
    print("checking that the waves judged against twice their VDD fail the run")
    with pytest.raises(ReadoutError):
        outlatch_capture.count_errors(latch_waves(), 2 * VDD)


def test_swapped_inputs_fail_the_run():
    print("checking that SET and RESET driven the wrong way round fail the run")
    with pytest.raises(ReadoutError, match="not high in its pulse"):
        outlatch_capture.count_errors(latch_waves(swapped=True), VDD)


def test_missing_input_pulse_fails_the_run():
    print("checking that a missing SET pulse fails the run")
    waves = latch_waves()
    waves["v(set)"] = np.zeros_like(waves["v(set)"])
    with pytest.raises(ReadoutError, match="v\\(set\\) is not high"):
        outlatch_capture.count_errors(waves, VDD)


@pytest.mark.parametrize("name", outlatch_capture.WAVES)
def test_missing_waveform_fails(name):
    print(f"checking that a run without {name} fails")
    waves = latch_waves()
    del waves[name]
    with pytest.raises(ReadoutError, match="no waveform"):
        outlatch_capture.count_errors(waves, VDD)


def test_not_a_number_fails():
    print("checking that a nan in Q fails the run")
    waves = latch_waves()
    waves["v(q)"][100] = np.nan
    with pytest.raises(ReadoutError, match="not a number"):
        outlatch_capture.count_errors(waves, VDD)


def test_short_run_fails():
    print("checking that a run that stops at 60 ns fails")
    with pytest.raises(ReadoutError, match="short of"):
        outlatch_capture.count_errors(latch_waves(stop_ns=60.0), VDD)


def write_waves(path, waves):
    names = ["time"] + outlatch_capture.WAVES
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_readout(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "outlatch_capture.py")],
                          env=environment, capture_output=True, text=True)


def test_readout_prints_errors_last(tmp_path):
    print("checking the readout's last line on a good run")
    write_waves(tmp_path / "outlatch.txt", latch_waves())
    result = run_readout(tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip().splitlines()[-1] == "errors = 0"


def test_garbled_file_fails(tmp_path):
    print("checking that a garbled waveform file fails with no figure")
    shutil.copy(ROOT / "tests" / "cases" / "outlatch_capture_garbled.txt", tmp_path / "outlatch.txt")
    with pytest.raises(ReadoutError, match="garbled"):
        load_waves(tmp_path / "outlatch.txt")
    result = run_readout(tmp_path)
    assert result.returncode == 1
    assert "errors =" not in result.stdout


def test_missing_file_fails(tmp_path):
    print("checking that a run with no waveform file fails with no figure")
    result = run_readout(tmp_path)
    assert result.returncode == 1
    assert "errors =" not in result.stdout


def pulse_starts(deck, source):
    """Times in ns at which a driver's source starts to fall, so its driver output starts a pulse."""
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    values = re.search(r"pwl\((.*)\)", line).group(1).split()
    points = [(float(values[k].rstrip("n")), values[k + 1]) for k in range(0, len(values), 2)]
    starts, widths = [], []
    for (time, level), (next_time, next_level) in zip(points, points[1:]):
        if level == "{vdd}" and next_level == "0":
            starts.append(time)
        if level == "0" and next_level == "{vdd}":
            widths.append(time - starts[-1])
    return starts, widths


def test_deck_drives_the_plan():
    print("checking that the deck's SET and RESET sources follow the readout's plan")
    deck = (ROOT / "benches" / "outlatch_capture.sp").read_text()
    pulses = outlatch_capture.schedule()
    for source, value in (("vset", 1), ("vreset", 0)):
        starts, widths = pulse_starts(deck, source)
        assert starts == [pulse["start"] for pulse in pulses if pulse["value"] == value]
        assert widths == pytest.approx([outlatch_capture.WIDTH_NS] * len(starts))
    stop = float(re.search(r"^\.tran \S+ (\S+)n", deck, re.M).group(1))
    assert stop >= pulses[-1]["before"]


def test_plan_holds_both_flips_and_repeats():
    print("checking that the plan takes 1, 0, 0, 1, 1, 0 after the clearing pulse")
    assert outlatch_capture.VALUES[1:] == [1, 0, 0, 1, 1, 0]
