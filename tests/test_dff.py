"""Tests of the flip-flop capture readout"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dff_capture  # noqa: E402
from readout import ReadoutError, load_waves  # noqa: E402

VDD = 1.8
CASES = ROOT / "tests" / "cases"
SAMPLES = len(dff_capture.PATTERN) * len(dff_capture.SAMPLES_NS)


def flop_waves(pattern=dff_capture.PATTERN, falling=False, delay_ns=0.3, qb=None, high=VDD, stop_ns=150.0):
    """CLK, D, Q and QB of an ideal flip-flop that loads D at each rising edge (or falling, if asked)."""
    time = np.arange(0.0, stop_ns * 1e-9, 0.05e-9)
    first, period = dff_capture.FIRST_EDGE_NS, dff_capture.PERIOD_NS
    phase = (time * 1e9 - first) % period
    clk = np.where((time * 1e9 >= first) & (phase < period / 2), VDD, 0.0)

    # Launch D at each falling edge, one bit ahead of its capture
    data = np.zeros_like(time)
    for index, bit in enumerate(pattern):
        start = first + (index - 0.5) * period if index else 0.0
        data[time * 1e9 >= start] = bit * VDD
    data[time * 1e9 >= first + (len(pattern) - 0.5) * period] = (1 - pattern[-1]) * VDD

    # Load Q from D at the chosen edge
    q = np.full_like(time, VDD)
    offset = period / 2 if falling else 0.0
    for index in range(len(pattern) + 1):
        edge = first + index * period + offset
        if edge > stop_ns:
            break
        level = np.interp(edge * 1e-9, time, data)
        q[time * 1e9 >= edge + delay_ns] = high if level > VDD / 2 else 0.0
    waves = {"time": time, "v(clk)": clk, "v(d)": data, "v(q)": q}
    waves["v(qb)"] = np.where(q > VDD / 2, 0.0, VDD) if qb is None else qb(q)
    return waves


def write_waves(path, waves):
    names = ["time", "v(clk)", "v(d)", "v(q)", "v(qb)"]
    rows = np.column_stack([waves[name] for name in names if name in waves])
    header = " ".join(name for name in names if name in waves)
    np.savetxt(path, rows, header=header, comments="")


def test_ideal_flop_has_no_error():
    print("checking an ideal flip-flop over the whole pattern")
    assert dff_capture.count_errors(flop_waves(), VDD) == 0


def test_pattern_has_both_transitions_and_both_holds():
    print("checking that the pattern holds 0 to 1, 1 to 0, 0 to 0 and 1 to 1")
    pairs = set(zip(dff_capture.PATTERN, dff_capture.PATTERN[1:]))
    assert pairs == {(0, 1), (1, 0), (0, 0), (1, 1)}


def test_falling_edge_flop_fails():
    print("checking a flip-flop that loads at the falling edge")
    errors = dff_capture.count_errors(flop_waves(falling=True), VDD)
    assert errors > 0


def test_one_wrong_capture_is_counted_at_each_sample():
    print("checking that one wrong bit gives an error for Q and QB at each of its samples")
    waves = flop_waves()
    time = waves["time"] * 1e9
    edge = dff_capture.FIRST_EDGE_NS + 3 * dff_capture.PERIOD_NS
    window = (time >= edge + 0.3) & (time < edge + dff_capture.PERIOD_NS + 0.3)
    waves["v(q)"][window] = VDD - waves["v(q)"][window]
    waves["v(qb)"][window] = VDD - waves["v(qb)"][window]
    assert dff_capture.count_errors(waves, VDD) == 2 * len(dff_capture.SAMPLES_NS)


def test_qb_equal_to_q_fails_half_the_outputs():
    print("checking a QB that follows Q instead of its complement")
    errors = dff_capture.count_errors(flop_waves(qb=lambda q: q.copy()), VDD)
    assert errors == SAMPLES


def test_weak_high_level_is_an_error():
    print("checking a Q high of 85% of VDD")
    ones = sum(dff_capture.PATTERN) * len(dff_capture.SAMPLES_NS)
    assert dff_capture.count_errors(flop_waves(high=0.85 * VDD), VDD) == ones


def test_high_level_at_91_percent_passes():
    print("checking a Q high of 91% of VDD")
    assert dff_capture.count_errors(flop_waves(high=0.91 * VDD), VDD) == 0


def test_transparent_low_latch_fails():
    print("checking a latch that follows D while CLK is low")
    waves = flop_waves()
    time = waves["time"] * 1e9
    low = waves["v(clk)"] < VDD / 2
    follow = low & (time > dff_capture.FIRST_EDGE_NS)
    waves["v(q)"] = np.where(follow, waves["v(d)"], waves["v(q)"])
    waves["v(qb)"] = VDD - waves["v(q)"]
    assert dff_capture.count_errors(waves, VDD) > 0


def test_missing_clock_edge_fails():
    print("checking a clock that misses an edge")
    waves = flop_waves()
    time = waves["time"] * 1e9
    edge = dff_capture.FIRST_EDGE_NS + 2 * dff_capture.PERIOD_NS
    waves["v(clk)"][(time > edge - 2) & (time < edge + 5)] = 0.0
    with pytest.raises(ReadoutError):
        dff_capture.count_errors(waves, VDD)


def test_wrong_data_at_the_pin_fails():
    print("checking a D that is not the planned bit at an edge")
    with pytest.raises(ReadoutError):
        dff_capture.count_errors(flop_waves(pattern=(0, 1, 1, 0, 1, 1, 0)), VDD)


def test_short_run_fails():
    print("checking a run that stops before the last sample")
    with pytest.raises(ReadoutError):
        dff_capture.count_errors(flop_waves(stop_ns=140.0), VDD)


def test_missing_wave_fails():
    print("checking waves without QB")
    waves = flop_waves()
    del waves["v(qb)"]
    with pytest.raises(ReadoutError):
        dff_capture.count_errors(waves, VDD)


def test_garbled_file_fails():
    print("checking a garbled waveform file")
    with pytest.raises(ReadoutError):
        load_waves(CASES / "dff_capture_garbled.txt")


def with_hold(waves, kind="static"):
    """Append the stopped clock to waves that end at 150 ns: 2 us high, 2 us low, one more edge.

    kind "static" holds Q, "dynamic" lets Q decay with a 1 us time constant while the
    clock is stopped, and "transparent" lets Q follow D while CLK is high.
    """
    time = np.arange(dff_capture.HOLD_EDGE_NS, dff_capture.HOLD_EDGE_NS + 2 * dff_capture.HOLD_NS + 10.0, 0.5)
    edge, hold = dff_capture.HOLD_EDGE_NS, dff_capture.HOLD_NS
    clk = np.where((time < edge + hold) | (time >= edge + 2 * hold), VDD, 0.0)
    data = np.where(time < edge + hold / 2, VDD, 0.0)
    q = np.where((time >= edge + 0.3) & (time < edge + 2 * hold + 0.3), VDD, 0.0)
    if kind == "dynamic":
        stopped = (time >= edge + 0.3) & (time < edge + 2 * hold + 0.3)
        q = np.where(stopped, VDD * np.exp(-(time - edge) / 1000.0), q)
    elif kind == "transparent":
        q = np.where(clk > VDD / 2, data, q)
        q[time < edge + 0.3] = waves["v(q)"][-1]
        q[(time >= edge + hold) & (time < edge + 2 * hold + 0.3)] = 0.0
    extended = {"time": np.concatenate([waves["time"], time * 1e-9])}
    for name, level in (("v(clk)", clk), ("v(d)", data), ("v(q)", q), ("v(qb)", VDD - q)):
        extended[name] = np.concatenate([waves[name], level])
    return extended


def test_static_hold_has_no_error():
    print("checking an ideal flip-flop through the stopped clock")
    assert dff_capture.count_hold_errors(with_hold(flop_waves()), VDD) == 0


def test_dynamic_hold_fails():
    print("checking a flip-flop without keepers whose Q decays while the clock is stopped")
    errors = dff_capture.count_hold_errors(with_hold(flop_waves(), "dynamic"), VDD)
    # every sample from the middle of the high phase to the end of the low phase, Q and QB
    assert errors == 8


def test_transparent_high_master_fails():
    print("checking a flip-flop whose Q follows D while CLK is high")
    errors = dff_capture.count_hold_errors(with_hold(flop_waves(), "transparent"), VDD)
    # the samples after D falls in the high phase and at the end of the low phase, Q and QB
    assert errors == 6


def test_hold_needs_the_stopped_edge():
    print("checking a run without the edge after the stopped clock")
    waves = with_hold(flop_waves())
    time = waves["time"] * 1e9
    waves["v(clk)"][time > dff_capture.HOLD_EDGE_NS + 2 * dff_capture.HOLD_NS - 5] = 0.0
    with pytest.raises(ReadoutError):
        dff_capture.count_hold_errors(waves, VDD)


def test_hold_needs_d_to_fall_in_the_high_phase():
    print("checking a D that never falls in the stopped high phase")
    waves = with_hold(flop_waves())
    time = waves["time"] * 1e9
    waves["v(d)"][time > dff_capture.HOLD_EDGE_NS] = VDD
    with pytest.raises(ReadoutError):
        dff_capture.count_hold_errors(waves, VDD)


def run_main(tmp_path, waves=None):
    if waves is not None:
        write_waves(tmp_path / "dff.txt", waves)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "dff_capture.py")],
                          capture_output=True, text=True, env=environment)


def test_main_prints_errors_last(tmp_path):
    print("checking the script's last line on ideal waves")
    result = run_main(tmp_path, with_hold(flop_waves()))
    assert result.returncode == 0
    assert result.stdout.strip().splitlines()[-1] == "errors = 0"


def test_main_counts_a_falling_edge_flop(tmp_path):
    print("checking the script's count on a falling-edge flip-flop")
    result = run_main(tmp_path, with_hold(flop_waves(falling=True)))
    assert result.returncode == 0
    last = result.stdout.strip().splitlines()[-1]
    assert last.startswith("errors = ") and int(last.split("=")[1]) > 0


def test_main_fails_without_a_file(tmp_path):
    print("checking the script without a waveform file")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "errors =" not in result.stdout
