# BEARF word-line decoder layout
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import gen_decoder  # noqa: E402
from draw_column import IMPLANT_TAP_HALF, RAIL_HALF, ROWS, RWL_LINE, TAP_HALF, TILE_HEIGHT, WL_LINE  # noqa: E402
from draw_column import WELL_EDGE as CELL_WELL_EDGE  # noqa: E402
from kit import (  # noqa: E402
    BOUNDARY, CONTACT, DIFF, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA, Drawing, nm,
)

# Fingers of each device; every finger of a device has the same width
NAND_FINGERS = 2
INV_N_FINGERS = 2
ROW_INV_P_FINGERS = 6
PRE_INV_P_FINGERS = 3

# Vertical plan of a slice from its VSS edge, odd slices mirrored
RAIL_LI_HALF = 0.165
NDIFF_BOTTOM = 0.415
PDIFF_TOP = 3.165
WELL_EDGE = 1.8
NAND_OUT_LEVEL = 0.56
STACK_ONE_LEVEL = 0.93
STACK_TWO_LEVEL = 1.30
WLEN_LEVEL = 0.9
TOP_LEVEL = 1.69
BOTTOM_LEVEL = 2.03
MIDDLE_LEVEL = 2.37
MIDDLE_CONTACT = 2.345
INV_IN_LEVEL = 1.79
RWL_NAND_LEVEL = 3.3
LI_FLOOR = 0.37

# Horizontal rules (um)
DIFF_END = 0.145
GATE_TO_CUT = 0.055
ENDCAP = 0.13
OUT_STRAP = 0.35
BLOCK_GAP = 0.45
INV_GAP = 0.7
EDGE_MARGIN = 0.3
TAP_START = 0.25
NOTCH = 0.45

# Metal geometry
MCON_LINE = 0.23
LINE = 0.14
BUS_LINE = 0.2
BUS_PITCH = 0.46

# Floorplan across the block
BUS_X0 = 0.5
ROW_BUS = ["VSS", "VDD", "pa0", "pa1", "pa2", "pa3", "pb0", "pb1", "pb2", "pb3", "RLEN", "WLEN"]
ADDRESS_BUS = ["CLAMP_N", "A0", "A0B", "A1", "A1B", "A2", "A2B", "A3", "A3B"]
PREDECODERS = ["pa0", "pa1", "pa2", "pa3", "pb0", "pb1", "pb2", "pb3"]
STAGGER = 0.5
DRIVER_X = 6.9


def finger(size, count):
    width, length, _ = size
    return width / count, length


def bus_x(name):
    return BUS_X0 + BUS_PITCH * ROW_BUS.index(name)


class Slice:
    """Drawing in a slice's own frame, y from its VSS edge."""

    def __init__(self, draw, base=0.0, flip=False):
        self.draw = draw
        self.base = base
        self.flip = flip

    def y(self, value):
        return self.base + TILE_HEIGHT - value if self.flip else self.base + value

    def box(self, layer, x0, y0, x1, y1):
        self.draw.box(layer, x0, self.y(y0), x1, self.y(y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def mcon(self, x, y):
        self.square(MCON, x, y, CONTACT)

    # Stack a via on a met1 pad and a met2 pad, both long along x
    def via(self, x, y):
        self.square(VIA, x, y, 0.15)
        self.box(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    # Stack a via on a vertical met2 line, its met1 pad long along x
    def bus_via(self, x, y):
        self.square(VIA, x, y, 0.15)
        self.box(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    # Contact a gate: a poly pad tall along the gate, an li pad wide across it, and an mcon at level
    def gate_contact(self, x, y, level=None):
        level = y if level is None else level
        self.square(LICON, x, y, CONTACT)
        self.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.box(LI, x - 0.165, min(y, level) - 0.085, x + 0.165, max(y, level) + 0.085)
        self.mcon(x, level)

    def hline(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)


def cut_rows(y0, y1):
    # Stack as many contact cuts as fit across a diffusion
    count = max(1, int((y1 - y0 - 0.12 + CONTACT) / (2 * CONTACT) + 1e-6))
    span = (2 * count - 1) * CONTACT
    low = y0 + (y1 - y0 - span) / 2
    return [low + 2 * k * CONTACT for k in range(count)], low, low + span


def contacted_strip(frame, contacts, y0, y1):
    # Draw a diffusion strip with a column of cuts at each contact and return the cut span
    frame.box(DIFF, contacts[0] - DIFF_END, y0, contacts[-1] + DIFF_END, y1)
    cuts, low, high = cut_rows(y0, y1)
    for x in contacts:
        for cut in cuts:
            frame.box(LICON, x - CONTACT / 2, cut, x + CONTACT / 2, cut + CONTACT)
    return low, high


def nand3(frame, x0, n_size, p_size):
    """NAND3 with two fingers a device. The nfet strip reads OUT T s1 M s2 B VSS B s2 M s1 T OUT
    from left to right, and the pfet strip alternates VDD and OUT under the same six gates."""
    n_width, length = finger(n_size, NAND_FINGERS)
    p_width, _ = finger(p_size, NAND_FINGERS)
    pitch = length + 2 * GATE_TO_CUT + CONTACT
    contacts = [x0 + pitch * k for k in range(7)]
    gates = [x + pitch / 2 for x in contacts[:-1]]
    n_top = NDIFF_BOTTOM + n_width
    p_bottom = PDIFF_TOP - p_width
    p_middle = (p_bottom + PDIFF_TOP) / 2
    x_out = contacts[-1] + OUT_STRAP

    # Draw both strips and the six gates
    n_low, n_high = contacted_strip(frame, contacts, NDIFF_BOTTOM, n_top)
    p_low, p_high = contacted_strip(frame, contacts, p_bottom, PDIFF_TOP)
    for x in gates:
        frame.box(POLY, x - length / 2, NDIFF_BOTTOM - ENDCAP, x + length / 2, PDIFF_TOP + ENDCAP)

    # Run each nfet contact's li over the mcon levels, VSS down to the rail
    li_low = min(n_low - 0.08, NAND_OUT_LEVEL - 0.115)
    li_high = max(n_high + 0.08, STACK_TWO_LEVEL + 0.085)
    for index, x in enumerate(contacts):
        frame.box(LI, x - CONTACT / 2, 0 if index == 3 else li_low, x + CONTACT / 2, li_high)

    # Run the pfet VDD contacts up to the rail and keep the OUT contacts local
    for index, x in enumerate(contacts):
        top = TILE_HEIGHT if index % 2 == 0 else p_high + 0.08
        frame.box(LI, x - CONTACT / 2, p_low - 0.08, x + CONTACT / 2, top)

    # Join the split stack nodes and the output in met1
    for level, members in ((NAND_OUT_LEVEL, (0, 6)), (STACK_ONE_LEVEL, (1, 5)), (STACK_TWO_LEVEL, (2, 4))):
        for index in members:
            frame.mcon(contacts[index], level)
        right = x_out + 0.085 if level == NAND_OUT_LEVEL else contacts[members[1]] + 0.145
        frame.hline(MET1, contacts[members[0]] - 0.145, right, level, MCON_LINE)
    for index in (1, 3, 5):
        frame.mcon(contacts[index], p_middle)
    frame.hline(MET1, contacts[1] - 0.145, x_out + 0.085, p_middle, MCON_LINE)
    frame.vline(MET1, x_out, NAND_OUT_LEVEL - 0.115, p_middle + 0.115, 0.17)

    # Contact the gates between the strips, each with a via to its met2 track
    # Neighbouring gates take the top and middle levels in turn; the two bottom
    # gates meet in a poly bar over the VSS contact and are contacted once. The
    # middle contacts sit a little below their track, because Magic keeps a poly
    # contact 0.235 um from p diffusion.
    for index in (0, 5):
        frame.gate_contact(gates[index], TOP_LEVEL)
        frame.via(gates[index], TOP_LEVEL)
    for index in (1, 4):
        frame.gate_contact(gates[index], MIDDLE_CONTACT, MIDDLE_LEVEL)
        frame.via(gates[index], MIDDLE_LEVEL)
    frame.box(POLY, gates[2] - length / 2, BOTTOM_LEVEL - 0.165, gates[3] + length / 2, BOTTOM_LEVEL + 0.165)
    frame.gate_contact(contacts[3], BOTTOM_LEVEL)
    frame.via(contacts[3], BOTTOM_LEVEL)
    frame.box(NPC, gates[0] - 0.2, TOP_LEVEL - 0.19, gates[5] + 0.2, MIDDLE_CONTACT + 0.19)

    return {"contacts": contacts, "gates": gates, "out": x_out, "p_middle": p_middle,
            "right": contacts[-1] + DIFF_END}


def inverter(frame, x0, n_size, p_size, p_fingers):
    """Inverter with its pfet fingers under one poly bar and two nfet fingers under the first two gates.
    Even contacts are the output, odd ones the supply."""
    n_width, n_length = finger(n_size, INV_N_FINGERS)
    p_width, p_length = finger(p_size, p_fingers)
    pitch = p_length + 2 * GATE_TO_CUT + CONTACT
    contacts = [x0 + pitch * k for k in range(p_fingers + 1)]
    gates = [x + pitch / 2 for x in contacts[:-1]]
    n_top = NDIFF_BOTTOM + n_width
    p_bottom = PDIFF_TOP - p_width
    p_middle = (p_bottom + PDIFF_TOP) / 2
    input_x = contacts[3]

    # Draw both strips
    n_low, n_high = contacted_strip(frame, contacts[:INV_N_FINGERS + 1], NDIFF_BOTTOM, n_top)
    p_low, p_high = contacted_strip(frame, contacts, p_bottom, PDIFF_TOP)

    # Draw the gates, the nfet part at its own length, all joined by a bar between the strips
    for index, x in enumerate(gates):
        frame.box(POLY, x - p_length / 2, INV_IN_LEVEL, x + p_length / 2, PDIFF_TOP + ENDCAP)
        if index < INV_N_FINGERS:
            frame.box(POLY, x - n_length / 2, NDIFF_BOTTOM - ENDCAP, x + n_length / 2, INV_IN_LEVEL)
    bar_right = max(gates[-1] + p_length / 2, input_x + 0.135)
    frame.box(POLY, gates[0] - p_length / 2, INV_IN_LEVEL - 0.165, bar_right, INV_IN_LEVEL + 0.165)
    frame.gate_contact(input_x, INV_IN_LEVEL)
    frame.box(NPC, input_x - 0.19, INV_IN_LEVEL - 0.19, input_x + 0.19, INV_IN_LEVEL + 0.19)

    # Run the nfet outputs up to the pfet outputs in li, and the supplies to their rails
    for index, x in enumerate(contacts[:INV_N_FINGERS + 1]):
        if index % 2 == 0:
            frame.box(LI, x - CONTACT / 2, LI_FLOOR, x + CONTACT / 2, p_high + 0.08)
        else:
            frame.box(LI, x - CONTACT / 2, 0, x + CONTACT / 2, n_high + 0.08)
    for index, x in enumerate(contacts):
        if index % 2:
            frame.box(LI, x - CONTACT / 2, p_low - 0.08, x + CONTACT / 2, TILE_HEIGHT)
        elif index > INV_N_FINGERS:
            frame.box(LI, x - CONTACT / 2, p_low - 0.08, x + CONTACT / 2, p_high + 0.08)

    # Join the pfet outputs in met1
    outputs = contacts[::2]
    for x in outputs:
        frame.mcon(x, p_middle)
    frame.hline(MET1, outputs[0] - 0.145, outputs[-1] + 0.145, p_middle, MCON_LINE)

    return {"contacts": contacts, "input": input_x, "right": contacts[-1] + DIFF_END,
            "outputs": contacts[:INV_N_FINGERS + 1:2]}


def drive_line(frame, inv, line, right):
    # Tap the nfet outputs onto a word-line track and run it to the edge
    level = sum(line) / 2
    for x in inv["outputs"]:
        frame.mcon(x, level)
    frame.box(MET1, inv["outputs"][0] - 0.145, line[0], right, line[1])


def row_cell(layout):
    """RWL NAND, WL NAND, WL inverter and RWL inverter of one row, inputs on met2 at the left edge:
    RLEN on the top level, WLEN below the gates, PA on the bottom level and PB on the middle level."""
    cell = layout.create_cell("bearf_decoder_row")
    frame = Slice(Drawing(layout, cell))
    sizes = (gen_decoder.ROW_NAND_N, gen_decoder.ROW_NAND_P)

    read_nand = nand3(frame, 0.5, *sizes)
    write_nand = nand3(frame, read_nand["out"] + BLOCK_GAP, *sizes)
    write_inv = inverter(frame, write_nand["out"] + BLOCK_GAP, gen_decoder.ROW_INV_N, gen_decoder.ROW_INV_P,
                         ROW_INV_P_FINGERS)
    read_inv = inverter(frame, write_inv["right"] + INV_GAP - DIFF_END, gen_decoder.ROW_INV_N,
                        gen_decoder.ROW_INV_P, ROW_INV_P_FINGERS)
    width = read_inv["right"] + 0.4 + NOTCH

    # Bring the address and RLEN tracks through both NANDs
    frame.hline(MET2, 0, read_nand["gates"][5] + 0.16, TOP_LEVEL, LINE)
    frame.hline(MET2, 0, write_nand["contacts"][3] + 0.16, BOTTOM_LEVEL, LINE)
    frame.hline(MET2, 0, write_nand["gates"][4] + 0.16, MIDDLE_LEVEL, LINE)

    # Pass WLEN under the RWL NAND's gates and up to the top level of the WL NAND
    jog = read_nand["out"] + 0.2
    frame.hline(MET2, 0, jog + LINE / 2, WLEN_LEVEL, LINE)
    frame.vline(MET2, jog, WLEN_LEVEL - LINE / 2, TOP_LEVEL + LINE / 2, LINE)
    frame.hline(MET2, jog - LINE / 2, write_nand["gates"][5] + 0.16, TOP_LEVEL, LINE)

    # Feed the WL inverter from its NAND in met1
    frame.hline(MET1, write_nand["out"] - 0.085, write_inv["input"] + 0.145, INV_IN_LEVEL, MCON_LINE)

    # Carry the RWL NAND's output over the WL pair on met2 and drop it onto the RWL inverter
    frame.via(read_nand["out"], read_nand["p_middle"])
    frame.vline(MET2, read_nand["out"], read_nand["p_middle"], RWL_NAND_LEVEL + LINE / 2, LINE)
    frame.hline(MET2, read_nand["out"] - LINE / 2, read_inv["input"] + LINE / 2, RWL_NAND_LEVEL, LINE)
    frame.vline(MET2, read_inv["input"], INV_IN_LEVEL, RWL_NAND_LEVEL + LINE / 2, LINE)
    frame.via(read_inv["input"], INV_IN_LEVEL)

    # Run both word lines to the right edge on the cell's tracks
    drive_line(frame, write_inv, WL_LINE, width)
    drive_line(frame, read_inv, RWL_LINE, width)
    return cell, width


def predecoder_cell(layout):
    """One predecode NAND3 and inverter, inputs on met2 at the left edge (the high literal on the top
    level, CLAMP_N on the bottom level, the low literal on the middle level), output on met1 at the
    right edge on the WL track."""
    cell = layout.create_cell("bearf_decoder_predecoder")
    frame = Slice(Drawing(layout, cell))
    nand = nand3(frame, 0.5, gen_decoder.PRE_NAND_N, gen_decoder.PRE_NAND_P)
    inv = inverter(frame, nand["out"] + BLOCK_GAP, gen_decoder.PRE_INV_N, gen_decoder.PRE_INV_P,
                   PRE_INV_P_FINGERS)
    width = inv["right"] + 0.45

    # Bring the inputs in and feed the inverter
    frame.hline(MET2, 0, nand["gates"][5] + 0.16, TOP_LEVEL, LINE)
    frame.hline(MET2, 0, nand["contacts"][3] + 0.16, BOTTOM_LEVEL, LINE)
    frame.hline(MET2, 0, nand["gates"][4] + 0.16, MIDDLE_LEVEL, LINE)
    frame.hline(MET1, nand["out"] - 0.085, inv["input"] + 0.145, INV_IN_LEVEL, MCON_LINE)
    drive_line(frame, inv, WL_LINE, width)
    return cell, width


def band(draw, row, x1, notch=None):
    """Rails, taps, well and implants of one slice from x = 0 to x1. From notch on, the well and the
    implants step to the bit cell's well edge so that the first column abuts."""
    frame = Slice(draw, base=row * TILE_HEIGHT, flip=row % 2 == 1)
    edge = x1 if notch is None else notch

    # Draw the VSS rail over its substrate tap and the VDD rail over its well tap
    for middle, implant in ((0.0, PSDM), (TILE_HEIGHT, NSDM)):
        frame.box(TAP, TAP_START, middle - TAP_HALF, x1 - EDGE_MARGIN, middle + TAP_HALF)
        frame.box(LI, 0, middle - RAIL_LI_HALF, x1, middle + RAIL_LI_HALF)
        frame.box(MET1, 0, middle - RAIL_HALF, x1, middle + RAIL_HALF)
        frame.box(implant, 0, middle - IMPLANT_TAP_HALF, x1, middle + IMPLANT_TAP_HALF)
        # Keep each cut 0.12 um inside the tap along the rail, as Magic asks
        count = int((x1 - EDGE_MARGIN - 0.205 - BUS_X0) / BUS_PITCH) + 1
        for k in range(count):
            x = BUS_X0 + BUS_PITCH * k
            frame.square(LICON, x, middle, CONTACT)
            frame.mcon(x, middle)

    # Draw the well and the implants between the rails
    frame.box(NWELL, 0, WELL_EDGE, edge, TILE_HEIGHT + 0.33)
    frame.box(NSDM, 0, IMPLANT_TAP_HALF, edge, WELL_EDGE)
    frame.box(PSDM, 0, WELL_EDGE, edge, TILE_HEIGHT - IMPLANT_TAP_HALF)
    if notch is not None:
        frame.box(NWELL, notch, CELL_WELL_EDGE, x1, TILE_HEIGHT + 0.33)
        frame.box(NSDM, notch, IMPLANT_TAP_HALF, x1, CELL_WELL_EDGE)
        frame.box(PSDM, notch, CELL_WELL_EDGE, x1, TILE_HEIGHT - IMPLANT_TAP_HALF)
    return frame


def tap(frame, line_x, via_x, level):
    # Take a bus line down to met1 and up again to a met2 track at a slice's input edge
    frame.bus_via(line_x, level)
    frame.hline(MET1, min(line_x, via_x), max(line_x, via_x), level, LINE)
    frame.via(via_x, level)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bearf_decoder")
    draw = Drawing(layout, top)

    print("draw_decoder: drawing the row and predecoder slices")
    row, row_width = row_cell(layout)
    pre, pre_width = predecoder_cell(layout)
    width = DRIVER_X + row_width
    stagger_x = DRIVER_X - 0.8
    address_x = DRIVER_X + pre_width + 0.35
    address_bus_x = address_x + STAGGER + 0.6
    pre_right = address_bus_x + BUS_PITCH * (len(ADDRESS_BUS) - 1) + 0.5
    print("draw_decoder: row slice %.2f um wide, predecoder slice %.2f um wide" % (row_width, pre_width))

    # Place sixteen rows, odd rows mirrored as the column's tiles are
    for number in range(ROWS):
        base = number * TILE_HEIGHT
        if number % 2 == 0:
            trans = db.Trans(db.Vector(nm(DRIVER_X), nm(base)))
        else:
            trans = db.Trans(db.Trans.M0, db.Vector(nm(DRIVER_X), nm(base + TILE_HEIGHT)))
        top.insert(db.CellInstArray(row.cell_index(), trans))
        frame = band(draw, number, width, notch=width - NOTCH)

        # Tap RLEN, WLEN and the row's two predecode lines
        for name, level, via_x in (("RLEN", TOP_LEVEL, stagger_x), ("WLEN", WLEN_LEVEL, stagger_x),
                                   ("pa%d" % (number % 4), BOTTOM_LEVEL, stagger_x + STAGGER),
                                   ("pb%d" % (number // 4), MIDDLE_LEVEL, stagger_x)):
            tap(frame, bus_x(name), via_x, level)
            frame.hline(MET2, via_x, DRIVER_X + 0.1, level, LINE)

    # Place the eight predecoders below the rows, mirrored left to right so that their outputs face the bus
    print("draw_decoder: placing the predecoders")
    starts = {}
    for index, name in enumerate(PREDECODERS):
        number = -1 - index
        base = number * TILE_HEIGHT
        if number % 2 == 0:
            trans = db.Trans(db.Trans.M90, db.Vector(nm(DRIVER_X + pre_width), nm(base)))
        else:
            trans = db.Trans(db.Trans.R180, db.Vector(nm(DRIVER_X + pre_width), nm(base + TILE_HEIGHT)))
        top.insert(db.CellInstArray(pre.cell_index(), trans))
        frame = band(draw, number, pre_right)

        # Tap the two address literals and CLAMP_N from the address bus
        value = int(name[2])
        high, low = ("A1", "A0") if name.startswith("pa") else ("A3", "A2")
        high = high if value & 2 else high + "B"
        low = low if value & 1 else low + "B"
        for literal, level, via_x in ((high, TOP_LEVEL, address_x), ("CLAMP_N", BOTTOM_LEVEL, address_x + STAGGER),
                                      (low, MIDDLE_LEVEL, address_x)):
            line_x = address_bus_x + BUS_PITCH * ADDRESS_BUS.index(literal)
            tap(frame, line_x, via_x, level)
            frame.hline(MET2, DRIVER_X + pre_width - 0.1, via_x, level, LINE)

        # Take the output under the bus to its predecode line
        level = sum(WL_LINE) / 2
        frame.hline(MET1, bus_x(name) - 0.16, DRIVER_X + 0.1, level, MCON_LINE)
        frame.bus_via(bus_x(name), level)
        starts[name] = frame.y(level)

    # Draw the vertical buses
    top_edge = ROWS * TILE_HEIGHT
    bottom_edge = -len(PREDECODERS) * TILE_HEIGHT
    for name in ROW_BUS:
        low = {"RLEN": 0.3, "WLEN": 0.3}.get(name, starts.get(name, bottom_edge) - 0.16)
        draw.box(MET2, bus_x(name) - BUS_LINE / 2, low, bus_x(name) + BUS_LINE / 2, top_edge)
    for k, name in enumerate(ADDRESS_BUS):
        x = address_bus_x + BUS_PITCH * k
        draw.box(MET2, x - BUS_LINE / 2, bottom_edge, x + BUS_LINE / 2, -0.3)
        draw.label(MET2, name, x, bottom_edge + 0.5)

    # Tie the supply buses to every rail
    for number in range(-len(PREDECODERS), ROWS + 1):
        y = number * TILE_HEIGHT
        name = "VSS" if number % 2 == 0 else "VDD"
        frame = Slice(draw)
        frame.bus_via(bus_x(name), y)

    # Label the ports
    for name in ("VSS", "VDD", "RLEN", "WLEN"):
        draw.label(MET2, name, bus_x(name), top_edge - 0.5)
    for number in range(ROWS):
        for name, line in (("WL", WL_LINE), ("RWL", RWL_LINE)):
            frame = Slice(draw, base=number * TILE_HEIGHT, flip=number % 2 == 1)
            draw.label(MET1, "%s%d" % (name, number), width - 0.1, frame.y(sum(line) / 2))
    draw.box(BOUNDARY, 0, bottom_edge, width, top_edge)

    # Write the GDS
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print("draw_decoder: wrote %s, %.2f x %.2f um" % (path, box.width(), box.height()))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bearf_decoder.gds")
