"""Tests of the write driver flip readout"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import write_flip  # noqa: E402
from readout import ReadoutError, load_waves  # noqa: E402

VDD = 1.8
SCRIPT = str(ROOT / "benches" / "write_flip.py")
GARBLED = ROOT / "tests" / "cases" / "write_flip_garbled.txt"


def driver_waves(wrong=(), unrestored=None, restored_to=1.0, cell_level=1.0, idle_wep=None, stop_ns=95.0):
    """Ideal pins, bit lines and far cell for the planned writes.

    The cell keeps its old value after the writes in wrong. After the write
    numbered unrestored, its low line stays low until the next write. Both
    lines return to restored_to and the cell's high node sits at cell_level,
    each in units of VDD. WEP never rises in the write numbered idle_wep.
    """
    time = np.arange(0.0, stop_ns * 1e-9, 0.05e-9)
    ns = time * 1e9
    waves = {name: np.zeros_like(time) for name in write_flip.SIGNALS}
    waves["v(bl)"][:] = VDD
    waves["v(blb)"][:] = VDD
    waves["v(db)"][:] = VDD
    stored = 0
    for index, (start, bit) in enumerate(write_flip.WRITES):
        after = ns >= start + 0.3
        waves["v(d)"][after] = VDD * bit
        waves["v(db)"][after] = VDD * (1 - bit)
        pulse = (ns >= start + 1.0) & (ns < start + 3.0)
        if index != idle_wep:
            waves["v(wep)"][pulse] = VDD
        waves["v(wl0)"][pulse] = VDD
        waves["v(pre_n)"][(ns >= start + 0.5) & (ns < start + 3.5)] = VDD

        # Pull the line of the written 0 low, then restore it
        line = "v(blb)" if bit else "v(bl)"
        waves[line][(ns >= start + 1.2) & (ns < start + 4.0)] = 0.0
        if index == unrestored:
            waves[line][ns >= start + 1.2] = 0.0
        later = ns >= start + 4.0
        for name in ("v(bl)", "v(blb)"):
            if not (index == unrestored and name == line):
                waves[name][later] = VDD * restored_to
        if index not in wrong:
            stored = bit
        flip = ns >= start + 1.5
        waves["v(xcell0.q)"][flip] = VDD * cell_level * stored
        waves["v(xcell0.qb)"][flip] = VDD * cell_level * (1 - stored)
    waves["time"] = time
    return waves


def write_file(path, waves):
    names = ["time"] + write_flip.SIGNALS
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")


def test_every_write_correct():
    print("checking four correct writes with both lines restored")
    assert write_flip.count_errors(driver_waves(), VDD) == 0


def test_unflipped_cell_is_counted():
    print("checking that two writes the cell ignores give two errors")
    assert write_flip.count_errors(driver_waves(wrong={1, 3}), VDD) == 2


def test_half_rail_cell_is_counted():
    print("checking that a cell at half VDD holds nothing")
    assert write_flip.count_errors(driver_waves(cell_level=0.5), VDD) == len(write_flip.WRITES)


def test_unrestored_line_is_counted():
    print("checking that BLB left low after the third write gives one error")
    assert write_flip.count_errors(driver_waves(unrestored=2), VDD) == 1


def test_restore_band_is_ten_percent():
    print("checking lines restored to 0.92 and to 0.88 of VDD")
    assert write_flip.count_errors(driver_waves(restored_to=0.92), VDD) == 0
    assert write_flip.count_errors(driver_waves(restored_to=0.88), VDD) == 2 * len(write_flip.WRITES)


def test_missing_write_enable_fails():
    print("checking a cycle whose WEP never rises")
    with pytest.raises(ReadoutError):
        write_flip.count_errors(driver_waves(idle_wep=2), VDD)


def test_swapped_data_fails():
    print("checking D and DB swapped against the plan")
    waves = driver_waves()
    waves["v(d)"], waves["v(db)"] = waves["v(db)"], waves["v(d)"]
    with pytest.raises(ReadoutError):
        write_flip.count_errors(waves, VDD)


def test_precharge_held_off_fails():
    print("checking PRE_N left high after a write")
    waves = driver_waves()
    waves["v(pre_n)"][waves["time"] >= 33.0e-9] = VDD
    with pytest.raises(ReadoutError):
        write_flip.count_errors(waves, VDD)


def test_short_run_fails():
    print("checking a run that stops before the last write is judged")
    with pytest.raises(ReadoutError):
        write_flip.count_errors(driver_waves(stop_ns=85.0), VDD)


def test_missing_wave_fails():
    print("checking waves without the cell's QB")
    waves = driver_waves()
    del waves["v(xcell0.qb)"]
    with pytest.raises(ReadoutError):
        write_flip.count_errors(waves, VDD)


def test_script_on_missing_and_garbled_files(tmp_path):
    print("checking the script on a missing and a garbled waveform file")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    missing = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert missing.returncode != 0 and "errors =" not in missing.stdout
    (tmp_path / "write_flip.txt").write_text(GARBLED.read_text())
    garbled = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert garbled.returncode != 0 and "errors =" not in garbled.stdout


def test_script_on_known_waves(tmp_path):
    print("checking the script end to end on waves with one ignored write")
    waves = driver_waves(wrong={2})
    write_file(tmp_path / "write_flip.txt", waves)
    assert load_waves(tmp_path / "write_flip.txt")["v(bl)"].shape == waves["v(bl)"].shape
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.strip().splitlines()[-1] == "errors = 1"
