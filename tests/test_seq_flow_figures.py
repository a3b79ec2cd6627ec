"""Tests of the figures that the sequencer flow script reads from the flow's reports"""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "seq_flow"


def figures(folder):
    result = subprocess.run(["bash", str(ROOT / "scripts" / "seq_flow.sh"), "--figures", str(folder)],
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return result.returncode, values


def test_known_figures():
    print("reading the reports of a known case")
    status, values = figures(CASE)
    assert status == 0
    assert values["setup_slack_ns"] == pytest.approx(-0.5)
    assert values["hold_slack_ns"] == pytest.approx(0.125)
    assert values["route_violations"] == 3
    # 1.5 uW in cells and 0.02 pF x 1.95 V^2 x 50 MHz = 3.8025 uW on the clock input
    assert values["retention_power_uw"] == pytest.approx(5.3025, abs=0.001)


def test_slack_signs_are_kept(tmp_path):
    print("checking that setup and hold keep their own signs")
    shutil.copytree(CASE, tmp_path / "case")
    (tmp_path / "case" / "6_report.json").write_text(
        '{"finish__timing__setup__ws": 0.25, "finish__timing__hold__ws": -0.125}')
    status, values = figures(tmp_path / "case")
    assert status == 0
    assert values["setup_slack_ns"] == pytest.approx(0.25)
    assert values["hold_slack_ns"] == pytest.approx(-0.125)


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "retention_power.rpt"])
def test_missing_report_fails(tmp_path, name):
    print(f"checking a case without {name}")
    shutil.copytree(CASE, tmp_path / "case")
    (tmp_path / "case" / name).unlink()
    status, values = figures(tmp_path / "case")
    assert status != 0
    assert "retention_power_uw" not in values


def test_garbled_power_report_fails(tmp_path):
    print("checking a power report without its total line")
    shutil.copytree(CASE, tmp_path / "case")
    report = tmp_path / "case" / "retention_power.rpt"
    report.write_text(report.read_text().replace("Total    ", "Tot al   "))
    status, _ = figures(tmp_path / "case")
    assert status != 0


def test_missing_key_fails(tmp_path):
    print("checking final metrics without the hold slack")
    shutil.copytree(CASE, tmp_path / "case")
    (tmp_path / "case" / "6_report.json").write_text('{"finish__timing__setup__ws": 0.25}')
    status, _ = figures(tmp_path / "case")
    assert status != 0
