"""Tests of the column write and read readout"""
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import column_rw  # noqa: E402
from readout import ReadoutError, load_waves  # noqa: E402

VDD = 1.8
PLAN = json.loads((ROOT / "benches" / "column_rw.json").read_text())


def amplifier_waves(plan, flipped=(), swapped=False, sae_late=None):
    """OUT and OUTB of an ideal amplifier that reads every planned bit, SAE high at each sample."""
    time = np.arange(0.0, (plan["reads"][-1]["sample_ns"] + 5.0) * 1e-9, 0.05e-9)
    out = np.zeros_like(time)
    outb = np.zeros_like(time)
    sae = np.zeros_like(time)
    for index, check in enumerate(plan["reads"]):
        fire = check["sample_ns"] - 2.0
        if index == sae_late:
            fire = check["sample_ns"] + 0.5
        window = (time >= fire * 1e-9) & (time <= (check["sample_ns"] + 0.5) * 1e-9)
        bit = check["bit"] ^ (index in flipped)
        high = out if bool(bit) != swapped else outb
        high[window] = VDD
        sae[window] = VDD
    return {"time": time, "v(out)": out, "v(outb)": outb, "v(sae)": sae}


def test_every_read_correct():
    print("checking 32 correct reads")
    assert column_rw.count_errors(PLAN, amplifier_waves(PLAN), VDD) == 0


def test_wrong_reads_are_counted():
    print("checking that two misread rows give two errors")
    assert column_rw.count_errors(PLAN, amplifier_waves(PLAN, flipped={3, 20}), VDD) == 2


def test_swapped_outputs_fail_every_read():
    print("checking that OUT and OUTB swapped read every bit wrong")
    assert column_rw.count_errors(PLAN, amplifier_waves(PLAN, swapped=True), VDD) == len(PLAN["reads"])


def test_plan_covers_every_row_both_ways():
    print("checking that the plan reads every row as 1 and as 0")
    seen = {(check["row"], check["bit"]) for check in PLAN["reads"]}
    assert seen == {(row, bit) for row in range(16) for bit in (0, 1)}


def test_sae_low_at_sample_fails():
    print("checking a read whose SAE has not risen at the sample")
    with pytest.raises(ReadoutError):
        column_rw.count_errors(PLAN, amplifier_waves(PLAN, sae_late=5), VDD)


def test_short_run_fails():
    print("checking a run that stops before the last read")
    waves = amplifier_waves(PLAN)
    cut = waves["time"] < (PLAN["reads"][-1]["sample_ns"] - 1.0) * 1e-9
    with pytest.raises(ReadoutError):
        column_rw.count_errors(PLAN, {name: wave[cut] for name, wave in waves.items()}, VDD)


def test_missing_wave_fails():
    print("checking a waveform file without OUTB")
    waves = amplifier_waves(PLAN)
    del waves["v(outb)"]
    with pytest.raises(ReadoutError):
        column_rw.count_errors(PLAN, waves, VDD)


def test_script_on_missing_and_garbled_files(tmp_path):
    print("checking the script on a missing and a garbled waveform file")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    script = str(ROOT / "benches" / "column_rw.py")
    missing = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert missing.returncode != 0 and "errors =" not in missing.stdout
    (tmp_path / "column.txt").write_text("time v(out) v(outb) v(sae)\n0 0 0 0\n1e-9 0 x 0\n2e-9 0 0 0\n")
    garbled = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert garbled.returncode != 0 and "errors =" not in garbled.stdout


def test_script_on_known_waves(tmp_path):
    print("checking the script end to end on waves with one misread row")
    waves = amplifier_waves(PLAN, flipped={7})
    names = ["time", "v(out)", "v(outb)", "v(sae)"]
    rows = np.column_stack([waves[name] for name in names])
    np.savetxt(tmp_path / "column.txt", rows, header=" ".join(names), comments="")
    assert load_waves(tmp_path / "column.txt")["v(out)"].shape == waves["v(out)"].shape
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "column_rw.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "errors = 1" in result.stdout
