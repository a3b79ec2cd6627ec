"""Generated netlists and decks match their generators"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH_FILES = ["checkerboard.sp", "checkerboard.json", "inverse.sp", "inverse.json", "column_rw.sp", "column_rw.json",
               "power.sp", "retention.sp", "wakeup.sp", "wakeup.json"]


def test_core_netlist_is_current(tmp_path):
    print("regenerating bearf_core")
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_core.py"), str(tmp_path / "core.spice")], check=True)
    assert (tmp_path / "core.spice").read_text() == (ROOT / "cells" / "bearf_core.spice").read_text()


@pytest.mark.parametrize("name", BENCH_FILES)
def test_bench_is_current(tmp_path, name):
    print(f"regenerating {name}")
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_benches.py"), str(tmp_path)], check=True)
    assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()
