#!/usr/bin/env python3
"""Read-margin model blocks"""
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ROW = 10                    # the selected row of the column blocks
ROW_ADDRESS_BITS = 4
VREF_BELOW_VDD = 0.25
# Each amplifier's share of the macro's VREF network, 200 ohm onto 1 pF for sixteen
VREF_RESISTANCE = "3.2k"
VREF_CAPACITANCE = "62.5f"
OPTIONS = ".option num_threads=1 trtol=3 klu bypass=1"
# Row leakage is femtoamperes, under the current that the default gmin of 1e-12 S adds
LEAKAGE_GMIN = ".option gmin=1e-16"

# Cell and periphery sweeps
SWEEP_ABOVE_VDD = 0.2       # RBL sweeps past VDD, where the kick takes it on a stored 0
SWEEP_STEP = 0.08           # the currents are smooth in RBL, and the model interpolates them
AC_FREQUENCY = 1e8
CAP_BIAS_FRACTIONS = (0.1, 0.25, 0.5, 0.75, 1.0, 1.05)

# Column transient, in ns. The operating point holds every WL high and BL low, which stores 0.
# RBL is first discharged by the sink in the read state (PRE_N high, RWL high, SAE low), then
# precharged again and read, so that the amplifier enters both as it enters a read.
WL_FALL_NS = 0.1
BL_RELEASE_NS = 0.4
SINK_PRE_NS = 0.6
SINK_RWL_NS = 0.8
SINK_START_NS = 1.2
SINK_STEP_NS = 0.1
SINK_STEPS = 14
RESTORE_NS = 2.8
PRE_RELEASE_NS = 5.0
RWL_RISE_NS = 5.4
SAE_RISE_NS = 5.9
SINK_PER_VOLT = 23e-6       # sink current per volt of VDD, about 1.7 V of RBL on 40 fF

# Control and decoder transient, in ns
CLOCK_EDGE_NS = 0.1
TIMING_END_NS = 6.0

# Sense amplifier, volts and ns
SENSE_COPIES = 4
OFFSET_WINDOW = 0.15
OFFSET_STEPS = 7
SENSE_PRE_NS = 0.3
SENSE_SAE_NS = 0.7
DECISION_NS = 0.8           # the latch nodes have split by then, though OUT may still be rising at ss_cold
DECISION_AFTER_NS = 0.2     # SAE lags its source by up to 0.42 ns at ss_cold
DECIDED = 0.05              # split of the latch nodes, as a fraction of VDD, that counts as a decision
SAE_WIDTH_NS = 1.2
SAE_LAG_NS = 0.3            # from the SAE source edge to SAE at half VDD, about
PARKED_NS = 1000.0          # the clamp block's RWL stays low in the offset probes
CLAMP_RWL_NS = 0.6
CLAMP_AFTER_NS = 0.3
CLAMP_TOLERANCE = 5e-12     # RWL to SAE of the clamp read against the timing block's delay

# Loads of the other fifteen bit slices, as in the column read slice. A word line carries 2.47 fF a
# cell on WL and 3.64 fF on RWL (charge into WL0 and RWL0 of the extracted column at tt), and an
# estimated 0.55 and 0.77 fF for the 1.77 um bridge to the next pitch, which is not drawn yet.
SLICE_LOADS = {"gclk": "40f", "pre_n": "70f", "wep": "45f", "sae": "110f", "wl": "45f", "rwl": "66f"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(Exception):
    pass


@dataclass
class Blocks:
    """Block quantities at one corner, supply and sample, in SI units."""
    vdd: float
    rbl_volts: list                 # grid of the DC sweeps
    cell_current: list              # selected cell storing 1, current out of RBL
    leak_one: list                  # unselected row storing 1
    leak_zero: list                 # unselected row storing 0
    cap_volts: list                 # grid of the capacitance tables
    column_cap: list                # RBL of the 16-row column
    periphery_cap: list             # RBL pin of the precharge pfet and the sense amplifier
    cell_cap: list                  # RBL pin of one unselected cell
    kick_precharge: float           # RBL lift from the PRE_N edge
    kick_read_line: float           # from the RWL edge, read stack off
    kick_sense_enable: float        # from SAE up to its midpoint
    delay: float                    # RWL to SAE, at half VDD
    clamp: float                    # latch input of a stored 1 at SAE
    offsets: list                   # untrimmed offsets of the standalone amplifiers, the sample's first
    cpu_seconds: float = 0.0
    notes: dict = field(default_factory=dict)

    @property
    def offset(self):
        return self.offsets[0]


# Deck text

def header_vdd(header_text):
    """VDD of the corner, from the header's .param vdd."""
    found = re.findall(rf"^\s*\.param\s+vdd\s*=\s*({NUMBER})\s*$", header_text, re.M | re.I)
    if len(found) != 1:
        raise BlockError(f"{len(found)} '.param vdd' lines in the header, 1 expected")
    return float(found[0])


def project_cells(netlist_text, names):
    """Project cell files that the netlist does not define itself."""
    paths = []
    for name in names:
        if not re.search(rf"^\s*\.subckt\s+{name}\b", netlist_text, re.M | re.I):
            paths.append(ROOT / "cells" / f"{name}.spice")
    return paths


def pwl(points, vdd):
    """PWL text from (time_ns, level) steps with 200 ps edges; level 1 is vdd."""
    parts = [f"0 {points[0][1] * vdd:g}"]
    previous = points[0][1]
    for time_ns, level in points[1:]:
        if level == previous:
            continue
        parts.append(f"{time_ns:.3f}n {previous * vdd:g}")
        parts.append(f"{time_ns + 0.2:.3f}n {level * vdd:g}")
        previous = level
    return "pwl(" + " ".join(parts) + ")"


def driven(name, node, points, vdd, supply="vdd"):
    """A source behind a bench driver inverter; the source carries the complement."""
    inverted = [(time_ns, 1 - level) for time_ns, level in points]
    return [f"v{name} {node}_src 0 {pwl(inverted, vdd)}",
            f"xdrv_{name} {node}_src {node} {supply} 0 bearf_tb_driver"]


def deck_head(title, header, includes, options=OPTIONS):
    lines = [title, f".include {header}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {ROOT / 'benches' / 'bench_lib.spice'}", options]
    return lines


def address_bits(row):
    return [(row >> bit) & 1 for bit in range(ROW_ADDRESS_BITS)]


def zero_file(data_file):
    return Path(data_file).with_suffix(".zero")


def cell_lines(vdd):
    """Standalone cells and periphery on their own RBL source."""
    vref = vdd - VREF_BELOW_VDD
    lines = []

    # Cells with their data held through the write port, so that no latch can sit at its trip point
    lines += [
        f"vdc vdd_dc 0 dc {vdd:g}",
        f"vrefdc vref_dc 0 dc {vref:g}",
        "vrbl rbl_dc 0 dc 0 ac 1",
        "vam_sel rbl_dc rbl_sel dc 0",
        "vam_row rbl_dc rbl_row dc 0",
        "vam_sa rbl_dc rbl_sa dc 0",
        "vam_pre rbl_dc rbl_pre dc 0",
        "* the unselected row is swept with each stored value in turn, so that mismatch plays no part",
        f"vbl_row bl_row 0 dc {vdd:g}",
        "vblb_row blb_row 0 dc 0",
        "xsel vdd_dc vdd_dc 0 vdd_dc rbl_sel vdd_dc vdd_dc 0 bearf_cell",
        "xrow vdd_dc bl_row blb_row 0 rbl_row vdd_dc vdd_dc 0 bearf_cell",
        "xsa_alone rbl_sa vref_dc 0 out_alone outb_alone vdd_dc 0 bearf_sense",
        "xpre_alone rbl_pre vdd_dc vdd_dc vdd_dc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 "
        "$ as the RBL precharge of bearf_column, for its pin capacitance",
    ]
    return lines


def cell_control(vdd, data_file):
    """DC sweeps of the cell currents and AC points of the pin capacitances."""
    sweep_top = vdd + SWEEP_ABOVE_VDD
    biases = " ".join(f"{fraction * vdd:.4f}" for fraction in CAP_BIAS_FRACTIONS)
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        "* currents against RBL, the unselected row storing 1 and then 0",
        f"dc vrbl 0 {sweep_top:.4f} {SWEEP_STEP}",
        f"wrdata {data_file} i(vam_sel) i(vam_row) v(xsel.q) v(xrow.q)",
        "alter vbl_row dc = 0",
        f"alter vblb_row dc = {vdd:g}",
        f"dc vrbl 0 {sweep_top:.4f} {SWEEP_STEP}",
        f"wrdata {zero_file(data_file)} i(vam_row) v(xrow.q)",
        "* pin capacitances against RBL",
        f"foreach bias {biases}",
        "  alter vrbl dc = $bias",
        f"  ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"  let scale = 1 / (2 * pi * {AC_FREQUENCY:g})",
        "  let c_sel = imag(i(vam_sel)) * scale",
        "  let c_row = imag(i(vam_row)) * scale",
        "  let c_periphery = (imag(i(vam_sa)) + imag(i(vam_pre))) * scale",
        "  echo pin_cap $bias $&c_sel $&c_row $&c_periphery",
        "end",
    ]


def column_deck(header, netlist, vdd):
    """The column's kick and capacitance with bench-driven lines."""
    netlist_text = Path(netlist).read_text()
    cells = project_cells(netlist_text, ["bearf_cell", "bearf_sense"])
    lines = deck_head("BEARF model blocks, column", header, [netlist, *cells])
    vref = vdd - VREF_BELOW_VDD
    half = vdd / 2
    sink = SINK_PER_VOLT * vdd
    sink_end = SINK_START_NS + SINK_STEP_NS * SINK_STEPS
    end_ns = SAE_RISE_NS + 0.6

    # Column with every row written to 0 in the operating point, then read on row ROW
    read_lines = [f"rwl{ROW}" if k == ROW else "0" for k in range(16)]
    lines += [
        f"vvdd vdd 0 dc {vdd:g}",
        f"vvref vref_src 0 dc {vref:g}",
        "rvref vref_src vref 200",
        "xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22",
    ]
    lines += driven("wl", "wl", [(0.0, 1), (WL_FALL_NS, 0)], vdd)
    lines += driven("bl", "bl", [(0.0, 0), (BL_RELEASE_NS, 1)], vdd)
    lines += driven("blb", "blb", [(0.0, 1)], vdd)
    lines += driven("pre", "pre_n", [(0.0, 0), (SINK_PRE_NS, 1), (RESTORE_NS, 0), (PRE_RELEASE_NS, 1)], vdd)
    lines += driven("rwl", f"rwl{ROW}", [(0.0, 0), (SINK_RWL_NS, 1), (RESTORE_NS - 0.1, 0), (RWL_RISE_NS, 1)], vdd)
    lines += driven("sae", "sae", [(0.0, 0), (SAE_RISE_NS, 1)], vdd)
    lines += [
        f"xcol {' '.join(['wl'] * 16)} {' '.join(read_lines)} bl blb pre_n sae vref out outb vdd vdd 0 bearf_column",
        f"cl_pre pre_n 0 {SLICE_LOADS['pre_n']}",
        f"cl_sae sae 0 {SLICE_LOADS['sae']}",
        f"cl_wl wl 0 {SLICE_LOADS['wl']}",
        f"cl_rwl rwl{ROW} 0 {SLICE_LOADS['rwl']}",
        "* the sink is open until the read is over, then discharges RBL at a known current",
        f"isink xcol.rbl 0 pwl(0 0 {SINK_START_NS:.3f}n 0 {SINK_START_NS + 0.001:.3f}n {sink:.4g} "
        f"{sink_end:.3f}n {sink:.4g} {sink_end + 0.001:.3f}n 0)",
    ]

    sink_times = [SINK_START_NS + SINK_STEP_NS * k for k in range(SINK_STEPS + 1)]
    lines += [
        ".control",
        "set num_threads=1",
        "* column kick and capacitance",
        f"save v(xcol.rbl) v(sae) v(pre_n) v(rwl{ROW})",
        f"tran 0.01n {end_ns:.3f}n 0 0.1n",
        "* kick of each edge on the floating RBL",
        f"meas tran t_pre when v(pre_n)={half:.4f} rise=2",
        f"meas tran t_rwl when v(rwl{ROW})={half:.4f} rise=2",
        f"meas tran t_sae when v(sae)={half:.4f} rise=1",
        f"meas tran v_pre find v(xcol.rbl) at={PRE_RELEASE_NS - 0.1:.3f}n",
        f"meas tran v_pre_done find v(xcol.rbl) at={RWL_RISE_NS - 0.1:.3f}n",
        f"meas tran v_rwl_done find v(xcol.rbl) at={SAE_RISE_NS - 0.05:.3f}n",
        "meas tran v_sae find v(xcol.rbl) at=t_sae",
        "echo kick_result $&t_pre $&t_rwl $&t_sae $&v_pre $&v_pre_done $&v_rwl_done $&v_sae",
        "* capacitance from the sink's slope",
    ]
    for index, time_ns in enumerate(sink_times):
        lines.append(f"meas tran v_sink{index} find v(xcol.rbl) at={time_ns:.3f}n")
    lines.append(f"echo sink_result {sink:.6g} {SINK_STEP_NS * 1e-9:.6g} "
                 + " ".join(f"$&v_sink{index}" for index in range(len(sink_times))))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def timing_deck(header, netlist, vdd):
    """RWL to SAE of the control and the whole decoder on one read, with a static address and the slice's
    loads; the control and the decoder are their extractions where the netlist holds them."""
    cells = project_cells(Path(netlist).read_text(), ["bearf_cell", "bearf_sense", "bearf_ctrl", "bearf_decoder"])
    lines = deck_head("BEARF model blocks, read timing", header, [netlist, *cells])
    half = vdd / 2
    lines += [
        f"vvdd vdd 0 dc {vdd:g}",
        f"vvref vref 0 dc {vdd - VREF_BELOW_VDD:g}",
    ]
    lines += driven("clk", "clk", [(0.0, 0), (CLOCK_EDGE_NS, 1)], vdd)
    address = ["vdd" if bit else "0" for bit in address_bits(ROW)]
    address_bar = ["0" if bit else "vdd" for bit in address_bits(ROW)]
    word_lines = " ".join(f"twl{k}" for k in range(16))
    read_lines = " ".join(f"trwl{k}" for k in range(16))
    lines += [
        "* a read of row ROW: EN high, WE low and CLAMP low, held at the rails",
        "xctrl clk 0 vdd 0 tclamp_n gclk tpre_n wlen rlen tsae wep vdd 0 bearf_ctrl",
        f"xdec {' '.join(address)} {' '.join(address_bar)} vdd wlen rlen {word_lines} {read_lines} vdd 0 bearf_decoder",
        f"xrwl_load 0 vdd vdd trwl{ROW} vdd vdd vdd 0 bearf_cell",
        "xsae_load vdd vref tsae tout toutb vdd 0 bearf_sense",
        "xpre_load vdd tpre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 "
        "$ gate load of the RBL precharge of bearf_column on PRE_N",
        f"cl_gclk gclk 0 {SLICE_LOADS['gclk']}",
        f"cl_tpre tpre_n 0 {SLICE_LOADS['pre_n']}",
        f"cl_wep wep 0 {SLICE_LOADS['wep']}",
        f"cl_tsae tsae 0 {SLICE_LOADS['sae']}",
        f"cl_trwl trwl{ROW} 0 {SLICE_LOADS['rwl']}",
        ".control",
        "set num_threads=1",
        f"save v(trwl{ROW}) v(tsae)",
        "* end the transient soon after SAE rises",
        f"stop when v(tsae) > {0.6 * vdd:.4f}",
        f"tran 0.01n {TIMING_END_NS:.3f}n 0 0.1n",
        f"meas tran t_timing_rwl when v(trwl{ROW})={half:.4f} rise=1",
        f"meas tran t_timing_sae when v(tsae)={half:.4f} rise=1",
        "echo timing_result $&t_timing_rwl $&t_timing_sae",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sae_points(rise_ns):
    return [(0.0, 0), (rise_ns, 1), (rise_ns + SAE_WIDTH_NS, 0)]


def rwl_points(rise_ns):
    return [(0.0, 0), (rise_ns, 1)]


def sense_deck(header, netlist, vdd, column_cap, delay, data_file, copies=SENSE_COPIES):
    """Cell currents and pin capacitances, then standalone amplifiers: offset by bisection of the
    RBL level, and the latch input of a stored 1 read by a cell on the first amplifier's RBL."""
    netlist_text = Path(netlist).read_text()
    cells = project_cells(netlist_text, ["bearf_cell", "bearf_sense", "bearf_outlatch"])
    lines = deck_head("BEARF model blocks, cells and sense amplifier", header, [netlist, *cells],
                      OPTIONS + "\n" + LEAKAGE_GMIN)
    lines += cell_lines(vdd)
    vref = vdd - VREF_BELOW_VDD
    half = vdd / 2
    offset_end = SENSE_SAE_NS + SAE_LAG_NS + DECISION_NS + DECISION_AFTER_NS
    clamp_sae = CLAMP_RWL_NS + SAE_LAG_NS + delay * 1e9
    clamp_end = clamp_sae + SAE_LAG_NS + CLAMP_AFTER_NS

    lines += [
        "* SAE buffer of bearf_ctrl, which drives the amplifiers in the macro",
        ".subckt model_sae_buffer IN OUT VDD VSS",
        "xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 "
        "$ as the SAE driver of bearf_ctrl",
        "xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 "
        "$ as the SAE driver of bearf_ctrl",
        ".ends model_sae_buffer",
        f"vvdd vdd 0 dc {vdd:g}",
        "* SAE follows its source through two inverters, PRE_N through one",
        f"vsae sae_src 0 {pwl(sae_points(SENSE_SAE_NS), vdd)}",
        f"vpre pre_src 0 {pwl([(0.0, 1), (SENSE_PRE_NS, 0)], vdd)}",
        "xdrv_pre pre_src pre_n vdd 0 bearf_tb_driver",
        "* a cell storing 1 on the first amplifier's RBL, read only in the clamp transient",
        *driven("rwlc", "rwlc", rwl_points(PARKED_NS), vdd),
        f"cl_rwlc rwlc 0 {SLICE_LOADS['rwl']}",
        "xclamp_cell vdd vdd 0 rwlc rbl0 vdd vdd 0 bearf_cell",
    ]
    for copy in range(copies):
        lines += [
            f"* amplifier {copy}",
            f"vlev{copy} lev{copy} 0 dc {vref:g}",
            f"xpre{copy} rbl{copy} pre_n lev{copy} vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 "
            "pd=2.58 ps=2.58 $ as the RBL precharge of bearf_column",
            f"crbl{copy} rbl{copy} 0 {column_cap:.4g}",
            f"vvref{copy} vref_src{copy} 0 dc {vref:g}",
            f"rvref{copy} vref_src{copy} vref{copy} {VREF_RESISTANCE}",
            f"cvref{copy} vref{copy} 0 {VREF_CAPACITANCE}",
            f"xsdrv{copy} sae_src sae_b{copy} vdd 0 bearf_tb_driver",
            f"xsbuf{copy} sae_b{copy} sae{copy} vdd 0 model_sae_buffer",
            f"csae{copy} sae{copy} 0 {SLICE_LOADS['sae']}",
            f"xsa{copy} rbl{copy} vref{copy} sae{copy} out{copy} outb{copy} vdd 0 bearf_sense",
        ]

    # Load each amplifier with its output latch and Q load, after every other device so that the
    # mismatch draws of the blocks above stay as they are
    for copy in range(copies):
        lines += [
            f"xol{copy} out{copy} outb{copy} q{copy} vdd 0 bearf_outlatch",
            f"cq{copy} q{copy} 0 10f",
        ]

    saves = []
    for copy in range(copies):
        saves += [f"v(rbl{copy})", f"v(sae{copy})", f"v(xsa{copy}.s)", f"v(xsa{copy}.sb)"]
    lines += [
        ".control",
        "set num_threads=1",
    ]
    lines += cell_control(vdd, data_file)
    lines += [
        "* load each amplifier with the column's RBL, less the precharge pfet and amplifier it has itself,",
        "* and the first one less its unselected cell too",
        f"alter vrbl dc = {vdd:g}",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"let load = {column_cap:.6g} - (imag(i(vam_sa)) + imag(i(vam_pre))) / (2 * pi * {AC_FREQUENCY:g})",
        f"let load_cell = load - imag(i(vam_row)) / (2 * pi * {AC_FREQUENCY:g})",
        "echo sense_load $&load $&load_cell",
        "alter crbl0 = $&load_cell",
    ]
    lines += [f"alter crbl{copy} = $&load" for copy in range(1, copies)]
    lines += [
        "setplot const",
        "save v(rwlc) " + " ".join(saves),
        f"let vref_nominal = {vref:g}",
        f"let window = {OFFSET_WINDOW:g}",
    ]
    for copy in range(copies):
        lines += [f"let low{copy} = -window", f"let high{copy} = window"]

    def probe(step, shift_of):
        """One transient with every copy at its own level, then each copy's decision.

        The measures are carried out of the transient's plot in variables, because
        plot numbers run on across every analysis of the deck.
        """
        block = []
        for copy in range(copies):
            block += [
                f"let shift{copy} = {shift_of(copy)}",
                f"let level = vref_nominal + shift{copy}",
                f"alter vlev{copy} dc = $&level",
            ]
        block.append(f"tran 0.01n {offset_end:.3f}n 0 0.05n")
        for copy in range(copies):
            block += [
                f"meas tran t_sae{copy} when v(sae{copy})={half:.4f} rise=1",
                f"let t_decide = t_sae{copy} + {DECISION_NS}e-9",
                f"meas tran out_d{copy} find v(xsa{copy}.s) at=$&t_decide",
                f"meas tran outb_d{copy} find v(xsa{copy}.sb) at=$&t_decide",
                f"meas tran rbl_s{copy} find v(rbl{copy}) at=t_sae{copy}",
                f"set out{copy} = $&out_d{copy}",
                f"set outb{copy} = $&outb_d{copy}",
                f"set rbl{copy} = $&rbl_s{copy}",
            ]
        block.append("setplot const")
        for copy in range(copies):
            block += [
                f"echo probe {step} {copy} $&shift{copy} $rbl{copy} $out{copy} $outb{copy}",
                f"let reads_one{copy} = 0",
                f"if $out{copy} < $outb{copy} - {DECIDED * vdd:.4f}",
                f"  let reads_one{copy} = 1",
                "end",
            ]
        return block

    # Bracket, then halve each copy's bracket
    lines += probe(0, lambda copy: f"low{copy}")
    lines += probe(1, lambda copy: f"high{copy}")
    for step in range(2, OFFSET_STEPS + 2):
        lines += probe(step, lambda copy: f"(low{copy} + high{copy}) / 2")
        for copy in range(copies):
            lines += [
                f"if reads_one{copy} > 0.5",
                f"  let low{copy} = shift{copy}",
                "else",
                f"  let high{copy} = shift{copy}",
                "end",
            ]

    # Clamp level: the cell reads 1 from a precharged RBL, and SAE rises one read delay after RWL.
    # The SAE edge is set once more from the first run, so that the interval is the delay itself.
    lines += [
        f"alter vlev0 dc = {vdd:g}",
        f"alter @vrwlc[pwl] = [ {pwl([(t, 1 - level) for t, level in rwl_points(CLAMP_RWL_NS)], vdd)[4:-1]} ]",
    ]
    for attempt in range(2):
        if attempt == 0:
            lines.append(f"alter @vsae[pwl] = [ {pwl(sae_points(clamp_sae - SAE_LAG_NS), vdd)[4:-1]} ]")
        else:
            lines += [
                f"let edge = {(clamp_sae - SAE_LAG_NS) * 1e-9:.6g} + {delay:.6g} - clamp_interval",
                "let edge_top = edge + 0.2e-9",
                f"let fall = edge + {SAE_WIDTH_NS}e-9",
                "let fall_bottom = fall + 0.2e-9",
                f"alter @vsae[pwl] = [ 0 0 $&edge 0 $&edge_top {vdd:g} $&fall {vdd:g} $&fall_bottom 0 ]",
            ]
        lines += [
            f"tran 0.01n {clamp_end:.3f}n 0 0.05n",
            f"meas tran t_rwl_clamp when v(rwlc)={half:.4f} rise=1",
            f"meas tran t_sae_clamp when v(sae0)={half:.4f} rise=1",
            "meas tran s_clamp find v(xsa0.s) at=t_sae_clamp",
            "meas tran rbl_clamp find v(rbl0) at=t_sae_clamp",
            "let interval = t_sae_clamp - t_rwl_clamp",
            "set clamp_line = \"$&t_rwl_clamp $&t_sae_clamp $&s_clamp $&rbl_clamp\"",
            "set interval_text = $&interval",
            "setplot const",
            "let clamp_interval = $interval_text",
        ]
    lines.append(f"echo clamp_result {delay:.6g} $clamp_line")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Parsers

def number_lines(text, name, count):
    """Every line that starts with name and holds exactly count numbers."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != name:
            continue
        values = fields[1:]
        if len(values) != count or not all(re.fullmatch(NUMBER, value) for value in values):
            raise BlockError(f"garbled line: {line.strip()}")
        rows.append([float(value) for value in values])
    return rows


def one_line(text, name, count):
    rows = number_lines(text, name, count)
    if len(rows) != 1:
        raise BlockError(f"{len(rows)} {name} lines in the ngspice output, 1 expected")
    return rows[0]


def check_log(text):
    """Fail on any ngspice error or failed measure."""
    for line in text.splitlines():
        if re.match(r"^\s*Error", line, re.I) or re.search(r"\bmeas\w*\b.*\bfailed\b", line, re.I):
            raise BlockError(f"ngspice: {line.strip()}")


def data_table(data_text, names):
    """Rows of a wrdata table whose header holds exactly the given vector names after the sweep."""
    lines = [line.split() for line in data_text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise BlockError("a DC sweep table is empty")
    header = [name.lower() for name in lines[0]]
    if header[1:] != [name.lower() for name in names]:
        raise BlockError(f"a DC sweep table has the columns {' '.join(lines[0])}")
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(names) + 1 or not all(re.fullmatch(NUMBER, value) for value in fields):
            raise BlockError(f"garbled DC sweep row: {' '.join(fields)}")
        rows.append([float(value) for value in fields])
    return rows


def parse_sweep(one_text, zero_text, vdd):
    """RBL grid, the selected cell's current and the unselected row's leakage for each stored value."""
    ones = data_table(one_text, ["i(vam_sel)", "i(vam_row)", "v(xsel.q)", "v(xrow.q)"])
    zeros = data_table(zero_text, ["i(vam_row)", "v(xrow.q)"])
    volts = [row[0] for row in ones]
    if [row[0] for row in zeros] != volts:
        raise BlockError("the two DC sweeps of the unselected row differ in RBL")
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise BlockError("the DC sweep is not monotonic in RBL")
    if volts[0] > 0.05 or volts[-1] < vdd:
        raise BlockError(f"the DC sweep covers {volts[0]:.2f} to {volts[-1]:.2f} V, not 0 to VDD")
    for one, zero in zip(ones, zeros):
        if one[3] < vdd / 2 or one[4] < vdd / 2 or zero[2] > vdd / 2:
            raise BlockError(f"a standalone cell lost its data at RBL = {one[0]:.3f} V")
    return volts, [row[1] for row in ones], [row[2] for row in ones], [row[1] for row in zeros]


def parse_cells(text, one_text, zero_text, vdd):
    """Currents and pin capacitances of the cell part."""
    check_log(text)
    volts, cell, leak_one, leak_zero = parse_sweep(one_text, zero_text, vdd)

    caps = number_lines(text, "pin_cap", 4)
    if len(caps) != len(CAP_BIAS_FRACTIONS):
        raise BlockError(f"{len(caps)} pin_cap lines, {len(CAP_BIAS_FRACTIONS)} expected")
    for row in caps:
        if min(row[1:]) <= 0:
            raise BlockError(f"a pin capacitance at {row[0]:.3f} V is not positive")
    return {
        "rbl_volts": volts, "cell_current": cell, "leak_one": leak_one, "leak_zero": leak_zero,
        "pin_volts": [row[0] for row in caps],
        "cell_cap_table": [row[2] for row in caps],
        "periphery_cap_table": [row[3] for row in caps],
    }


def parse_column(text, vdd):
    """Kick and capacitance of the column deck."""
    check_log(text)
    t_pre, t_rwl, t_sae, v_pre, v_pre_done, v_rwl_done, v_sae = one_line(text, "kick_result", 7)
    if not t_pre < t_rwl < t_sae:
        raise BlockError("PRE_N, RWL and SAE of the column block do not rise in order")
    if abs(v_pre - vdd) > 0.02:
        raise BlockError(f"RBL precharged to {v_pre:.3f} V, not VDD")
    # A stored 1 would have pulled RBL far under VDD by SAE
    if v_sae < vdd:
        raise BlockError(f"RBL fell to {v_sae:.3f} V by SAE, so the selected cell does not store 0")

    sink = one_line(text, "sink_result", 2 + SINK_STEPS + 1)
    current, step = sink[0], sink[1]
    levels = sink[2:]
    if current <= 0 or step <= 0:
        raise BlockError("the sink current or its step is not positive")
    cap_volts, column_cap = [], []
    for upper, lower in zip(levels, levels[1:]):
        if upper - lower <= 0:
            break
        if lower < 0.05:
            break
        cap_volts.append((upper + lower) / 2)
        column_cap.append(current * step / (upper - lower))
    if len(column_cap) < 4:
        raise BlockError("the sink gave fewer than 4 capacitance points")
    cap_volts.reverse()
    column_cap.reverse()

    return {
        "cap_volts": cap_volts, "column_cap": column_cap,
        "kick_precharge": v_pre_done - v_pre,
        "kick_read_line": v_rwl_done - v_pre_done,
        "kick_sense_enable": v_sae - v_rwl_done,
        "bench_rwl_to_sae": t_sae - t_rwl,
    }


def parse_timing(text):
    """RWL to SAE delay of the timing deck."""
    check_log(text)
    t_rwl, t_sae = one_line(text, "timing_result", 2)
    delay = t_sae - t_rwl
    if not 0.1e-9 < delay < 5e-9:
        raise BlockError(f"RWL to SAE of {delay * 1e9:.2f} ns is outside 0.1 to 5 ns")
    return delay


def parse_sense(text, vdd, copies=SENSE_COPIES):
    """Offsets by bisection and clamp levels of the standalone amplifiers."""
    check_log(text)
    vref = vdd - VREF_BELOW_VDD
    probes = number_lines(text, "probe", 6)
    if len(probes) != copies * (OFFSET_STEPS + 2):
        raise BlockError(f"{len(probes)} probe lines, {copies * (OFFSET_STEPS + 2)} expected")
    offsets = []
    for copy in range(copies):
        own = [row for row in probes if int(row[1]) == copy]
        if [int(row[0]) for row in own] != list(range(OFFSET_STEPS + 2)):
            raise BlockError(f"amplifier {copy}: probes out of order")
        reads = []
        # The RBL-side latch node low reads 1. A read that is still undecided counts as a 0,
        # as the deck counts it.
        for step, _, shift, rbl, latch, latch_bar in own:
            split = DECIDED * vdd
            reads.append((shift, rbl, 1 if latch < latch_bar - split else 0))
            if step < 2 and abs(latch - latch_bar) <= split:
                raise BlockError(f"amplifier {copy}: no decision at the edge of the window")
        if reads[0][2] != 1 or reads[1][2] != 0:
            raise BlockError(f"amplifier {copy}: offset outside +-{OFFSET_WINDOW * 1e3:.0f} mV")
        ones = [(shift, rbl) for shift, rbl, value in reads if value == 1]
        zeros = [(shift, rbl) for shift, rbl, value in reads if value == 0]
        low, high = max(ones), min(zeros)
        if low[0] >= high[0]:
            raise BlockError(f"amplifier {copy}: decisions are not monotonic")
        if high[0] - low[0] > 2 * OFFSET_WINDOW / 2 ** OFFSET_STEPS + 1e-6:
            raise BlockError(f"amplifier {copy}: the bisection did not close")
        offsets.append((low[1] + high[1]) / 2 - vref)

    delay, t_rwl, t_sae, level, rbl = one_line(text, "clamp_result", 5)
    if not t_sae > t_rwl:
        raise BlockError("SAE rose before RWL in the clamp block")
    if abs(t_sae - t_rwl - delay) > CLAMP_TOLERANCE:
        raise BlockError(f"RWL to SAE of the clamp read is {(t_sae - t_rwl) * 1e12:.0f} ps, "
                         f"not the read delay of {delay * 1e12:.0f} ps")
    # A slow read may leave RBL above VREF, and the model then gives a small margin, but an RBL
    # still at the precharge level means that the cell did not conduct at all
    if rbl >= vdd:
        raise BlockError(f"RBL stayed at {rbl:.3f} V in the clamp block, so the cell does not conduct")
    if not 0 < level < vdd:
        raise BlockError(f"the latch input of {level:.3f} V in the clamp block is outside the rails")
    return {"offsets": offsets, "clamp": level, "clamp_rbl": rbl, "clamp_interval": t_sae - t_rwl}


# Runners

def run_ngspice(deck_path):
    """Run one deck and return its output and the CPU seconds of that ngspice run alone."""
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                   stdout=log, stderr=subprocess.STDOUT)
        # Reap this child alone, so that runs in other threads do not add to its CPU time
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text()
    if process.returncode != 0:
        raise BlockError(f"ngspice failed on {deck_path}, see {log_path}")
    return text, usage.ru_utime + usage.ru_stime


def measure(header, netlist, work_dir, copies=SENSE_COPIES):
    """Every block quantity for one corner, supply and sample."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    for path in (Path(header), Path(netlist)):
        if not path.is_file():
            raise BlockError(f"no file {path}")
    vdd = header_vdd(Path(header).read_text())
    cpu = {}

    # Run the column deck
    deck = work_dir / "model_column.sp"
    deck.write_text(column_deck(header, netlist, vdd))
    text, cpu["column"] = run_ngspice(deck)
    read = parse_column(text, vdd)

    # Run the timing deck
    deck = work_dir / "model_timing.sp"
    deck.write_text(timing_deck(header, netlist, vdd))
    text, cpu["timing"] = run_ngspice(deck)
    read["delay"] = parse_timing(text)

    # Run the cell and sense deck on the column's RBL capacitance at the precharge level
    data_file = work_dir / "model_sweep.data"
    for path in (data_file, zero_file(data_file)):
        if path.exists():
            path.unlink()
    deck = work_dir / "model_sense.sp"
    deck.write_text(sense_deck(header, netlist, vdd, read["column_cap"][-1], read["delay"], data_file, copies))
    text, cpu["sense"] = run_ngspice(deck)
    if not data_file.is_file() or not zero_file(data_file).is_file():
        raise BlockError("the sense deck wrote no DC sweep table")
    cells = parse_cells(text, data_file.read_text(), zero_file(data_file).read_text(), vdd)
    sense = parse_sense(text, vdd, copies)
    rbl_cap, rbl_cap_clamp = one_line(text, "sense_load", 2)
    if min(rbl_cap, rbl_cap_clamp) <= 0:
        raise BlockError("the column's RBL capacitance is smaller than its periphery's")

    return Blocks(
        vdd=vdd,
        rbl_volts=cells["rbl_volts"], cell_current=cells["cell_current"],
        leak_one=cells["leak_one"], leak_zero=cells["leak_zero"],
        cap_volts=read["cap_volts"], column_cap=read["column_cap"],
        periphery_cap=interpolate_table(cells["pin_volts"], cells["periphery_cap_table"], read["cap_volts"]),
        cell_cap=interpolate_table(cells["pin_volts"], cells["cell_cap_table"], read["cap_volts"]),
        kick_precharge=read["kick_precharge"], kick_read_line=read["kick_read_line"],
        kick_sense_enable=read["kick_sense_enable"],
        delay=read["delay"], clamp=sense["clamp"], offsets=sense["offsets"],
        cpu_seconds=sum(cpu.values()),
        notes={"cpu": cpu, "clamp_rbl": sense["clamp_rbl"], "clamp_interval": sense["clamp_interval"],
               "sense_load": rbl_cap, "pin_volts": cells["pin_volts"],
               "bench_rwl_to_sae": read["bench_rwl_to_sae"]},
    )


def interpolate_table(xs, ys, points):
    """Linear interpolation, held at the ends."""
    values = []
    for point in points:
        if point <= xs[0]:
            values.append(ys[0])
            continue
        if point >= xs[-1]:
            values.append(ys[-1])
            continue
        for index in range(1, len(xs)):
            if point <= xs[index]:
                fraction = (point - xs[index - 1]) / (xs[index] - xs[index - 1])
                values.append(ys[index - 1] + fraction * (ys[index] - ys[index - 1]))
                break
    return values


def main():
    if len(sys.argv) != 4:
        print("usage: model_blocks.py HEADER NETLIST WORK_DIR", file=sys.stderr)
        return 2
    try:
        blocks = measure(sys.argv[1], sys.argv[2], sys.argv[3])
    except BlockError as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    print(f"vdd = {blocks.vdd}")
    print(f"kick_mv = {1e3 * (blocks.kick_precharge + blocks.kick_read_line + blocks.kick_sense_enable):.1f}")
    print(f"delay_ns = {blocks.delay * 1e9:.3f}")
    print(f"offset_mv = {blocks.offset * 1e3:.1f}")
    print(f"clamp_mv = {blocks.clamp * 1e3:.1f}")
    for name, seconds in blocks.notes["cpu"].items():
        print(f"cpu_{name}_s = {seconds:.2f}")
    print(f"cpu_s = {blocks.cpu_seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
