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


# Runs model_check.main with the block runs replaced by fixed figures
STUB_RUN = """
import sys
from types import SimpleNamespace
sys.path.insert(0, sys.argv[1])
import model_check
blocks = SimpleNamespace(delay=0.211e-9)
prediction = SimpleNamespace(margin_high=0.080, margin_low=0.300, margin=float(sys.argv[2]), binding="stored-0")
model_check.model_blocks.measure = lambda *args, **kwargs: blocks
model_check.bearf_model.predict = lambda measured: prediction
sys.exit(model_check.main())
"""


def run_stubbed(margin):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "/nonexistent"}
    return subprocess.run([sys.executable, "-c", STUB_RUN, str(ROOT / "benches"), str(margin)],
                          env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_verdict_is_the_last_line_without_unbuffered_output():
    print("checking that a failing margin ends the shared output stream with the verdict")
    result = run_stubbed(0.080)
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 1
    assert "below the read-margin limit" in lines[-1]
    assert "model_delay_ns = 0.211" in lines[-2]


def test_passing_margin_prints_every_figure_first():
    print("checking that a passing margin prints its figures and no verdict of failure")
    result = run_stubbed(0.150)
    assert result.returncode == 0
    assert "below the read-margin limit" not in result.stdout
    assert result.stdout.index("model_margin_high_mv = 80.0") < result.stdout.index("meets the read-margin limit")
