#!/usr/bin/env python3
"""Column read margin

Runs a one-bit slice of the macro (one bearf_column with the real control,
decoder, flip-flops, write driver and output latch) for one corner and
mismatch sample, and prints the read margin against VREF at sense enable.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stimulus  # noqa: E402

ROW_ONE = 5          # stores 1 for the d_low read
ROW_ZERO = 10        # stores 0 for the d_high read and the offset search
SEARCH_SPAN = 0.04   # VREF search around the RBL level of the stored-0 read
SEARCH_STEPS = 6
PERIPHERY = ["bearf_ctrl", "bearf_dff", "bearf_decoder", "bearf_write", "bearf_outlatch", "bearf_header"]


class ColumnReadError(Exception):
    pass


def slice_program(operations, first_edge_ns):
    return stimulus.Program([stimulus.Operation(*operation) for operation in operations], first_edge_ns)


def slice_lines(program, vref_param):
    """Supplies, inputs and the slice for one program."""
    lines = [
        "vvdd vdd 0 pwl(0 0 2n {vdd})",
        "vvdd_tb vdd_tb 0 pwl(0 0 2n {vdd})",
        "vvret vret_src 0 pwl(0 0 2n {vret})",
        "rvret vret_src vret 10",
        f"vvref vref_src 0 pwl(0 0 2n {vref_param})",
        "rvref vref_src vref 200",
        "xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22",
    ]
    lines += stimulus.driven_input("clk", "clk", stimulus.clock_points(program))
    points = stimulus.input_points(program)
    for pin in ["EN", "WE", "A0", "A1", "A2", "A3", "D0"]:
        lines += stimulus.driven_input(pin.lower(), pin.lower(), points[pin])
    lines += stimulus.driven_input("clamp", "clamp_n_b", [(0.0, 1), (program.first_edge_ns - 15.0, 0)])
    lines += stimulus.driven_input("act_en", "act_en", [(0.0, 1)])
    lines += stimulus.driven_input("ret_en", "ret_en", [(0.0, 0)])
    word_lines = " ".join(f"wl{k}" for k in range(stimulus.WORDS))
    read_lines = " ".join(f"rwl{k}" for k in range(stimulus.WORDS))
    lines += [
        "xclamp clamp_n_b clamp_n vdd_tb 0 bearf_tb_driver",
        "xctrl clk clamp_n en_q we_q gclk pre_n wlen rlen sae wep vdd 0 bearf_ctrl",
        "xdff_a0 a0 gclk a0q a0b vdd 0 bearf_dff",
        "xdff_a1 a1 gclk a1q a1b vdd 0 bearf_dff",
        "xdff_a2 a2 gclk a2q a2b vdd 0 bearf_dff",
        "xdff_a3 a3 gclk a3q a3b vdd 0 bearf_dff",
        "xdff_en en gclk en_q en_qb vdd 0 bearf_dff",
        "xdff_we we gclk we_q we_qb vdd 0 bearf_dff",
        "xdff_d0 d0 gclk d0q d0b vdd 0 bearf_dff",
        f"xdec a0q a1q a2q a3q a0b a1b a2b a3b clamp_n wlen rlen {word_lines} {read_lines} vdd 0 bearf_decoder",
        "xwr d0q d0b wep pre_n bl blb vdd 0 bearf_write",
        f"xcol {word_lines} {read_lines} bl blb pre_n sae vref out outb vdda vdd 0 bearf_column",
        "xol out outb q vdd 0 bearf_outlatch",
        "cq q 0 10f",
        "xhdr act_en ret_en vdd vret vdda 0 bearf_header",
        "* gate loads of the other fifteen bit slices and flip-flops",
        "cl_gclk gclk 0 40f",
        "cl_pre pre_n 0 70f",
        "cl_wep wep 0 45f",
        "cl_sae sae 0 110f",
        f"cl_wl1 wl{ROW_ONE} 0 28f",
        f"cl_wl0 wl{ROW_ZERO} 0 28f",
        f"cl_rwl1 rwl{ROW_ONE} 0 37f",
        f"cl_rwl0 rwl{ROW_ZERO} 0 37f",
    ]
    return lines


def build_deck(header, netlist, periphery):
    """The main run and the offset search in one ngspice session."""
    main = slice_program([("write", ROW_ZERO, 0), ("read", ROW_ZERO),
                          ("write", ROW_ONE, 1), ("read", ROW_ONE)], 20.0)
    read_zero = main.edge_ns(1)
    read_one = main.edge_ns(3)
    # the search reruns the first two cycles up to the amplifier's decision, on the same sample
    search_end = read_zero + 8.0
    lines = [
        "BEARF column read slice",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {path}" for path in periphery]
    lines += [
        f".include {ROOT / 'benches' / 'bench_lib.spice'}",
        # trtol=3 keeps ngspice from stepping across the latch's regeneration
        ".option num_threads=1 trtol=3",
        ".csparam vdd_v={vdd}",
    ]
    lines += slice_lines(main, "{vdd-0.25}")
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 0.02n {main.end_ns():.1f}n 0 0.5n uic",
        f"meas tran t_sae_one when v(sae)=$&vdd_v/2 rise=1 td={read_one:.1f}n",
        f"meas tran t_sae_zero when v(sae)=$&vdd_v/2 rise=1 td={read_zero:.1f}n",
        f"meas tran rbl_pre find v(xcol.rbl) at={read_one - 0.5:.1f}n",
        "meas tran rbl_one find v(xcol.rbl) at=t_sae_one",
        "meas tran vref_one find v(vref) at=t_sae_one",
        "meas tran rbl_zero find v(xcol.rbl) at=t_sae_zero",
        "meas tran vref_zero find v(vref) at=t_sae_zero",
        f"meas tran q_one find v(q) at={read_one + 19.5:.1f}n",
        f"meas tran q_zero find v(q) at={read_zero + 19.5:.1f}n",
        "echo main_result $&t_sae_one $&t_sae_zero $&rbl_pre $&rbl_one $&vref_one $&rbl_zero $&vref_zero $&q_one $&q_zero",
        # loop state lives in the const plot, because every tran opens a new plot
        "setplot const",
        f"let lo = tran1.rbl_zero - {SEARCH_SPAN}",
        f"let hi = tran1.rbl_zero + {SEARCH_SPAN}",
        "let iteration = 0",
        f"while iteration < {SEARCH_STEPS}",
        "  let level = (lo + hi) / 2",
        "  let lo_kept = lo",
        "  alter @vvref[pwl] = [ 0 0 2n $&level ]",
        f"  tran 0.02n {search_end:.1f}n 0 0.5n uic",
        f"  meas tran t_sae when v(sae)=$&const.vdd_v/2 rise=1 td={read_zero:.1f}n",
        "  meas tran rbl_s find v(xcol.rbl) at=t_sae",
        "  meas tran vref_s find v(vref) at=t_sae",
        f"  meas tran out_s max v(out) from={read_zero:.1f}n to={search_end:.1f}n",
        f"  meas tran outb_s max v(outb) from={read_zero:.1f}n to={search_end:.1f}n",
        "  setplot const",
        # an undecided step sits at the threshold, and moves the bracket like a 0
        "  let decision = -1",
        "  let lo = level",
        "  if tran.out_s > vdd_v / 2 and tran.outb_s < vdd_v / 2",
        "    let decision = 1",
        "    let hi = level",
        "    let lo = lo_kept",
        "  end",
        "  if tran.outb_s > vdd_v / 2 and tran.out_s < vdd_v / 2",
        "    let decision = 0",
        "    let lo = level",
        "  end",
        "  echo search_result $&iteration $&level $&tran.rbl_s $&tran.vref_s $&decision",
        "  let iteration = iteration + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


NUMBER = r"[-+0-9.eE]+"


def parse_results(text, vdd):
    """Margin figures from the echo lines of one run."""
    main = re.findall(r"^main_result" + rf"((?:\s+{NUMBER}){{9}})\s*$", text, re.M)
    if len(main) != 1:
        raise ColumnReadError("no main_result line in the ngspice output")
    t_one, t_zero, rbl_pre, rbl_one, vref_one, rbl_zero, vref_zero, q_one, q_zero = map(float, main[0].split())
    if q_one < vdd / 2 or q_zero > vdd / 2:
        raise ColumnReadError(f"the slice read back {q_one:.2f} V and {q_zero:.2f} V, not 1 and 0")
    steps = re.findall(r"^search_result" + rf"((?:\s+{NUMBER}){{5}})\s*$", text, re.M)
    if len(steps) != SEARCH_STEPS:
        raise ColumnReadError(f"{len(steps)} search steps in the output, {SEARCH_STEPS} expected")
    search = [tuple(map(float, step.split())) for step in steps]
    return margin_from(rbl_pre, rbl_one, vref_one, rbl_zero, vref_zero, search, vdd)


def margin_from(rbl_pre, rbl_one, vref_one, rbl_zero, vref_zero, search, vdd):
    """Distances at SAE, offset from the search, and the margin, all in volts.

    Each search step is (iteration, VREF source level, RBL at SAE, VREF at SAE,
    decision), the decision being 1 for a read of 1, 0 for a read of 0 and -1
    when the amplifier gave neither. The offset is the amount by which RBL must
    exceed VREF for the amplifier to read 0.
    """
    ones = [step for step in search if step[4] > 0.5]
    zeros = [step for step in search if -0.5 < step[4] < 0.5]
    undecided = [step for step in search if step[4] < -0.5]
    if len(ones) + len(zeros) + len(undecided) != len(search):
        raise ColumnReadError("a search step has no valid decision")
    # an undecided step lies near the threshold; it bounds it from below only when no 0 does
    if not ones or not (zeros or undecided):
        raise ColumnReadError("the amplifier does not flip inside the VREF search range")
    hi = min(ones, key=lambda step: step[1])
    lo = max(zeros or undecided, key=lambda step: step[1])
    if lo[1] > hi[1]:
        raise ColumnReadError("the amplifier's decisions are not monotonic in VREF")
    centre = (lo[1] + hi[1]) / 2
    if any(abs(step[1] - centre) > SEARCH_SPAN / 2 for step in undecided):
        raise ColumnReadError("the amplifier stayed undecided away from its threshold")
    rbl_search = (lo[2] + hi[2]) / 2
    # the search moves the source; the amplifier sees VREF at its pin
    vref_at_sae = (lo[3] + hi[3]) / 2
    offset = rbl_search - vref_at_sae
    d_high = rbl_zero - vref_zero
    d_low = vref_one - rbl_one
    return {
        "d_high": d_high,
        "d_low": d_low,
        "offset": offset,
        "swing": rbl_pre - rbl_one,
        "margin": min(d_high - offset, d_low + offset),
        "resolution": hi[1] - lo[1],
    }


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"column_read: missing or bad environment: {error}", file=sys.stderr)
        return 2
    periphery = [ROOT / "cells" / f"{block}.spice" for block in PERIPHERY]
    for path in [Path(header), Path(netlist), *periphery]:
        if not path.is_file():
            print(f"column_read: no file {path}", file=sys.stderr)
            return 2
    deck = run_dir / "column_read.sp"
    deck.write_text(build_deck(header, netlist, periphery))
    print(f"running {deck}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "column_read.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M | re.I):
        print(f"column_read: ngspice failed, see {run_dir / 'column_read.log'}", file=sys.stderr)
        return 1
    try:
        figures = parse_results(result.stdout, vdd)
    except ColumnReadError as error:
        print(f"column_read: {error}", file=sys.stderr)
        return 1
    print(f"swing_mv = {figures['swing'] * 1e3:.1f}")
    print(f"d_high_mv = {figures['d_high'] * 1e3:.1f}")
    print(f"d_low_mv = {figures['d_low'] * 1e3:.1f}")
    print(f"offset_mv = {figures['offset'] * 1e3:.2f}")
    print(f"search_resolution_mv = {figures['resolution'] * 1e3:.2f}")
    print(f"margin_mv = {figures['margin'] * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
