"""Tests of the array header switch readout"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import header_switch  # noqa: E402
from readout import ReadoutError, load_waves  # noqa: E402

VDD = 1.8
VRET = 1.2
SCRIPT = str(ROOT / "benches" / "header_switch.py")
GARBLED = ROOT / "tests" / "cases" / "header_switch_garbled.txt"

# Enable edges of benches/header_switch.sp (ns)
PLAN = {"act_off": 150.0, "ret_on": 170.0, "ret_off": 410.0, "act_wake": 430.0}

# VDDA time constants (ns) that pass two and ten cycles with a few mV to spare and fail at half the speed
ACTIVE_TAU = 7.0
RETENTION_TAU = 40.0


def edge(ns, at_ns):
    return np.clip((ns - at_ns) / 0.2, 0.0, 1.0)


def header_waves(plan=PLAN, slow=1.0, retention_level=VRET, bumps=(), stop_ns=540.0):
    """Enables in the planned order and VDDA settling on each rail.

    VDDA approaches its rail with the time constants above times slow, holds
    while both headers are off, and sits the given height (V) above VDD over
    2 ns from each (time_ns, height) in bumps.
    """
    time = np.arange(0.0, stop_ns * 1e-9, 0.05e-9)
    ns = time * 1e9
    vdd = VDD * np.clip(ns / 2.0, 0.0, 1.0)
    act = vdd * (1 - edge(ns, plan["act_off"]) + edge(ns, plan["act_wake"]))
    ret = VDD * (edge(ns, plan["ret_on"]) - edge(ns, plan["ret_off"]))

    # Settle VDDA through a first-order lag on whichever header is on
    vdda = np.zeros_like(time)
    step = 0.05
    for k in range(1, len(time)):
        if act[k] > VDD / 2:
            target, tau = vdd[k], ACTIVE_TAU * slow
        elif ret[k] > VDD / 2:
            target, tau = retention_level, RETENTION_TAU * slow
        else:
            vdda[k] = vdda[k - 1]
            continue
        vdda[k] = vdda[k - 1] + (target - vdda[k - 1]) * (1 - np.exp(-step / tau))
    for at_ns, height in bumps:
        window = (ns >= at_ns) & (ns < at_ns + 2.0)
        vdda[window] = vdd[window] + height
    return {"time": time, "v(act_en)": act, "v(ret_en)": ret, "v(vdd)": vdd,
            "v(vret)": np.full_like(time, VRET), "v(vdda)": vdda}


def write_file(path, waves):
    names = ["time"] + header_switch.SIGNALS
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_VRET=str(VRET))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_clean_switching():
    print("checking a header that settles in time on every rail")
    assert header_switch.count_errors(header_waves(), VDD, VRET) == 0


def test_half_speed_is_counted():
    print("checking VDDA settling at half the speed on every rail")
    assert header_switch.count_errors(header_waves(slow=2.0), VDD, VRET) == 3


def test_overshoot_limit():
    print("checking VDDA 0.09 V and 0.15 V above VDD at retention entry")
    assert header_switch.count_errors(header_waves(bumps=[(155.0, 0.09)]), VDD, VRET) == 0
    assert header_switch.count_errors(header_waves(bumps=[(155.0, 0.15)]), VDD, VRET) == 1


def test_overshoot_takes_the_worst_in_either_order():
    print("checking that the higher of two kicks is taken, whichever comes first")
    for bumps in ([(155.0, 0.03), (445.0, 0.12)], [(155.0, 0.12), (445.0, 0.03)]):
        height, _ = header_switch.overshoot(header_waves(bumps=bumps))
        assert height == pytest.approx(0.12, abs=1e-9)


def test_retention_off_rail_is_counted():
    print("checking VDDA stuck 50 mV above VRET and 30 mV below it")
    assert header_switch.count_errors(header_waves(retention_level=VRET + 0.05), VDD, VRET) == 1
    assert header_switch.count_errors(header_waves(retention_level=VRET - 0.03), VDD, VRET) == 1


def test_swapped_enables_fail():
    print("checking ACT_EN and RET_EN exchanged")
    waves = header_waves()
    waves["v(act_en)"], waves["v(ret_en)"] = waves["v(ret_en)"], waves["v(act_en)"]
    with pytest.raises(ReadoutError):
        header_switch.count_errors(waves, VDD, VRET)


def test_make_before_break_fails():
    print("checking RET_EN on before ACT_EN off, and ACT_EN on before RET_EN off")
    for changes in ({"ret_on": 140.0}, {"act_wake": 400.0}):
        with pytest.raises(ReadoutError):
            header_switch.count_errors(header_waves(plan=dict(PLAN, **changes)), VDD, VRET)


def test_short_idle_cycle_fails():
    print("checking wake-up with 10 ns between RET_EN off and ACT_EN on")
    with pytest.raises(ReadoutError):
        header_switch.count_errors(header_waves(plan=dict(PLAN, act_wake=420.0)), VDD, VRET)


def test_short_retention_fails():
    print("checking RET_EN off before its tenth cycle")
    with pytest.raises(ReadoutError):
        header_switch.count_errors(header_waves(plan=dict(PLAN, ret_off=350.0, act_wake=370.0)), VDD, VRET)


def test_short_run_fails():
    print("checking a run that stops before VDDA is judged after wake-up")
    with pytest.raises(ReadoutError):
        header_switch.count_errors(header_waves(stop_ns=460.0), VDD, VRET)


def test_missing_and_unreadable_waves_fail():
    print("checking waves without VDDA and waves with a value that is not a number")
    waves = header_waves()
    del waves["v(vdda)"]
    with pytest.raises(ReadoutError):
        header_switch.count_errors(waves, VDD, VRET)
    waves = header_waves()
    waves["v(vdda)"][100] = np.nan
    with pytest.raises(ReadoutError):
        header_switch.count_errors(waves, VDD, VRET)


def test_script_on_missing_and_garbled_files(tmp_path):
    print("checking the script on a missing and a garbled waveform file")
    missing = run_script(tmp_path)
    assert missing.returncode != 0 and "errors =" not in missing.stdout
    (tmp_path / "header_switch.txt").write_text(GARBLED.read_text())
    garbled = run_script(tmp_path)
    assert garbled.returncode != 0 and "errors =" not in garbled.stdout


def test_script_on_known_waves(tmp_path):
    print("checking the script end to end on waves with one kick of 0.15 V")
    waves = header_waves(bumps=[(155.0, 0.15)])
    write_file(tmp_path / "header_switch.txt", waves)
    assert load_waves(tmp_path / "header_switch.txt")["v(vdda)"].shape == waves["v(vdda)"].shape
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip().splitlines()[-1] == "errors = 1"
