"""Tests of the sequencer's gate netlist writer"""
import copy
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "seq_netlist" / "gate_and_flop.json"
GATES = ROOT / "cells" / "bearf_seq_gates.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

sys.path.insert(0, str(ROOT / "scripts"))
import gen_seq_netlist  # noqa: E402


def case():
    return json.loads(CASE.read_text())


def write(tmp_path, design, kit=KIT):
    source = tmp_path / "gates.json"
    source.write_text(json.dumps(design) if isinstance(design, dict) else design)
    output = tmp_path / "gates.spice"
    status = gen_seq_netlist.main([str(source), str(output), "--kit", str(kit)])
    return status, output


def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("x")]


def test_kit_port_order():
    print("reading the kit's .subckt lines")
    ports = gen_seq_netlist.read_kit_ports(KIT)
    assert ports["sky130_fd_sc_hd__dlclkp_1"] == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
    assert ports["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_clock_gate_and_flop_lines(tmp_path):
    print("writing a clock gate and one flip-flop")
    status, output = write(tmp_path, case())
    assert status == 0
    text = output.read_text()
    assert ".subckt bearf_seq_gates CLK ENABLE D RST_N Q VDD VSS" in text
    assert instance_lines(text) == [
        "xclock_gate CLK ENABLE VSS VSS VDD VDD gated_clk sky130_fd_sc_hd__dlclkp_1 $ drive chosen by synthesis",
        "xg2 gated_clk D RST_N VSS VSS VDD VDD Q sky130_fd_sc_hd__dfrtp_1 $ drive chosen by synthesis",
    ]


def test_wire_loads(tmp_path):
    print("checking the wire load rule on the clock gate and flip-flop")
    status, output = write(tmp_path, case())
    assert status == 0
    loads = dict(re.findall(r"(?m)^cw_\w+ (\S+) VSS (\S+)f ", output.read_text()))
    # 1 fF, 0.5 fF a cell input and 2 fF on a port net
    assert loads == {"CLK": "3.5", "ENABLE": "3.5", "D": "3.5", "RST_N": "3.5", "Q": "3", "gated_clk": "1.5"}


@pytest.mark.parametrize("damage, message", [
    (lambda module: module["cells"]["$abc$1$flop"].update(type="sky130_fd_sc_hd__dfrtp_9"),
     "sky130_fd_sc_hd__dfrtp_9, which the kit's netlist does not have"),
    (lambda module: module["cells"]["$abc$1$flop"]["connections"].pop("RESET_B"),
     "pin RESET_B of cell $abc$1$flop (sky130_fd_sc_hd__dfrtp_1) is unconnected"),
    (lambda module: module["cells"]["clock_gate"]["connections"].update(SCE=[3]),
     "connects SCE, which is no port of the kit's sky130_fd_sc_hd__dlclkp_1"),
    (lambda module: module["cells"]["clock_gate"]["connections"].update(GATE=["0"]),
     "pin GATE of cell clock_gate is tied to the constant '0'"),
    (lambda module: module["cells"]["$abc$1$flop"]["connections"].update(D=[8]),
     "net D drives no cell input"),
    (lambda module: module["cells"]["$abc$1$flop"]["connections"].update(Q=[8]),
     "net Q has 0 drivers"),
])
def test_bad_netlist_writes_nothing(tmp_path, capsys, damage, message):
    print(f"expecting the writer to refuse: {message}")
    design = copy.deepcopy(case())
    damage(design["modules"]["bearf_seq"])
    status, output = write(tmp_path, design)
    assert status == 1
    assert message in capsys.readouterr().err
    assert not output.exists()
    assert not list(tmp_path.glob("*.part"))


def test_garbled_inputs_write_nothing(tmp_path, capsys):
    print("feeding a truncated gate netlist and an empty kit netlist")
    status, output = write(tmp_path, CASE.read_text()[:200])
    assert status == 1 and not output.exists()
    assert "can't read the gate netlist" in capsys.readouterr().err
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    status, output = write(tmp_path, case(), kit=empty)
    assert status == 1 and not output.exists()
    assert "holds no .subckt line" in capsys.readouterr().err


def test_committed_netlist_has_rails_in_place():
    print("checking every instance of cells/bearf_seq_gates.spice against the kit's port order")
    ports = gen_seq_netlist.read_kit_ports(KIT)
    lines = instance_lines(GATES.read_text())
    assert len(lines) > 20
    for line in lines:
        words = line.split(" $ ")[0].split()
        kind, nets = words[-1], words[1:-1]
        assert len(nets) == len(ports[kind]), line
        for pin, net in zip(ports[kind], nets):
            if pin in ("VPWR", "VPB"):
                assert net == "VDD", line
            elif pin in ("VGND", "VNB"):
                assert net == "VSS", line
            else:
                assert net not in ("VDD", "VSS"), line


def test_committed_netlist_drops_in_for_cosim():
    print("comparing the ports of bearf_seq_gates and bearf_seq_cosim")
    cosim = re.search(r"(?m)^\.subckt bearf_seq_cosim (.*)$", (ROOT / "benches" / "seq_cosim.spice").read_text())
    gates = re.search(r"(?m)^\.subckt bearf_seq_gates (.*)$", GATES.read_text())
    assert cosim and gates
    assert gates[1].split() == cosim[1].split()


def test_every_kit_cell_is_simulated_from_its_layout():
    print("comparing the sequencer's kit cells with the [[cell]] entries of signoff/bearf.toml")
    used = {line.split(" $ ")[0].split()[-1] for line in instance_lines(GATES.read_text())}
    config = tomllib.loads((ROOT / "signoff" / "bearf.toml").read_text())
    listed = {entry["name"] for entry in config["cell"] if entry["name"].startswith("sky130_fd_sc_hd__")}
    assert used == listed
    for entry in config["cell"]:
        if entry["name"] in listed:
            assert entry["layout"] == "$hd_gds"
    assert config["vars"]["hd_gds"].endswith("sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
