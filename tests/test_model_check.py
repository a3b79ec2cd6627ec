"""Tests of the model's check against the read-margin limit"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_check  # noqa: E402


def test_limit_is_the_read_margin_row():
    print("checking that the check takes 100 mV from the read_margin row")
    assert model_check.read_margin_limit() == pytest.approx(0.100, abs=1e-12)


def test_check_without_environment_fails():
    print("checking the command outside signoff")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_check.py")],
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode == 2
    assert "model_margin" not in result.stdout
