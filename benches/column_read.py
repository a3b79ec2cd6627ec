#!/usr/bin/env python3
"""Column read margin"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import bearf_model  # noqa: E402
import model_blocks  # noqa: E402
import stimulus  # noqa: E402

ROW_ONE = 5          # stores 1 for the d_low read and the low side
ROW_ZERO = 10        # stores 0 for the d_high read and the high side
PERIPHERY = ["bearf_ctrl", "bearf_dff", "bearf_decoder", "bearf_write", "bearf_outlatch", "bearf_header", "bearf_wgate"]
LOW_PINS = ["A0", "A1", "A2", "A3"]

# Timing of the slice, in ns
RAMP_NS = 1.0
CLAMP_RELEASE_NS = 4.0
FIRST_EDGE_NS = 12.0
ACCESS_NS = 7.0      # Q is checked this long after the read's clock edge
SEED_NS = 0.25       # the latch inputs that seed the search are taken this long after SAE rises
BEFORE_FALL_NS = 0.2  # the amplifier's outputs are sampled this long before SAE falls
PAUSE_NS = 10.0      # each read is judged, and VREF moved, this long after its clock edge
MIN_SAE_WIDTH_NS = 1.0

# VREF search, in volts
VREF_BELOW_VDD = 0.25
RESOLUTION = 0.002
FIRST_STEP = 0.008
LIMIT_FRACTION = 0.25
FULL_LOW_LIMIT_FRACTION = 0.5  # a stored 1 searched in full, outside the sign-off, may reach past VDD/4
MAX_PROBES = 20
TOLERANCE = 1e-6

# Search status codes echoed by the deck
FOUND, NO_BRACKET, FLIPPED_AT_NOMINAL, PROBES_EXHAUSTED, CHECKED, SAE_MISSING = 1, 2, 3, 5, 6, 7
STATUS_TEXT = {
    SAE_MISSING: "SAE did not fire after the probe's own clock edge",
    NO_BRACKET: "no flip within the searched shift, a quarter of VDD (half of it in a full low-side search)",
    FLIPPED_AT_NOMINAL: "the read fails already at the nominal VREF",
    PROBES_EXHAUSTED: f"no 2 mV bracket within {MAX_PROBES} reads",
}

# Sides of the search: the stored value read, and the value read once VREF has moved too far
SIDES = {
    "high": {"stored": 0, "flipped": 1, "sign": 1},
    "low": {"stored": 1, "flipped": 0, "sign": -1},
}

MAIN_FIELDS = ["t_sae_zero", "t_sae_fall_zero", "t_sae_one", "rbl_pre", "rbl_one", "vref_one",
               "latch_one", "rbl_zero", "vref_zero", "q_one", "q_zero", "seed_high", "seed_low"]
# the transient of each main field: the stored 0 is read in the first, the stored 1 in the second
MAIN_PLOTS = {name: "tran2" if name in ("t_sae_one", "rbl_pre", "rbl_one", "vref_one", "latch_one", "q_one",
                                        "seed_low") else "tran1" for name in MAIN_FIELDS}
PROBE_FIELDS = ["index", "shift", "rbl", "vref", "latch", "value"]
# Sides as printed: 0 for the stored-0 (high) side, 1 for the stored-1 (low) side
SIDE_NUMBER = {"high": 0, "low": 1}
SIDE_NAME = {"high": "stored-0", "low": "stored-1"}
SCHEMATIC_LATCH = ("xcol.xsa.s", "xcol.xsa.sb")
EXTRACTED_LATCH = ("xcol.xsa_s", "xcol.xsa_sb")


class ColumnReadError(Exception):
    pass


def slice_program(operations):
    return stimulus.Program([stimulus.Operation(*operation) for operation in operations], FIRST_EDGE_NS)


def side_program(row):
    """The read at the nominal VREF, then one read each cycle for the probes of the search.

    The row's cell starts with its value by initial conditions (preload_lines), so no write cycle
    comes first.
    """
    return slice_program([("read", row)] * (1 + MAX_PROBES))


def high_program():
    return side_program(ROW_ZERO)


def low_program():
    return side_program(ROW_ONE)


def pin_points(program):
    """Input steps of every pin, with the first operation applied from time zero."""
    points = stimulus.input_points(program)
    # Drop the idle level when the first launch falls at or before time zero, so that no PWL repeats a time
    for pin, steps in points.items():
        if len(steps) > 1 and steps[1][0] <= 0.0:
            points[pin] = [(0.0, steps[1][1])] + steps[2:]
    return points


def source_pwl(points, vdd_expr):
    """PWL of the source behind a driver inverter, which carries the complement of the pin."""
    return stimulus.pwl([(time_ns, 1 - level) for time_ns, level in points], vdd_expr)


def stimulus_lines(program):
    """Supplies, VREF and every driven input of the slice."""
    ramp = f"{RAMP_NS}n"
    lines = [
        f"vvdd vdd 0 pwl(0 0 {ramp} {{vdd}})",
        f"vvdd_tb vdd_tb 0 pwl(0 0 {ramp} {{vdd}})",
        f"vvret vret_src 0 pwl(0 0 {ramp} {{vret}})",
        "rvret vret_src vret 10",
        f"vvref vref_nom 0 pwl(0 0 {ramp} {{vdd-{VREF_BELOW_VDD}}})",
        "* the search moves VREF by this source, between reads",
        "vshift vref_src vref_nom dc 0",
        "* one sixteenth of the macro's VREF network, 200 ohm onto 1 pF shared by sixteen amplifiers",
        f"rvref vref_src vref {model_blocks.VREF_RESISTANCE}",
        f"cvref vref 0 {model_blocks.VREF_CAPACITANCE}",
    ]
    lines += stimulus.driven_input("clk", "clk", stimulus.clock_points(program))
    points = pin_points(program)
    for pin in ["EN", "WE", "A0", "A1", "A2", "A3", "D0"]:
        lines += stimulus.driven_input(pin.lower(), pin.lower(), points[pin])
    lines += stimulus.driven_input("clamp", "clamp", [(0.0, 1), (CLAMP_RELEASE_NS, 0)])
    lines += stimulus.driven_input("act_en", "act_en", [(0.0, 1)])
    lines += stimulus.driven_input("ret_en", "ret_en", [(0.0, 0)])
    return lines


def slice_lines(program):
    """Stimulus and the slice for one program."""
    word_lines = " ".join(f"wl{k}" for k in range(stimulus.WORDS))
    read_lines = " ".join(f"rwl{k}" for k in range(stimulus.WORDS))
    lines = stimulus_lines(program)
    # Place the column first, so that its mismatch draws do not move when a periphery block changes
    lines += [
        f"xcol {word_lines} {read_lines} bl blb pre_n sae vref out outb vdda vdd 0 bearf_column",
        "xol out outb q vdd 0 bearf_outlatch",
        "cq q 0 10f",
        "xwr d0q d0b wep pre_n bl blb vdd 0 bearf_write",
        "xhdr act_en ret_en vdd vret vdda 0 bearf_header",
        "xctrl clk clamp en_q we_q clamp_n gclk pre_n wlen rlen sae wep vdd 0 bearf_ctrl",
        "xdff_a0 a0 gclk a0q a0b vdd 0 bearf_dff",
        "xdff_a1 a1 gclk a1q a1b vdd 0 bearf_dff",
        "xdff_a2 a2 gclk a2q a2b vdd 0 bearf_dff",
        "xdff_a3 a3 gclk a3q a3b vdd 0 bearf_dff",
        "xdff_en en gclk en_q en_qb vdd 0 bearf_dff",
        "xdff_we we gclk we_q we_qb vdd 0 bearf_dff",
        "xdff_d0 d0 gclkw d0q d0b vdd 0 bearf_dff",
        f"xdec a0q a1q a2q a3q a0b a1b a2b a3b clamp_n wlen rlen {word_lines} {read_lines} vdd 0 bearf_decoder",
        "* gate loads of the other fifteen bit slices and flip-flops",
        "cl_gclkw gclkw 0 40f",
        "cl_pre pre_n 0 70f",
        "cl_wep wep 0 45f",
        "cl_sae sae 0 110f",
        f"cl_wl1 wl{ROW_ONE} 0 {model_blocks.SLICE_LOADS['wl']}",
        f"cl_wl0 wl{ROW_ZERO} 0 {model_blocks.SLICE_LOADS['wl']}",
        f"cl_rwl1 rwl{ROW_ONE} 0 {model_blocks.SLICE_LOADS['rwl']}",
        f"cl_rwl0 rwl{ROW_ZERO} 0 {model_blocks.SLICE_LOADS['rwl']}",
        "xwg gclk en we gclkw vdd 0 bearf_wgate",
    ]
    return lines


def low_program_lines():
    """Alter commands that turn the stimulus into the reads of ROW_ONE."""
    points = pin_points(low_program())
    lines = []
    for pin in LOW_PINS:
        values = source_pwl(points[pin], "$&vdd_v")[len("pwl("):-1]
        lines.append(f"alter @v{pin.lower()}[pwl] = [ {values} ]")
    return lines


def latch_nodes(netlist_text):
    """Probe names of the latch inputs behind the isolation pair, in the schematic or the extracted column."""
    if re.search(r"^\s*xsa\s.*\bbearf_sense\s*$", netlist_text, re.M | re.I):
        return SCHEMATIC_LATCH
    if re.search(r"\bxsa_s\b", netlist_text) and re.search(r"\bxsa_sb\b", netlist_text):
        return EXTRACTED_LATCH
    raise ColumnReadError("the column netlist has neither the instance xsa nor the nets xsa_s and xsa_sb")


def cell_nodes(netlist_text, row):
    """Probe names of a cell's storage nodes in the schematic or the extracted column."""
    if re.search(rf"^\s*xcell{row}\s.*\bbearf_cell\s*$", netlist_text, re.M | re.I):
        return f"xcol.xcell{row}.q", f"xcol.xcell{row}.qb"
    if re.search(rf"\bxcell{row}_q\b", netlist_text) and re.search(rf"\bxcell{row}_qb\b", netlist_text):
        return f"xcol.xcell{row}_q", f"xcol.xcell{row}_qb"
    raise ColumnReadError(f"the column netlist has neither the instance xcell{row} nor the nets xcell{row}_q and xcell{row}_qb")


def preload_lines(netlist_text):
    """Initial conditions that store 0 in ROW_ZERO and 1 in ROW_ONE."""
    lines = ["* the read rows start with their values, so that each transient begins with its nominal read"]
    for row, value in ((ROW_ZERO, 0), (ROW_ONE, 1)):
        q, qb = cell_nodes(netlist_text, row)
        lines.append(f".ic v({q})={'{vdd}' if value else '0'} v({qb})={'0' if value else '{vdd}'}")
    return lines


def search_lines(side, seed, plot, latch, full=False):
    """One side of the VREF search, as a loop in the const plot.

    The search goes on in the paused transient of its side: each probe moves
    VREF, resumes the transient through the next read, and judges that read.
    The first probe sits at the seed. Each next probe moves away from the last
    read, towards the other outcome, by a step that doubles each time, but never
    past the middle of a known bracket, so that the search gallops out from the
    seed and then halves the bracket down to RESOLUTION. The low side first reads
    at the high side's shift and stops there if that read is correct, unless it
    is searched in full.
    """
    rule = SIDES[side]
    flipped_test = "value > 0.5" if rule["flipped"] == 1 else "value < 0.5"
    level = "shift" if rule["sign"] > 0 else "-shift"
    first_edge = side_program(0).edge_ns(1)
    lines = [
        f"* {side} side",
        f"let seed = {seed}",
        "let shift = seed",
        "let step = first_step",
        "let have_correct = 0",
        "let have_flip = 0",
        "let correct = 0",
        "let flip = 0",
        "let probes = 0",
        "let status = 0",
        f"let probe_edge = {first_edge:.3f}e-9",
    ]
    # Start inside the searched range
    lines += [
        "if shift > limit",
        "  let shift = limit",
        "end",
        "if shift < 0",
        "  let shift = 0",
        "end",
    ]
    if side == "low" and not full:
        lines.append("let shift = shift_high")
    lines += [
        f"repeat {MAX_PROBES}",
        f"  let level = {level}",
        "  alter vshift dc = $&level",
        f"  let probe_pause = probe_edge + {PAUSE_NS}e-9",
        "  delete all",
        "  stop when time > $&probe_pause",
        "  resume",
        f"  setplot {plot}",
        # Destroy the last probe's measures, because a failed measure keeps its old value
        "  unlet t_sae out_decide outb_decide rbl_probe vref_probe latch_probe",
        "  let t_sae = 0",
        "  meas tran t_sae when v(sae)=$&const.vdd_v/2 rise=1 td=$&const.probe_edge",
        "  if t_sae < const.probe_edge",
        "    setplot const",
        f"    let status = {SAE_MISSING}",
        "    break",
        "  end",
        "  let t_decide = t_sae + const.decision",
        "  meas tran out_decide find v(out) at=$&t_decide",
        "  meas tran outb_decide find v(outb) at=$&t_decide",
        "  meas tran rbl_probe find v(xcol.rbl) at=t_sae",
        "  meas tran vref_probe find v(vref) at=t_sae",
        f"  meas tran latch_probe find v({latch[0]}) at=t_sae",
        "  setplot const",
        "  let value = -1",
        f"  if {plot}.out_decide > vdd_v / 2 and {plot}.outb_decide < vdd_v / 2",
        "    let value = 1",
        "  end",
        f"  if {plot}.outb_decide > vdd_v / 2 and {plot}.out_decide < vdd_v / 2",
        "    let value = 0",
        "  end",
        f"  echo probe_{side} $&probes $&shift $&{plot}.rbl_probe $&{plot}.vref_probe $&{plot}.latch_probe $&value",
        "  let probes = probes + 1",
        f"  let probe_edge = probe_edge + {stimulus.CYCLE_NS}e-9",
        # Count a read that is still undecided at the end of SAE as a failed read, because
        # the output latch then keeps its old value
        "  let failed = 0",
        f"  if value < -0.5 or {flipped_test}",
        "    let failed = 1",
        "  end",
        "  if failed > 0.5",
        "    let flip = shift",
        "    let have_flip = 1",
        "  else",
        "    let correct = shift",
        "    let have_correct = 1",
        "  end",
    ]
    if side == "low" and not full:
        lines += [
            "  if probes < 1.5 and have_correct > 0.5",
            f"    let status = {CHECKED}",
            "  end",
        ]
    lines += [
        "  if status < 0.5",
        "    if have_correct > 0.5 and have_flip > 0.5 and flip - correct < resolution + tolerance",
        f"      let status = {FOUND}",
        "    else",
        "      if have_correct > 0.5 and have_flip > 0.5",
        "        let middle = (correct + flip) / 2",
        "        if failed > 0.5",
        "          let shift = flip - step",
        "          if shift < middle",
        "            let shift = middle",
        "          end",
        "        else",
        "          let shift = correct + step",
        "          if shift > middle",
        "            let shift = middle",
        "          end",
        "        end",
        "        let step = 2 * step",
        "      else",
        "        if have_correct > 0.5",
        "          if correct > limit - tolerance",
        f"            let status = {NO_BRACKET}",
        "          else",
        "            let shift = correct + step",
        "            let step = 2 * step",
        "            if shift < seed",
        "              let shift = seed",
        "              let step = first_step",
        "            end",
        "            if shift > limit",
        "              let shift = limit",
        "            end",
        "          end",
        "        else",
        "          if flip < tolerance",
        f"            let status = {FLIPPED_AT_NOMINAL}",
        "          else",
        "            let shift = flip - step",
        "            let step = 2 * step",
        "            if shift > seed",
        "              let shift = seed",
        "              let step = first_step",
        "            end",
        "            if shift < 0",
        "              let shift = 0",
        "            end",
        "          end",
        "        end",
        "      end",
        "    end",
        "  end",
        # Leave the loop by count as well, so that a failed expression cannot keep it running
        "  if status > 0.5",
        "    break",
        "  end",
        "end",
        "if status < 0.5",
        f"  let status = {PROBES_EXHAUSTED}",
        "end",
        f"echo search_end_{side} $&status $&probes",
    ]
    return lines


def main_lines(measures):
    """Measures of the read at the nominal VREF, from which the search starts."""
    return [f"meas tran {line}" for line in measures]


def control_lines(latch, full_low=False):
    """The stored-0 transient with the high side, then the stored-1 transient with the low side.

    Each transient reads its preloaded row at the nominal VREF, then pauses
    after every read, so that each probe of the search costs one more cycle of
    the same transient instead of a new power-up and read.
    """
    program = high_program()
    read_edge = program.edge_ns(0)
    end_ns = program.end_ns()
    pause = read_edge + PAUSE_NS
    nodes = ["sae", "xcol.rbl", "vref", *latch, "out", "outb", "q"]
    seed_time = f"{SEED_NS}e-9"
    lines = [
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({node})" for node in nodes),
        f"stop when time > {pause:.3f}n",
        f"tran 0.02n {end_ns:.3f}n 0 0.5n uic",
        # The stored 0 at the nominal VREF
        f"meas tran t_sae_zero when v(sae)=$&vdd_v/2 rise=1 td={read_edge:.3f}n",
        f"meas tran t_sae_fall_zero when v(sae)=$&vdd_v/2 fall=1 td={read_edge:.3f}n",
        "meas tran rbl_zero find v(xcol.rbl) at=t_sae_zero",
        "meas tran vref_zero find v(vref) at=t_sae_zero",
        f"meas tran q_zero find v(q) at={read_edge + ACCESS_NS:.3f}n",
        # Take the latch input difference just before the latch fires
        f"let t_seed = t_sae_zero + {seed_time}",
        f"meas tran s_high find v({latch[0]}) at=$&t_seed",
        f"meas tran sb_high find v({latch[1]}) at=$&t_seed",
        "let seed_high = s_high - sb_high",
        # Keep the loop state in the const plot, because every tran opens a new plot
        "setplot const",
        f"let nominal = vdd_v - {VREF_BELOW_VDD}",
        f"let resolution = {RESOLUTION}",
        f"let first_step = {FIRST_STEP}",
        f"let limit = {LIMIT_FRACTION} * vdd_v",
        f"let tolerance = {TOLERANCE}",
        # Give the amplifier the whole SAE pulse of the nominal read, as the macro does
        f"let decision = tran1.t_sae_fall_zero - tran1.t_sae_zero - {BEFORE_FALL_NS}e-9",
    ]
    # Seed each side at the latch input difference of its nominal read
    lines += search_lines("high", "tran1.seed_high", "tran1", latch)
    lines += [
        "let shift_high = correct",
        "let high_status = status",
        # The stored 1, from a new power-up, at the nominal VREF again
        "alter vshift dc = 0",
    ]
    lines += low_program_lines()
    # The first transient is still paused, so ngspice warns that it cannot set this stop as a
    # breakpoint of that transient; the stop holds, and the pause falls on the first time point after it
    lines += [
        "delete all",
        f"stop when time > {pause:.3f}n",
        f"tran 0.02n {end_ns:.3f}n 0 0.5n uic",
        f"meas tran t_sae_one when v(sae)=$&vdd_v/2 rise=1 td={read_edge:.3f}n",
        f"meas tran rbl_pre find v(xcol.rbl) at={read_edge - 0.5:.3f}n",
        "meas tran rbl_one find v(xcol.rbl) at=t_sae_one",
        "meas tran vref_one find v(vref) at=t_sae_one",
        f"meas tran latch_one find v({latch[0]}) at=t_sae_one",
        f"meas tran q_one find v(q) at={read_edge + ACCESS_NS:.3f}n",
        f"let t_seed = t_sae_one + {seed_time}",
        f"meas tran s_low find v({latch[0]}) at=$&t_seed",
        f"meas tran sb_low find v({latch[1]}) at=$&t_seed",
        "let seed_low = sb_low - s_low",
        "setplot const",
        "echo main_result " + " ".join(f"$&{MAIN_PLOTS[name]}.{name}" for name in MAIN_FIELDS),
        "if high_status < 1.5",
    ]
    if full_low:
        lines.append(f"  let limit = {FULL_LOW_LIMIT_FRACTION} * vdd_v")
    lines += ["  " + line for line in search_lines("low", "tran2.seed_low", "tran2", latch, full_low)]
    lines += [
        "end",
        # Count the Newton iterations of both transients, then leave the paused one behind
        "rusage totiter",
        "quit",
        ".endc",
    ]
    return lines


def build_deck(header, netlist, periphery, latch, preload, full_low=False):
    program = high_program()
    lines = [
        "BEARF column read slice",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {path}" for path in periphery]
    lines += [
        f".include {ROOT / 'benches' / 'bench_lib.spice'}",
        # Keep trtol=3, so that ngspice does not step across the latch's regeneration. KLU and device
        # bypass cut the time of a transient by about half and moved the threshold by under 1 mV at tt.
        ".option num_threads=1 trtol=3 klu bypass=1",
        ".csparam vdd_v={vdd}",
    ]
    lines += slice_lines(program)
    lines += preload
    lines += control_lines(latch, full_low)
    lines.append(".end")
    return "\n".join(lines) + "\n"


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def number_lines(text, name, count):
    """Every line that starts with name and holds exactly count numbers."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != name:
            continue
        values = fields[1:]
        if len(values) != count or not all(re.fullmatch(NUMBER, value) for value in values):
            raise ColumnReadError(f"garbled line: {line.strip()}")
        rows.append([float(value) for value in values])
    return rows


def parse_results(text, vdd, full_low=False):
    """Figures from the echo lines of one run."""
    main = number_lines(text, "main_result", len(MAIN_FIELDS))
    if len(main) != 1:
        raise ColumnReadError(f"{len(main)} main_result lines in the ngspice output, 1 expected")
    measured = dict(zip(MAIN_FIELDS, main[0]))
    probes = {}
    for side in SIDES:
        rows = number_lines(text, f"probe_{side}", len(PROBE_FIELDS))
        probes[side] = [dict(zip(PROBE_FIELDS, row)) for row in rows]
        ends = number_lines(text, f"search_end_{side}", 2)
        if len(ends) > 1:
            raise ColumnReadError(f"{len(ends)} search_end_{side} lines")
        status = None
        if ends:
            status, count = ends[0]
            if count != len(rows):
                raise ColumnReadError(f"the {side} side reports {count:.0f} probes, {len(rows)} printed")
        probes[f"{side}_status"] = status
    return margin_from(measured, probes, vdd, full_low)


def newton_iterations(text):
    """Newton iterations of the whole ngspice session, from its one rusage line."""
    counts = re.findall(r"^Total iterations\s*=\s*(\S+)\s*$", text, re.M)
    if len(counts) != 1:
        raise ColumnReadError(f"{len(counts)} 'Total iterations' lines in the ngspice output, 1 expected")
    if not counts[0].isdigit():
        raise ColumnReadError(f"garbled iteration count '{counts[0]}'")
    return int(counts[0])


def check_status(side, status, full=False):
    if status is None:
        raise ColumnReadError(f"the {side} side of the search did not finish")
    if status in STATUS_TEXT:
        raise ColumnReadError(f"{side} side: {STATUS_TEXT[status]}")
    allowed = {FOUND, CHECKED} if side == "low" and not full else {FOUND}
    if status not in allowed:
        raise ColumnReadError(f"{side} side: unknown search status {status}")


def side_shift(side, probes, limit):
    """The largest shift proven to read correctly, and the smallest proven to flip.

    Every correct read must lie below every flip, and the two must lie within
    RESOLUTION.
    """
    rule = SIDES[side]
    for position, probe in enumerate(probes):
        if probe["index"] != position:
            raise ColumnReadError(f"{side} side: probe {position} is numbered {probe['index']:.0f}")
        if probe["value"] not in (0.0, 1.0, -1.0):
            raise ColumnReadError(f"{side} side: probe {position} has no valid decision")
        if probe["shift"] < -TOLERANCE or probe["shift"] > limit + TOLERANCE:
            raise ColumnReadError(f"{side} side: probe at {probe['shift'] * 1e3:.1f} mV is outside 0 to VDD/4")
    # an undecided read leaves the output latch as it was, so it counts as a failed read
    correct = [probe["shift"] for probe in probes if probe["value"] == rule["stored"]]
    flipped = [probe["shift"] for probe in probes if probe["value"] in (rule["flipped"], -1.0)]
    if not correct or not flipped:
        raise ColumnReadError(f"{side} side: no bracket, {len(correct)} correct reads and {len(flipped)} flips")
    if max(correct) >= min(flipped):
        raise ColumnReadError(f"{side} side: decisions are not monotonic, a correct read at "
                              f"{max(correct) * 1e3:.1f} mV above a flip at {min(flipped) * 1e3:.1f} mV")
    if min(flipped) - max(correct) > RESOLUTION + TOLERANCE:
        raise ColumnReadError(f"{side} side: the bracket from {max(correct) * 1e3:.1f} to "
                              f"{min(flipped) * 1e3:.1f} mV is wider than {RESOLUTION * 1e3:.0f} mV")
    return max(correct), min(flipped)


def margin_from(measured, probes, vdd, full_low=False):
    """Distances at SAE, the shift of each side, and the margin, all in volts.

    A shift is the distance by which the VREF source moves from its nominal
    level, upwards on the stored-0 read (high side) and downwards on the
    stored-1 read (low side), while the read stays correct.
    """
    if measured["q_one"] < vdd / 2 or measured["q_zero"] > vdd / 2:
        raise ColumnReadError(f"the slice read back {measured['q_one']:.2f} V and "
                              f"{measured['q_zero']:.2f} V, not 1 and 0")
    sae_width = measured["t_sae_fall_zero"] - measured["t_sae_zero"]
    if sae_width < MIN_SAE_WIDTH_NS * 1e-9:
        raise ColumnReadError(f"SAE is high for {sae_width * 1e9:.2f} ns, less than {MIN_SAE_WIDTH_NS} ns")
    limit = LIMIT_FRACTION * vdd
    check_status("high", probes["high_status"])
    shift_high, _ = side_shift("high", probes["high"], limit)
    check_status("low", probes["low_status"], full_low)
    low = probes["low"]
    if full_low:
        low_checked = False
        limit_low = FULL_LOW_LIMIT_FRACTION * vdd
        start = min(max(measured["seed_low"], 0.0), limit_low)
        if not low or abs(low[0]["shift"] - start) > TOLERANCE:
            raise ColumnReadError("the low side did not start at its seed")
    else:
        if not low or abs(low[0]["shift"] - shift_high) > TOLERANCE:
            raise ColumnReadError("the low side did not start at the high side's shift")
        low_checked = low[0]["value"] == SIDES["low"]["stored"]
        if low_checked != (probes["low_status"] == CHECKED) or (low_checked and len(low) != 1):
            raise ColumnReadError("the low-side check and the low-side search disagree")
    figures = {
        "d_high": measured["rbl_zero"] - measured["vref_zero"],
        "d_low": measured["vref_one"] - measured["rbl_one"],
        "latch_one": measured["latch_one"],
        "latch_high": measured["seed_high"],
        "latch_low": measured["seed_low"],
        "swing": measured["rbl_pre"] - measured["rbl_one"],
        "shift_high": shift_high,
        "shift_low": None,
        "reads": len(probes["high"]) + len(low),
    }
    if low_checked:
        figures["margin"] = shift_high
    else:
        shift_low, _ = side_shift("low", low, FULL_LOW_LIMIT_FRACTION * vdd if full_low else limit)
        figures["shift_low"] = shift_low
        figures["margin"] = min(shift_high, shift_low)
    return figures


def report_lines(figures):
    lines = [
        f"swing_mv = {figures['swing'] * 1e3:.1f}",
        f"d_high_mv = {figures['d_high'] * 1e3:.1f}",
        f"d_low_mv = {figures['d_low'] * 1e3:.1f}",
        f"latch_one_mv = {figures['latch_one'] * 1e3:.1f}",
        f"latch_high_mv = {figures['latch_high'] * 1e3:.1f}",
        f"latch_low_mv = {figures['latch_low'] * 1e3:.1f}",
        f"shift_high_mv = {figures['shift_high'] * 1e3:.1f}",
    ]
    if figures["shift_low"] is None:
        lines.append(f"low side read correctly at the high side's shift of {figures['shift_high'] * 1e3:.1f} mV, "
                     "so it was not searched")
    else:
        lines.append(f"shift_low_mv = {figures['shift_low'] * 1e3:.1f}")
    lines += [
        f"search_reads = {figures['reads']}",
        f"margin_mv = {figures['margin'] * 1e3:.1f}",
    ]
    return lines


def model_lines(prediction, shift_high, shift_low, cpu_seconds):
    """The model's margins for this sample and their agreement with the transistors, side by side.

    The stored-0 side is searched in every sample. The stored-1 side is searched
    only where it read wrongly at the stored-0 side's shift; otherwise it is
    known to hold at least that shift, so the stored-0 side binds.
    """
    margin = shift_high if shift_low is None else min(shift_high, shift_low)
    binding = "high" if shift_low is None or shift_high <= shift_low else "low"
    agreement = bearf_model.agreement_pct(prediction.margin, margin)
    high = bearf_model.agreement_pct(prediction.margin_high, shift_high)
    lines = [
        f"model_margin_high_mv = {prediction.margin_high * 1e3:.1f}",
        f"model_margin_low_mv = {prediction.margin_low * 1e3:.1f}",
        f"model_margin_mv = {prediction.margin * 1e3:.1f}",
        f"agreement_pct = {agreement:.2f}",
        f"high_agreement_pct = {high:.2f}",
    ]
    if shift_low is not None:
        low = bearf_model.agreement_pct(prediction.margin_low, shift_low)
        lines.append(f"low_agreement_pct = {low:.2f}")
    lines += [
        f"binding_side = {SIDE_NUMBER[binding]}",
        f"model_binding_side = {SIDE_NUMBER[prediction.binding]}",
        f"binding_side_agrees = {int(prediction.binding == binding)}",
        f"the {SIDE_NAME[binding]} side binds in the transistors and the model gives the "
        f"{SIDE_NAME[prediction.binding]} side",
    ]
    return lines + [f"model_cpu_s = {cpu_seconds:.1f}"]


def log_failure(returncode, log):
    """The reason to void a run from its exit code and log, or None."""
    if returncode != 0:
        return f"exit code {returncode}"
    error = re.search(r"^\s*Error.*$", log, re.M | re.I)
    if error:
        return error.group(0).strip()
    # ngspice reports a failed measure on a line of its own, and keeps the vector's old value
    failed = re.search(r"^\s*meas\w*\s.*\bfailed!?\s*$", log, re.M | re.I)
    if failed:
        return failed.group(0).strip()
    return None


def main(argv):
    full_low = argv[1:] == ["--full-low-side"]
    if argv[1:] and not full_low:
        print("usage: column_read.py [--full-low-side]", file=sys.stderr)
        return 2

    # Read the run's environment
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"column_read: missing or bad environment: {error}", file=sys.stderr)
        return 2
    # Check every included file, taking a block's schematic only where the netlist holds no extraction of it
    for path in (Path(header), Path(netlist)):
        if not path.is_file():
            print(f"column_read: no file {path}", file=sys.stderr)
            return 2
    netlist_text = Path(netlist).read_text()
    periphery = model_blocks.project_cells(netlist_text, PERIPHERY)
    print("column_read: blocks simulated from their schematics: " + (" ".join(path.stem for path in periphery) or "none"))
    for path in periphery:
        if not path.is_file():
            print(f"column_read: no file {path}", file=sys.stderr)
            return 2
    # Find the latch and cell nodes of the schematic or the extracted column
    try:
        latch = latch_nodes(netlist_text)
        preload = preload_lines(netlist_text)
    except ColumnReadError as error:
        print(f"column_read: {error}", file=sys.stderr)
        return 2
    # Write and run the deck, timing ngspice alone
    deck = run_dir / "column_read.sp"
    deck.write_text(build_deck(header, netlist, periphery, latch, preload, full_low))
    print(f"running {deck}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (run_dir / "column_read.log").write_text(result.stdout + result.stderr)
    failure = log_failure(result.returncode, result.stdout + result.stderr)
    if failure:
        print(f"column_read: ngspice failed ({failure}), see {run_dir / 'column_read.log'}", file=sys.stderr)
        return 1
    # Judge the search and print the figures
    try:
        figures = parse_results(result.stdout, vdd, full_low)
        iterations = newton_iterations(result.stdout)
    except ColumnReadError as error:
        print(f"column_read: {error}", file=sys.stderr)
        return 1
    for line in report_lines(figures):
        print(line)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"newton_iterations = {iterations}")
    print(f"cpu_s = {cpu:.1f}", flush=True)

    # Predict the same sample from its own block simulations
    try:
        blocks = model_blocks.measure(header, netlist, run_dir / "model", copies=1)
        prediction = bearf_model.predict(blocks)
        lines = model_lines(prediction, figures["shift_high"], figures["shift_low"], blocks.cpu_seconds)
    except (model_blocks.BlockError, ValueError) as error:
        print(f"column_read: model: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
