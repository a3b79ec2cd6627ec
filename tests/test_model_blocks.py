"""Tests of the model's block decks and parsers"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_blocks  # noqa: E402

CASES = ROOT / "tests" / "cases"
STUB_HEADER = CASES / "model_stub_header.spice"
STUB_CELLS = CASES / "model_stub_cells.spice"
VDD = 1.8


# Cell part of the sense deck, on stub cells in ngspice

def run_cell_stub(tmp_path):
    data_file = tmp_path / "sweep.data"
    lines = model_blocks.deck_head("model block stub", STUB_HEADER, [STUB_CELLS])
    lines += model_blocks.cell_lines(VDD)
    lines += [".control", "set num_threads=1"]
    lines += model_blocks.cell_control(VDD, data_file)
    lines += ["quit", ".endc", ".end"]
    deck = tmp_path / "stub.sp"
    deck.write_text("\n".join(lines) + "\n")
    text, _ = model_blocks.run_ngspice(deck)
    return text, data_file.read_text(), model_blocks.zero_file(data_file).read_text()


def test_stub_cells_give_a_linear_current(tmp_path):
    print("checking a 10 kohm read port: RBL / 10 kohm for the selected and the unselected cell")
    text, ones, zeros = run_cell_stub(tmp_path)
    cells = model_blocks.parse_cells(text, ones, zeros, VDD)
    assert cells["rbl_volts"][0] == pytest.approx(0.0)
    assert cells["rbl_volts"][-1] >= VDD
    for volts, cell, one, zero in zip(cells["rbl_volts"], cells["cell_current"], cells["leak_one"],
                                      cells["leak_zero"]):
        assert cell == pytest.approx(volts / 1e4, abs=1e-9)
        assert one == pytest.approx(volts / 1e4, abs=1e-9)
        assert zero == pytest.approx(volts / 1e4, abs=1e-9)
    for cap in cells["cell_cap_table"]:
        assert cap == pytest.approx(0.3e-15, rel=1e-3)
    for cap in cells["periphery_cap_table"]:
        assert cap == pytest.approx(6e-15, rel=1e-3)


def test_stub_sweep_tables_garbled_or_missing(tmp_path):
    print("checking that an empty, garbled or relabelled sweep table fails")
    text, ones, zeros = run_cell_stub(tmp_path)
    with pytest.raises(model_blocks.BlockError):
        model_blocks.parse_cells(text, "", zeros, VDD)
    lines = ones.splitlines()
    garbled = "\n".join(lines[:3] + [lines[3].replace(lines[3].split()[1], "nan")] + lines[4:])
    with pytest.raises(model_blocks.BlockError, match="garbled"):
        model_blocks.parse_cells(text, garbled, zeros, VDD)
    with pytest.raises(model_blocks.BlockError, match="columns"):
        model_blocks.parse_cells(text, ones.replace("i(vam_sel)", "i(vam_row)", 1), zeros, VDD)
    with pytest.raises(model_blocks.BlockError, match="differ"):
        model_blocks.parse_cells(text, ones, "\n".join(zeros.splitlines()[:-1]), VDD)
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("pin_cap 0.18"))
    with pytest.raises(model_blocks.BlockError, match="pin_cap"):
        model_blocks.parse_cells(missing, ones, zeros, VDD)


def test_stub_cell_that_loses_its_data_fails(tmp_path):
    print("checking that a stored 1 read as low fails the sweep")
    text, ones, zeros = run_cell_stub(tmp_path)
    lines = ones.splitlines()
    fields = lines[2].split()
    fields[4] = "0.1"
    lines[2] = " ".join(fields)
    with pytest.raises(model_blocks.BlockError, match="lost its data"):
        model_blocks.parse_cells(text, "\n".join(lines), zeros, VDD)


# Column and timing parsers on known figures

def column_text(current=40e-6, sae_level=1.9, first=1.85, step_volts=0.1):
    levels = " ".join(f"{first - step_volts * k:.4f}" for k in range(model_blocks.SINK_STEPS + 1))
    return (f"kick_result 5.3e-09 5.6e-09 6.3e-09 1.8 1.82 1.845 {sae_level}\n"
            f"sink_result {current} 1e-10 {levels}\n")


def test_column_known_answer():
    print("checking kicks of 20, 25 and 55 mV and 40 uA over 100 mV per 0.1 ns, 40 fF")
    column = model_blocks.parse_column(column_text(), VDD)
    assert column["kick_precharge"] == pytest.approx(0.02)
    assert column["kick_read_line"] == pytest.approx(0.025)
    assert column["kick_sense_enable"] == pytest.approx(0.055)
    assert column["column_cap"] == pytest.approx([40e-15] * model_blocks.SINK_STEPS)
    assert column["cap_volts"][0] < column["cap_volts"][-1]


def test_column_twice_the_current_is_twice_the_capacitance():
    print("checking that twice the sink current over the same steps reads 80 fF")
    column = model_blocks.parse_column(column_text(current=80e-6), VDD)
    assert column["column_cap"] == pytest.approx([80e-15] * model_blocks.SINK_STEPS)


def test_column_missing_garbled_or_misread_fails():
    print("checking a missing kick, a garbled sink line and an RBL that fell by SAE")
    with pytest.raises(model_blocks.BlockError, match="kick_result"):
        model_blocks.parse_column(column_text().splitlines()[1], VDD)
    with pytest.raises(model_blocks.BlockError, match="garbled"):
        model_blocks.parse_column(column_text().replace("1e-10", "x"), VDD)
    with pytest.raises(model_blocks.BlockError, match="store 0"):
        model_blocks.parse_column(column_text(sae_level=1.2), VDD)
    with pytest.raises(model_blocks.BlockError, match="failed"):
        model_blocks.parse_column("meas tran t_sae when v(sae)=0.9 rise=1 failed!\n" + column_text(), VDD)


def test_timing_known_answer_and_failures():
    print("checking a delay of 0.8 ns, a swapped pair and a missing line")
    assert model_blocks.parse_timing("timing_result 1.3e-09 2.1e-09\n") == pytest.approx(0.8e-9)
    with pytest.raises(model_blocks.BlockError, match="outside"):
        model_blocks.parse_timing("timing_result 2.1e-09 1.3e-09\n")
    with pytest.raises(model_blocks.BlockError):
        model_blocks.parse_timing("Error: no such vector t_timing_sae\n")
    with pytest.raises(model_blocks.BlockError, match="timing_result"):
        model_blocks.parse_timing("")


# Sense parser on a bisection with a known offset

def sense_text(offsets, kick=0.065, clamp=0.85, interval=1.0e-9, rbl_at_sae=0.5):
    """The deck's own bisection on ideal amplifiers that read 1 below offset, with the latch nodes it echoes."""
    vref = VDD - model_blocks.VREF_BELOW_VDD
    lines = []
    low = [-model_blocks.OFFSET_WINDOW] * len(offsets)
    high = [model_blocks.OFFSET_WINDOW] * len(offsets)
    for step in range(model_blocks.OFFSET_STEPS + 2):
        for copy, offset in enumerate(offsets):
            shift = low[copy] if step == 0 else high[copy] if step == 1 else (low[copy] + high[copy]) / 2
            rbl = vref + shift + kick
            reads_one = rbl - vref < offset
            latch, latch_bar = (0.0, VDD) if reads_one else (VDD, 0.0)
            lines.append(f"probe {step} {copy} {shift:.6f} {rbl:.6f} {latch} {latch_bar}")
            if step >= 2:
                if reads_one:
                    low[copy] = shift
                else:
                    high[copy] = shift
    lines.append(f"clamp_result 1e-09 8.4e-10 {8.4e-10 + interval:.6g} {clamp} {rbl_at_sae}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("offsets", [[0.012, -0.03], [-0.03, 0.012]])
def test_sense_offsets_in_both_orders(offsets):
    print(f"checking offsets of {offsets[0] * 1e3:+.0f} and {offsets[1] * 1e3:+.0f} mV")
    sense = model_blocks.parse_sense(sense_text(offsets), VDD, copies=2)
    resolution = 2 * model_blocks.OFFSET_WINDOW / 2 ** model_blocks.OFFSET_STEPS
    for found, offset in zip(sense["offsets"], offsets):
        assert found == pytest.approx(offset, abs=resolution)
    assert sense["clamp"] == pytest.approx(0.85)
    assert sense["clamp_interval"] == pytest.approx(1e-9)


def test_sense_missing_garbled_or_outside_fails():
    print("checking a missing probe, a garbled probe, an offset outside the window and a missing clamp")
    text = sense_text([0.012])
    with pytest.raises(model_blocks.BlockError, match="probe lines"):
        model_blocks.parse_sense("\n".join(text.splitlines()[1:]), VDD, copies=1)
    with pytest.raises(model_blocks.BlockError, match="garbled"):
        model_blocks.parse_sense(text.replace("probe 3 0", "probe 3 0 x", 1), VDD, copies=1)
    with pytest.raises(model_blocks.BlockError, match="outside"):
        model_blocks.parse_sense(sense_text([0.25]), VDD, copies=1)
    with pytest.raises(model_blocks.BlockError, match="clamp"):
        model_blocks.parse_sense("\n".join(line for line in text.splitlines()
                                           if not line.startswith("clamp")), VDD, copies=1)
    with pytest.raises(model_blocks.BlockError, match="garbled"):
        model_blocks.parse_sense(text.replace("clamp_result 1e-09", "clamp_result x"), VDD, copies=1)


def test_clamp_read_off_its_delay_or_without_a_fall_fails():
    print("checking a clamp read 20 ps off the read delay, SAE before RWL, and an RBL that stayed high")
    with pytest.raises(model_blocks.BlockError, match="read delay"):
        model_blocks.parse_sense(sense_text([0.012], interval=1.02e-9), VDD, copies=1)
    with pytest.raises(model_blocks.BlockError, match="before RWL"):
        model_blocks.parse_sense(sense_text([0.012], interval=-1e-9), VDD, copies=1)
    with pytest.raises(model_blocks.BlockError, match="does not conduct"):
        model_blocks.parse_sense(sense_text([0.012], rbl_at_sae=1.85), VDD, copies=1)
    slow = model_blocks.parse_sense(sense_text([0.012], rbl_at_sae=1.6), VDD, copies=1)
    assert slow["clamp_rbl"] == pytest.approx(1.6)


def test_header_vdd():
    print("checking that the header's VDD is read once and that a header without it fails")
    assert model_blocks.header_vdd(".param vdd=1.62\n.param vret=1.2\n") == pytest.approx(1.62)
    with pytest.raises(model_blocks.BlockError):
        model_blocks.header_vdd(".param vret=1.2\n")
    with pytest.raises(model_blocks.BlockError):
        model_blocks.header_vdd(".param vdd=1.62\n.param vdd=1.8\n")


def test_script_without_files_fails(tmp_path):
    print("checking that the block script fails on a missing header")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_blocks.py"),
                             str(tmp_path / "none.spice"), str(STUB_CELLS), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


# Schematics taken only for blocks that the netlist does not hold

def test_project_cells_leaves_out_extracted_blocks():
    print("checking that a block extracted in the netlist is not taken from its schematic")
    netlist = "* extracted\n.SUBCKT bearf_dff D CLK Q QB VDD VSS\n.ends\n.subckt bearf_column_x A\n.ends\n"
    paths = model_blocks.project_cells(netlist, ["bearf_dff", "bearf_column", "bearf_ctrl"])
    assert [path.name for path in paths] == ["bearf_column.spice", "bearf_ctrl.spice"]


def test_project_cells_of_an_empty_netlist_takes_every_schematic():
    print("checking that an empty netlist takes every schematic, in the order asked")
    paths = model_blocks.project_cells("", ["bearf_write", "bearf_header"])
    assert [path.name for path in paths] == ["bearf_write.spice", "bearf_header.spice"]
