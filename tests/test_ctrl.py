"""Tests of the access control sequence readout"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ctrl_sequence  # noqa: E402
from readout import ReadoutError, load_waves  # noqa: E402

VDD = 1.8
CASES = ROOT / "tests" / "cases"
NAMES = ["time", "v(clk)", "v(clamp)", "v(gclk)", "v(wlen)", "v(wep)", "v(rlen)", "v(sae)", "v(pre_n)", "v(wl0)", "v(rwl0)"]


def pulse(time, start_ns, stop_ns, high=VDD):
    """A level of high from start to stop (ns) with 0.1 ns edges, 0 elsewhere."""
    ns = time * 1e9
    rise = np.clip((ns - start_ns) / 0.1, 0.0, 1.0)
    fall = np.clip((stop_ns - ns) / 0.1, 0.0, 1.0)
    return high * np.minimum(rise, fall)


def control_waves(cycles=ctrl_sequence.CYCLES, stop_ns=None, **timing):
    """Waves of an ideal control: times in ns from each rising edge, overridable by keyword."""
    times = {"gclk": (0.1, 10.0), "pre": (0.5, 6.0), "wlen": (1.0, 3.0), "wl": (1.2, 3.2),
             "rlen": (1.0, 2.6), "rwl": (1.2, 2.8), "sae": (2.2, 4.0)}
    times.update(timing)
    first, period = ctrl_sequence.FIRST_EDGE_NS, ctrl_sequence.PERIOD_NS
    stop_ns = stop_ns or first + len(cycles) * period + 1.0
    time = np.arange(0.0, stop_ns * 1e-9, 0.02e-9)
    waves = {name: np.zeros_like(time) for name in NAMES}
    waves["time"] = time
    for index, kind in enumerate(cycles):
        edge = first + index * period
        waves["v(clk)"] += pulse(time, edge, edge + period / 2)
        if kind == "clamp":
            waves["v(clamp)"] += pulse(time, edge - period / 2, edge + period / 2)
            continue
        waves["v(gclk)"] += pulse(time, edge + times["gclk"][0], edge + times["gclk"][1])
        waves["v(pre_n)"] += pulse(time, edge + times["pre"][0], edge + times["pre"][1])
        if kind == "write":
            for name in ("wlen", "wep"):
                waves[f"v({name})"] += pulse(time, edge + times["wlen"][0], edge + times["wlen"][1])
            waves["v(wl0)"] += pulse(time, edge + times["wl"][0], edge + times["wl"][1])
        elif kind == "read":
            waves["v(rlen)"] += pulse(time, edge + times["rlen"][0], edge + times["rlen"][1])
            waves["v(rwl0)"] += pulse(time, edge + times["rwl"][0], edge + times["rwl"][1])
            waves["v(sae)"] += pulse(time, edge + times["sae"][0], edge + times["sae"][1])
    waves["v(clamp)"] = np.minimum(waves["v(clamp)"], VDD)
    return waves


def cycle_window(waves, index):
    ns = waves["time"] * 1e9
    edge = ctrl_sequence.FIRST_EDGE_NS + index * ctrl_sequence.PERIOD_NS
    return (ns >= edge) & (ns < edge + ctrl_sequence.PERIOD_NS)


def first(kind):
    return ctrl_sequence.CYCLES.index(kind)


def write_waves(path, waves):
    rows = np.column_stack([waves[name] for name in NAMES if name in waves])
    header = " ".join(name for name in NAMES if name in waves)
    np.savetxt(path, rows, header=header, comments="")


def test_ideal_control_has_no_error():
    print("checking an ideal control over every cycle")
    assert ctrl_sequence.count_errors(control_waves(), VDD) == 0


def test_plan_holds_every_order_of_two_kinds():
    print("checking that the cycles hold every ordered pair of write, read and idle")
    open_cycles = [kind for kind in ctrl_sequence.CYCLES[:ctrl_sequence.CYCLES.index("clamp")]]
    pairs = set(zip(open_cycles, open_cycles[1:]))
    assert pairs == {(a, b) for a in ("write", "read", "idle") for b in ("write", "read", "idle")}
    assert "clamp" in ctrl_sequence.CYCLES


def test_check_count():
    print("checking the number of checks over the planned cycles")
    cycles = ctrl_sequence.CYCLES
    expected = 5 * cycles.count("clamp") + 5 * (len(cycles) - cycles.count("clamp")) + cycles.count("read")
    assert ctrl_sequence.check_count() == expected == 79


def test_swapped_enables_fail_every_access():
    print("checking a control that raises the read enables in writes and the write enables in reads")
    waves = control_waves()
    waves["v(wlen)"], waves["v(rlen)"] = waves["v(rlen)"].copy(), waves["v(wlen)"].copy()
    waves["v(wep)"], waves["v(sae)"] = waves["v(sae)"].copy(), waves["v(wep)"].copy()
    accesses = sum(kind in ("write", "read") for kind in ctrl_sequence.CYCLES)
    reads = ctrl_sequence.CYCLES.count("read")
    # four enables wrong in each access, and SAE does not rise after RLEN in any read
    assert ctrl_sequence.count_errors(waves, VDD) == 4 * accesses + reads


def test_write_enable_in_an_idle_cycle_is_one_error():
    print("checking a WLEN pulse in one idle cycle")
    waves = control_waves()
    window = cycle_window(waves, first("idle"))
    waves["v(wlen)"][window] = np.maximum(waves["v(wlen)"][window], 0.2 * VDD)
    assert ctrl_sequence.count_errors(waves, VDD) == 1


def test_weak_enable_fails_and_91_percent_passes():
    print("checking a WEP that peaks at 85% and at 91% of VDD")
    writes = ctrl_sequence.CYCLES.count("write")
    waves = control_waves()
    waves["v(wep)"] *= 0.85
    assert ctrl_sequence.count_errors(waves, VDD) == writes
    waves = control_waves()
    waves["v(wep)"] *= 0.91
    assert ctrl_sequence.count_errors(waves, VDD) == 0


def test_leak_of_11_percent_fails_and_9_percent_passes():
    print("checking an SAE that sits at 11% and at 9% of VDD outside the reads")
    outside = sum(kind != "read" for kind in ctrl_sequence.CYCLES)
    for level, errors in ((0.11, outside), (0.09, 0)):
        waves = control_waves()
        waves["v(sae)"] = np.maximum(waves["v(sae)"], level * VDD)
        assert ctrl_sequence.count_errors(waves, VDD) == errors


def test_sae_before_rlen_fails_each_read():
    print("checking an SAE that rises before RLEN")
    reads = ctrl_sequence.CYCLES.count("read")
    waves = control_waves(sae=(0.8, 4.0))
    assert ctrl_sequence.count_errors(waves, VDD) == reads


def test_late_precharge_release_fails_each_access():
    print("checking a PRE_N that rises after the word lines")
    accesses = sum(kind in ("write", "read") for kind in ctrl_sequence.CYCLES)
    assert ctrl_sequence.count_errors(control_waves(pre=(1.4, 6.0)), VDD) == accesses


@pytest.mark.parametrize("line", ["wl", "rwl"])
def test_early_precharge_return_fails_for_either_line(line):
    print(f"checking a PRE_N that falls while the {line.upper()} is still up")
    kind = "write" if line == "wl" else "read"
    late = {"wl": (1.2, 6.5), "rwl": (1.2, 6.5)}[line]
    errors = ctrl_sequence.count_errors(control_waves(**{line: late}), VDD)
    assert errors == ctrl_sequence.CYCLES.count(kind)


def test_precharge_just_after_the_lines_passes_and_just_before_fails():
    print("checking PRE_N falling 0.1 ns after and 0.1 ns before the last word line is down")
    assert ctrl_sequence.count_errors(control_waves(pre=(0.5, 3.35), wl=(1.2, 3.2), rwl=(1.2, 3.2)), VDD) == 0
    accesses = sum(kind in ("write", "read") for kind in ctrl_sequence.CYCLES)
    assert ctrl_sequence.count_errors(control_waves(pre=(0.5, 3.15), wl=(1.2, 3.2), rwl=(1.2, 3.2)), VDD) == accesses


def test_envelope_takes_the_later_line_in_both_orders():
    print("checking a late RWL under a timely WL and a late WL under a timely RWL in one write")
    index = first("write")
    for late, timely in (("v(rwl0)", "v(wl0)"), ("v(wl0)", "v(rwl0)")):
        waves = control_waves()
        edge = ctrl_sequence.FIRST_EDGE_NS + index * ctrl_sequence.PERIOD_NS
        window = cycle_window(waves, index)
        waves[timely][window] = pulse(waves["time"], edge + 1.2, edge + 3.2)[window]
        waves[late][window] = pulse(waves["time"], edge + 1.3, edge + 6.5)[window]
        assert ctrl_sequence.count_errors(waves, VDD) == 1


def test_access_without_a_word_line_fails():
    print("checking a write whose word line never rises")
    waves = control_waves()
    waves["v(wl0)"][cycle_window(waves, first("write"))] = 0.0
    assert ctrl_sequence.count_errors(waves, VDD) == 1


@pytest.mark.parametrize("name", ["v(gclk)", "v(wlen)", "v(wep)", "v(rlen)", "v(sae)"])
def test_signal_through_the_clamp_fails(name):
    print(f"checking {name} pulsing in the first clamped cycle")
    waves = control_waves()
    index = first("clamp")
    edge = ctrl_sequence.FIRST_EDGE_NS + index * ctrl_sequence.PERIOD_NS
    waves[name] += pulse(waves["time"], edge + 1.0, edge + 3.0)
    assert ctrl_sequence.count_errors(waves, VDD) == 1


def test_access_times_of_an_ideal_control():
    print("checking the access times read from an ideal control")
    figures = ctrl_sequence.access_times(control_waves(), VDD)
    expected = {"rlen_ns": 1.0, "sae_half_ns": 2.2, "sae_half_first_ns": 2.2, "sae_full_ns": 2.24,
                "line_down_ns": 3.14, "precharge_fall_ns": 5.86}
    assert figures == pytest.approx(expected, abs=1e-3)


def test_access_times_keep_the_latest_and_the_first_sae():
    print("checking a late SAE and a late RLEN in one read")
    waves = control_waves()
    index = first("read")
    edge = ctrl_sequence.FIRST_EDGE_NS + index * ctrl_sequence.PERIOD_NS
    window = cycle_window(waves, index)
    waves["v(sae)"][window] = pulse(waves["time"], edge + 2.6, edge + 4.0)[window]
    waves["v(rlen)"][window] = pulse(waves["time"], edge + 1.3, edge + 2.6)[window]
    figures = ctrl_sequence.access_times(waves, VDD)
    assert figures["sae_half_ns"] == pytest.approx(2.6, abs=1e-3)
    assert figures["sae_half_first_ns"] == pytest.approx(2.2, abs=1e-3)
    assert figures["rlen_ns"] == pytest.approx(1.3, abs=1e-3)


def test_missing_clock_edge_fails():
    print("checking a clock that misses an edge")
    waves = control_waves()
    waves["v(clk)"][cycle_window(waves, 3)] = 0.0
    with pytest.raises(ReadoutError):
        ctrl_sequence.count_errors(waves, VDD)


def test_clamp_in_the_wrong_cycle_fails():
    print("checking a clamp that is off in a planned clamped cycle")
    waves = control_waves()
    waves["v(clamp)"][:] = 0.0
    with pytest.raises(ReadoutError):
        ctrl_sequence.count_errors(waves, VDD)


def test_short_run_fails():
    print("checking a run that stops in the last cycle")
    stop = ctrl_sequence.FIRST_EDGE_NS + (len(ctrl_sequence.CYCLES) - 0.5) * ctrl_sequence.PERIOD_NS
    with pytest.raises(ReadoutError):
        ctrl_sequence.count_errors(control_waves(stop_ns=stop), VDD)


def test_missing_wave_fails():
    print("checking waves without RWL0")
    waves = control_waves()
    del waves["v(rwl0)"]
    with pytest.raises(ReadoutError):
        ctrl_sequence.count_errors(waves, VDD)


def test_garbled_file_fails():
    print("checking a garbled waveform file")
    with pytest.raises(ReadoutError):
        load_waves(CASES / "ctrl_sequence_garbled.txt")


def run_main(tmp_path, waves=None):
    if waves is not None:
        write_waves(tmp_path / "ctrl.txt", waves)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ctrl_sequence.py")],
                          capture_output=True, text=True, env=environment)


def test_main_prints_errors_last(tmp_path):
    print("checking the script's last line on ideal waves")
    result = run_main(tmp_path, control_waves())
    assert result.returncode == 0
    lines = result.stdout.strip().splitlines()
    assert lines[-2:] == ["checks = 79", "errors = 0"]
    assert "rlen_ns = 1.000" in lines and "precharge_fall_ns = 5.860" in lines


def test_main_counts_a_late_precharge(tmp_path):
    print("checking the script's count on a late precharge release")
    result = run_main(tmp_path, control_waves(pre=(1.4, 6.0)))
    assert result.returncode == 0
    accesses = sum(kind in ("write", "read") for kind in ctrl_sequence.CYCLES)
    assert result.stdout.strip().splitlines()[-1] == f"errors = {accesses}"


def test_main_fails_without_a_file(tmp_path):
    print("checking the script without a waveform file")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "errors =" not in result.stdout


def test_main_fails_on_a_garbled_file(tmp_path):
    print("checking the script on a garbled waveform file")
    (tmp_path / "ctrl.txt").write_text((CASES / "ctrl_sequence_garbled.txt").read_text())
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "errors =" not in result.stdout
