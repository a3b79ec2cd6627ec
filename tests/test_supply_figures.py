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


# VRET as the retention bench feeds it, and as a resistor that can also sink
SOURCING_RAIL = gen_benches.sourcing_vret_lines(["rvret vret_src vret 10", "cvret vret 0 100p"])
RESISTIVE_RAIL = ["rvret vret_src vret 10", "cvret vret_src 0 100p", "vvret_pin vret_src vret dc 0"]


def run(tmp_path, title, circuit, control, rail=None):
    rail = ["vvret vret 0 {vret}"] if rail is None else ["vvret vret_src 0 {vret}", *rail]
    deck = [title, ".param vdd=1.8 vret=1.2", ".csparam vdd_v={vdd}", ".csparam vret_v={vret}",
            "vvdd vdd 0 {vdd}", *rail, *circuit,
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


def retention_circuit(ret_en=HIGH, act_en=LOW, link="1k", vret_load="rload vdda 0 1.2Meg"):
    # 0.9 uA from VDD, and 1 uA from VRET through VDDA inside xcore
    return [".subckt toy_core VDD VRET", "rvdd VDD 0 2Meg", f"rlink VRET vdda {link}", vret_load, ".ends",
            "xcore vdd vret toy_core", f"vret_en ret_en 0 {ret_en}", f"vact_en act_en 0 {act_en}"]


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
    values, _ = run(tmp_path, "retention measure", retention_circuit(), gen_benches.retention_control(140.0, 300.0),
                    SOURCING_RAIL)
    assert values["current_vdd_ua"] == pytest.approx(0.9, rel=1e-3)
    assert values["current_vret_ua"] == pytest.approx(1.0, rel=1e-3)
    assert values["source_vret_ua"] == pytest.approx(1.0, rel=1e-3)
    assert values["current_ua"] == pytest.approx(1.9, rel=1e-3)
    assert values["vdda_v"] == pytest.approx(1.199, abs=1e-3)
    assert values["vdda_error_mv"] == pytest.approx(1.0, rel=1e-2)


def test_retention_counts_current_pushed_into_vret(tmp_path):
    print("averaging a VRET current of 3 uA drawn and 1 uA pushed back in turn")
    swing = "iswing vdda 0 pulse(-1u 3u 0 0.1n 0.1n 19.9n 40n)"
    values, _ = run(tmp_path, "retention measure", retention_circuit(vret_load=swing),
                    gen_benches.retention_control(140.0, 300.0), SOURCING_RAIL)
    assert values["current_vret_ua"] == pytest.approx(1.0, abs=0.02)
    # only the 3 uA half counts: 0.9 + 1.5 uA, where netting would give 1.9 uA
    assert values["current_ua"] == pytest.approx(2.4, abs=0.03)


def test_retention_current_pushed_into_vret_lifts_the_rail(tmp_path):
    print("pushing 2 uA into VRET: the pass device gives nothing and the rail takes it")
    values, _ = run(tmp_path, "retention measure", retention_circuit(vret_load="ipush 0 vdda 2u"),
                    gen_benches.retention_control(140.0, 300.0), SOURCING_RAIL)
    assert values["current_vret_ua"] == pytest.approx(-2.0, rel=1e-2)
    assert values["source_vret_ua"] == pytest.approx(0.0, abs=1e-6)
    # 2 uA into 10 nF over 160 ns
    assert values["vret_rise_mv"] == pytest.approx(0.032, rel=0.05)
    assert values["current_ua"] == pytest.approx(0.9, rel=1e-3)


def test_retention_fails_when_the_rail_is_pushed_off(tmp_path):
    print("expecting no retention figure when 1 mA pushed into VRET lifts VDDA past 10 mV")
    values, text = run(tmp_path, "retention measure", retention_circuit(vret_load="ipush 0 vdda 1m"),
                       gen_benches.retention_control(140.0, 300.0), SOURCING_RAIL)
    assert values["vdda_error_mv"] > 10
    assert "current_ua" not in values
    assert "VDDA is not within 10 mV of VRET" in text


def test_retention_fails_when_the_rail_sinks(tmp_path):
    print("expecting no retention figure from a resistive VRET that takes 2 uA back")
    values, text = run(tmp_path, "retention measure", retention_circuit(vret_load="ipush 0 vdda 2u"),
                       gen_benches.retention_control(140.0, 300.0), RESISTIVE_RAIL)
    assert values["source_vret_ua"] == pytest.approx(-2.0, rel=1e-2)
    assert "current_ua" not in values
    assert "the VRET pass device sinks current" in text


def test_retention_fails_when_vdda_unsettled(tmp_path):
    print("expecting no retention figure with VDDA 92 mV under VRET")
    values, text = run(tmp_path, "retention measure", retention_circuit(link="100k"),
                       gen_benches.retention_control(140.0, 300.0), SOURCING_RAIL)
    # 1.2 V over 1.3 Mohm through the 100 kohm link
    assert values["vdda_error_mv"] == pytest.approx(92.3, rel=1e-2)
    assert "current_ua" not in values
    assert "VDDA is not within 10 mV of VRET" in text


@pytest.mark.parametrize("levels", [{"ret_en": LOW}, {"act_en": HIGH}])
def test_retention_needs_retained_state(tmp_path, levels):
    print(f"expecting no retention figure with {levels}")
    values, text = run(tmp_path, "retention measure", retention_circuit(**levels),
                       gen_benches.retention_control(140.0, 300.0), SOURCING_RAIL)
    assert "current_ua" not in values
    assert "the sequencer did not reach retention" in text
