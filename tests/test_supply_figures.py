"""Tests of the retention current and active power measures of the whole-macro decks"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches  # noqa: E402

HIGH, LOW = "{vdd}", "0"


def run(tmp_path, title, circuit, control):
    deck = [title, ".param vdd=1.8 vret=1.2", ".csparam vdd_v={vdd}", ".csparam vret_v={vret}",
            "vvdd vdd 0 {vdd}", "vvret vret 0 {vret}", *circuit,
            ".tran 1n 400n", ".control", "set num_threads=1", "run", *control, "quit", ".endc", ".end"]
    path = tmp_path / "deck.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    return dict((name, float(value)) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)), result.stdout


def power_circuit(ready=HIGH, clamp=LOW, act_en=HIGH, ret_en=LOW):
    # 1 mA from VDD and 0.5 mA from VRET
    return ["rvdd vdd 0 1.8k", "rvret vret 0 2.4k", f"vready ready 0 {ready}", f"vclamp clamp 0 {clamp}",
            f"vact_en act_en 0 {act_en}", f"vret_en ret_en 0 {ret_en}"]


def retention_circuit(ret_en=HIGH, act_en=LOW):
    # 0.9 uA through a divider inside xcore, 1 uA from VRET
    return [".subckt toy_core VDD", "rtop VDD vdda 1Meg", "rbottom vdda 0 1Meg", ".ends",
            "xcore vdd toy_core", "rvret vret 0 1.2Meg", f"vret_en ret_en 0 {ret_en}", f"vact_en act_en 0 {act_en}"]


def test_power_known_answer(tmp_path):
    print("averaging a known 1 mA on VDD and 0.5 mA on VRET")
    values, _ = run(tmp_path, "power measure", power_circuit(), gen_benches.power_control(140.0, 300.0))
    # 1.8 V x 1 mA + 1.2 V x 0.5 mA
    assert values["power_mw"] == pytest.approx(2.4, rel=1e-3)


@pytest.mark.parametrize("levels", [{"ready": LOW}, {"clamp": "pwl(0 0 200n 0 201n {vdd})"}, {"act_en": LOW},
                                    {"ret_en": HIGH}])
def test_power_needs_active_sequencer(tmp_path, levels):
    print(f"expecting no power figure with {levels}")
    values, text = run(tmp_path, "power measure", power_circuit(**levels), gen_benches.power_control(140.0, 300.0))
    assert "power_mw" not in values
    assert "the sequencer was not active through the average" in text


def test_retention_known_answer(tmp_path):
    print("averaging a known 0.9 uA on VDD and 1 uA on VRET")
    values, _ = run(tmp_path, "retention measure", retention_circuit(), gen_benches.retention_control(140.0, 300.0))
    assert values["current_vdd_ua"] == pytest.approx(0.9, rel=1e-3)
    assert values["current_vret_ua"] == pytest.approx(1.0, rel=1e-3)
    assert values["current_ua"] == pytest.approx(1.9, rel=1e-3)
    assert values["vdda_v"] == pytest.approx(0.9, rel=1e-3)


@pytest.mark.parametrize("levels", [{"ret_en": LOW}, {"act_en": HIGH}])
def test_retention_needs_retained_state(tmp_path, levels):
    print(f"expecting no retention figure with {levels}")
    values, text = run(tmp_path, "retention measure", retention_circuit(**levels),
                       gen_benches.retention_control(140.0, 300.0))
    assert "current_ua" not in values
    assert "the sequencer did not reach retention" in text
