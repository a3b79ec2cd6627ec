"""Generated netlists and decks match their generators"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH_FILES = ["checkerboard.sp", "checkerboard.json", "inverse.sp", "inverse.json", "column_rw.sp", "column_rw.json",
               "power.sp", "retention.sp", "wakeup.sp", "wakeup.json", "march.sp", "march.json"]


def test_core_netlist_is_current(tmp_path):
    print("regenerating bearf_core")
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_core.py"), str(tmp_path / "core.spice")], check=True)
    assert (tmp_path / "core.spice").read_text() == (ROOT / "cells" / "bearf_core.spice").read_text()


@pytest.mark.parametrize("name", BENCH_FILES)
def test_bench_is_current(tmp_path, name):
    print(f"regenerating {name}")
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_benches.py"), str(tmp_path)], check=True)
    assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()


def test_march_c_minus_order():
    print("checking the March C- program: six elements, 160 operations, reads of the last word written")
    sys.path.insert(0, str(ROOT / "benches"))
    import stimulus
    program = stimulus.march_c_minus_program()
    operations = [(operation.kind, operation.address, operation.word) for operation in program.operations]
    assert len(operations) == 160
    assert operations[:2] == [("write", 0, 0), ("write", 1, 0)]
    assert operations[16:18] == [("read", 0, 0), ("write", 0, 0xFFFF)]
    assert operations[48:50] == [("read", 0, 0), ("write", 0, 0)]
    assert operations[80:82] == [("read", 15, 0), ("write", 15, 0xFFFF)]
    assert operations[112:114] == [("read", 15, 0), ("write", 15, 0)]
    assert operations[144:] == [("read", address, 0) for address in range(16)]
    checks = stimulus.read_checks(program)
    assert len(checks) == 80
    assert [check["word"] for check in checks[16:20]] == [0xFFFF] * 4
    assert [check["address"] for check in checks[48:51]] == [15, 14, 13]
    assert [check["word"] for check in checks[48:51]] == [0xFFFF] * 3


def test_seq_gates_netlist_is_current(tmp_path):
    print("synthesising the sequencer again and retyping bearf_seq_gates")
    subprocess.run(["bash", str(ROOT / "scripts" / "synth_seq.sh"), str(tmp_path)], check=True)
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_seq_netlist.py"), str(tmp_path / "bearf_seq.json"),
                    str(tmp_path / "gates.spice")], check=True)
    assert (tmp_path / "gates.spice").read_text() == (ROOT / "cells" / "bearf_seq_gates.spice").read_text()


@pytest.mark.parametrize("name", ["retention.sp", "power.sp"])
def test_supply_benches_hold_the_gate_sequencer(name):
    print(f"checking that {name} runs the sequencer in kit cells on the measured supply")
    text = (ROOT / "benches" / name).read_text()
    assert ".include $ROOT/cells/bearf_seq_gates.spice" in text
    assert "\nxseq clk rst_n sleep act_en ret_en clamp ready vdd 0 bearf_seq_gates\n" in text
    assert "bearf_seq_cosim" not in text and "seq_cosim.spice" not in text
    assert not [line for line in text.splitlines() if re.match(r"v(act_en|ret_en|clamp) ", line)]
    assert "transistors only" not in text


def test_wakeup_bench_keeps_cosim():
    print("checking that wakeup.sp still runs the sequencer through d_cosim")
    text = (ROOT / "benches" / "wakeup.sp").read_text()
    assert "bearf_seq_cosim" in text and "bearf_seq_gates" not in text
