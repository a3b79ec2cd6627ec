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

# Vertical plan of a slice from its VSS edge, odd slices mirrored
# A contact row beside a gate along x keeps only 0.04 um of diffusion across the row, so that the
# 1.48 um nfet stack and the 0.73 um inverter pfet both fit between the rails. Series gates stand
# 0.25 um apart with no cut between them, because Magic asks that much diffusion beyond any gate.
RAIL_LI_HALF = 0.165
NDIFF_BOTTOM = 0.415
PDIFF_TOP = 3.165
WELL_EDGE = 2.245
ROW_EDGE = 0.265
SERIES_SPACE = 0.25
LOW_PAD = 1.205
HIGH_PAD = 1.745
LOW_JOG = 0.865
HIGH_JOG = 2.25
JOIN_LEVEL = 2.165

# Horizontal rules (um)
DIFF_END = 0.145
GATE_TO_CUT = 0.055
ENDCAP = 0.13
POLY_SPACE = 0.21
POLY_TO_DIFF = 0.075
LINK = 0.15
DIFF_SPACE = 0.27
WELL_ENCLOSURE = 0.18
WELL_TO_NDIFF = 0.34
DROP = 0.3
DRIVER_START = 0.2
DRIVER_GAP = 0.25
EDGE_MARGIN = 0.3
TAP_START = 0.25
NOTCH = 0.45

# Metal geometry
MCON_LINE = 0.23
MCON_PITCH = 0.36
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


def snap(value):
    return round(value * 200) / 200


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

    # Stack a via between a met1 pad and a met2 pad, each long along x or along y
    def via(self, x, y, met1_along_x=True, met2_along_x=True):
        self.square(VIA, x, y, 0.15)
        for layer, along_x in ((MET1, met1_along_x), (MET2, met2_along_x)):
            half_x, half_y = (0.16, 0.13) if along_x else (0.13, 0.16)
            self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    # Stack a via on a vertical met2 line, its met1 pad long along x
    def bus_via(self, x, y):
        self.via(x, y, met2_along_x=False)

    def hline(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)


def cut_centres(low, high):
    # Space cuts at their minimum pitch across a span, at least 0.06 um inside both ends
    count = max(1, int((high - low - 0.12 + CONTACT) / (2 * CONTACT) + 1e-6))
    first = snap((low + high) / 2 - (count - 1) * CONTACT)
    return [first + 2 * CONTACT * k for k in range(count)]


def mcon_row(frame, cuts, y):
    # Strap a row of cuts to met1 with mcons at their own pitch
    count = int((cuts[-1] - cuts[0]) / MCON_PITCH + 1e-6) + 1
    step = (cuts[-1] - cuts[0]) / max(1, count - 1)
    for k in range(count):
        frame.mcon(snap(cuts[0] + step * k), y)
    frame.hline(MET1, cuts[0] - 0.145, cuts[-1] + 0.145, y, MCON_LINE)


def flat_stack(frame, x0, x1, bottom, lengths):
    """Diffusion from x0 to x1 under gates that run along x, so that each device's width lies
    along x. A contact row lies below the first gate and above the last one."""
    gates = []
    y = bottom + ROW_EDGE
    for length in lengths:
        gates.append((y, y + length))
        y += length + SERIES_SPACE
    top = gates[-1][1] + ROW_EDGE
    frame.box(DIFF, x0, bottom, x1, top)

    # Contact both rows and strap each in li
    cuts = cut_centres(x0, x1)
    low = bottom + ROW_EDGE - GATE_TO_CUT - CONTACT / 2
    high = top - ROW_EDGE + GATE_TO_CUT + CONTACT / 2
    for y in (low, high):
        for x in cuts:
            frame.square(LICON, x, y, CONTACT)
        frame.hline(LI, cuts[0] - 0.165, cuts[-1] + 0.165, y, CONTACT)
    return {"cuts": cuts, "low": low, "high": high, "gates": gates}


def poly_pad(frame, x, y, li_along_x=False):
    # Contact a gate with a licon and its poly and li pads
    frame.square(LICON, x, y, CONTACT)
    frame.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    across, along = (0.165, 0.085) if li_along_x else (0.085, 0.165)
    frame.box(LI, x - across, y - along, x + across, y + along)


def driver(frame, x0, nand_n, nand_p, inv_n, inv_p):
    """NAND3 and inverter, one device for each device of the schematic. The NAND's pfets stand in a
    strip with their gates along y. Each gate runs on down and turns along x over the nfet stack
    under the inverter's pfet, the strip's first gate into the stack's bottom (VSS) device and its
    last into the top one. Both inverter gates run along x to a poly link at the right."""
    strip_gate = nand_p[1]
    pitch = strip_gate + 2 * GATE_TO_CUT + CONTACT
    contacts = [x0 + DIFF_END + pitch * k for k in range(4)]
    columns = [x + pitch / 2 for x in contacts[:3]]
    strip_right = contacts[-1] + DIFF_END
    strip_bottom = PDIFF_TOP - nand_p[0]
    stack_left = strip_right + WELL_ENCLOSURE + WELL_TO_NDIFF
    stack_right = stack_left + nand_n[0]
    p_left = strip_right + DIFF_SPACE
    p_right = p_left + inv_p[0]
    n_left = stack_right + 2 * ENDCAP + POLY_SPACE
    n_right = n_left + inv_n[0]
    link = max(p_right, n_right) + POLY_TO_DIFF
    input_x = link + LINK / 2

    # Draw the pfet strip, VDD on the first and third contacts and the drains joined in met1
    frame.box(DIFF, x0, strip_bottom, strip_right, PDIFF_TOP)
    rows = cut_centres(strip_bottom, PDIFF_TOP)
    for index, x in enumerate(contacts):
        for y in rows:
            frame.square(LICON, x, y, CONTACT)
        bottom = JOIN_LEVEL - CONTACT / 2 if index == 3 else rows[0] - 0.165
        top = TILE_HEIGHT if index % 2 == 0 else rows[-1] + 0.165
        frame.box(LI, x - 0.085, bottom, x + 0.085, top)
    for x in contacts[1::2]:
        frame.mcon(x, rows[-1])
    frame.hline(MET1, contacts[1] - 0.145, contacts[3] + 0.145, rows[-1], MCON_LINE)

    # Draw the nfet stack, its source row tied down to the VSS rail
    stack = flat_stack(frame, stack_left, stack_right, NDIFF_BOTTOM, [nand_n[1]] * 3)
    frame.box(LI, stack["cuts"][0] - 0.165, 0, stack["cuts"][-1] + 0.165, stack["low"] + 0.085)

    # Run each strip gate down and along x over the stack
    for x, (low, high) in zip(columns, stack["gates"]):
        frame.box(POLY, x - strip_gate / 2, low, x + strip_gate / 2, PDIFF_TOP + ENDCAP)
        frame.box(POLY, x - strip_gate / 2, low, stack_right + ENDCAP, high)

    # Contact the gates below the strip, the middle one low so that its pad clears its neighbours
    pads = {"bottom": (columns[0], HIGH_PAD), "middle": (columns[1], LOW_PAD), "top": (columns[2], HIGH_PAD)}
    for x, y in pads.values():
        poly_pad(frame, x, y)
        frame.mcon(x, y)
        frame.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    frame.box(NPC, columns[0] - 0.185, LOW_PAD - 0.185, columns[2] + 0.185, HIGH_PAD + 0.185)

    # Draw the inverter's pfet and nfet, their sources tied to the rails
    pfet = flat_stack(frame, p_left, p_right, PDIFF_TOP - 2 * ROW_EDGE - inv_p[1], [inv_p[1]])
    nfet = flat_stack(frame, n_left, n_right, NDIFF_BOTTOM, [inv_n[1]])
    frame.box(LI, pfet["cuts"][0] - 0.165, pfet["high"] - 0.085, pfet["cuts"][-1] + 0.165, TILE_HEIGHT)
    frame.box(LI, nfet["cuts"][0] - 0.165, 0, nfet["cuts"][-1] + 0.165, nfet["low"] + 0.085)

    # Join both inverter gates in a link at the right and contact it at the stack's output level
    p_gate, n_gate = pfet["gates"][0], nfet["gates"][0]
    frame.box(POLY, p_left - ENDCAP, p_gate[0], link + LINK, p_gate[1])
    frame.box(POLY, n_left - ENDCAP, n_gate[0], link + LINK, n_gate[1])
    frame.box(POLY, link, n_gate[0], link + LINK, p_gate[1])
    poly_pad(frame, input_x, stack["high"], li_along_x=True)
    frame.square(NPC, input_x, stack["high"], 0.37)

    # Carry the NAND output in li from the strip's last drain down to the stack and on to the inverter
    drop = contacts[3] + DROP
    frame.hline(LI, contacts[3] - 0.085, drop + 0.085, JOIN_LEVEL, CONTACT)
    frame.vline(LI, drop, stack["high"] - 0.085, JOIN_LEVEL + 0.085, CONTACT)
    frame.hline(LI, drop - 0.085, input_x + 0.165, stack["high"], CONTACT)

    # Strap both inverter drains in met1 and join them over the nfet's right end
    mcon_row(frame, pfet["cuts"], pfet["low"])
    mcon_row(frame, nfet["cuts"], nfet["high"])
    joint = min(p_right, n_right)
    frame.box(MET1, joint - DROP, nfet["high"] - 0.115, joint, pfet["low"] + 0.115)

    return {"bottom": pads["bottom"], "middle": pads["middle"], "top": pads["top"], "joint": joint,
            "drain": nfet["high"], "right": link + LINK,
            "well": (x0 - WELL_ENCLOSURE, strip_right + WELL_ENCLOSURE, strip_bottom - WELL_ENCLOSURE)}


def lift(frame, pad, level, met1_along_x=False, met2_along_x=False):
    # Run a gate pad's met1 along y to a track level and stack a via there
    x, y = pad
    frame.box(MET1, x - 0.13, min(y, level), x + 0.13, max(y, level))
    frame.via(x, level, met1_along_x, met2_along_x)


def drive_line(frame, stage, line, right):
    # Run an inverter output on met1 down to a word-line track and along it to the edge
    left = stage["joint"] - DROP
    frame.box(MET1, left, line[0], stage["joint"], stage["drain"])
    frame.box(MET1, left, line[0], right, line[1])


def row_cell(layout):
    """RWL driver then WL driver of one row, inputs on met2 at the left edge: pa on the high jog
    level, pb on the low pad level, RLEN on the high pad level and WLEN on the low jog level."""
    cell = layout.create_cell("bearf_decoder_row")
    frame = Slice(Drawing(layout, cell))
    sizes = (gen_decoder.ROW_NAND_N, gen_decoder.ROW_NAND_P, gen_decoder.ROW_INV_N, gen_decoder.ROW_INV_P)
    read = driver(frame, DRIVER_START, *sizes)
    write = driver(frame, read["right"] + DRIVER_GAP, *sizes)
    width = write["right"] + 0.15 + NOTCH

    # Bring the four input tracks in from the left edge
    frame.hline(MET2, 0, write["bottom"][0] + 0.13, HIGH_JOG, LINE)
    frame.hline(MET2, 0, write["middle"][0] + 0.16, LOW_PAD, LINE)
    frame.hline(MET2, 0, read["top"][0] + 0.16, HIGH_PAD, LINE)
    frame.hline(MET2, 0, write["top"][0] + 0.13, LOW_JOG, LINE)

    # Drop RLEN and pb onto their pads, and lift pa and WLEN from theirs to their tracks
    frame.via(*read["top"], met1_along_x=False)
    for stage in (read, write):
        frame.via(*stage["middle"], met1_along_x=False)
        lift(frame, stage["bottom"], HIGH_JOG)
    lift(frame, write["top"], LOW_JOG, met1_along_x=True)

    # Run both word lines to the right edge on the cell's tracks
    drive_line(frame, read, RWL_LINE, width)
    drive_line(frame, write, WL_LINE, width)
    return cell, width, [read["well"], write["well"]]


def predecoder_cell(layout):
    """One predecode NAND3 and inverter, inputs on met2 at the left edge (the high literal on the
    high pad level, the low literal on the low pad level, CLAMP_N on the high jog level), output on
    met1 at the right edge on the WL track."""
    cell = layout.create_cell("bearf_decoder_predecoder")
    frame = Slice(Drawing(layout, cell))
    stage = driver(frame, DRIVER_START, gen_decoder.PRE_NAND_N, gen_decoder.PRE_NAND_P, gen_decoder.PRE_INV_N,
                   gen_decoder.PRE_INV_P)
    width = stage["right"] + 0.45

    # Bring the inputs in and onto their pads
    frame.hline(MET2, 0, stage["top"][0] + 0.16, HIGH_PAD, LINE)
    frame.hline(MET2, 0, stage["middle"][0] + 0.16, LOW_PAD, LINE)
    frame.hline(MET2, 0, stage["bottom"][0] + 0.13, HIGH_JOG, LINE)
    frame.via(*stage["top"], met1_along_x=False)
    frame.via(*stage["middle"], met1_along_x=False)
    lift(frame, stage["bottom"], HIGH_JOG)
    drive_line(frame, stage, WL_LINE, width)
    return cell, width, [stage["well"]]


def band(draw, row, x1, notch=None, steps=()):
    """Rails, taps, well and implants of one slice from x = 0 to x1. The well and the implants step
    down under each NAND pfet strip (steps holds x0, x1 and the lower edge), and from notch on they
    step to the bit cell's well edge so that the first column abuts."""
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
    low = min([step[2] for step in steps], default=WELL_EDGE)
    frame.box(NWELL, 0, WELL_EDGE, edge, TILE_HEIGHT + 0.33)
    frame.box(PSDM, 0, WELL_EDGE, edge, TILE_HEIGHT - IMPLANT_TAP_HALF)
    frame.box(NSDM, 0, IMPLANT_TAP_HALF, edge, low)
    start = 0
    for left, right, bottom in sorted(steps):
        frame.box(NSDM, start, low, left, WELL_EDGE)
        frame.box(NSDM, left, low, right, bottom)
        frame.box(NWELL, left, bottom, right, WELL_EDGE)
        frame.box(PSDM, left, bottom, right, WELL_EDGE)
        start = right
    frame.box(NSDM, start, low, edge, WELL_EDGE)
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
    row, row_width, row_steps = row_cell(layout)
    pre, pre_width, pre_steps = predecoder_cell(layout)
    width = DRIVER_X + row_width
    stagger_x = DRIVER_X - 0.8
    address_x = DRIVER_X + pre_width + 0.35
    address_bus_x = address_x + STAGGER + 0.6
    pre_right = address_bus_x + BUS_PITCH * (len(ADDRESS_BUS) - 1) + 0.5
    print("draw_decoder: row slice %.2f um wide, predecoder slice %.2f um wide" % (row_width, pre_width))

    # Place sixteen rows, odd rows mirrored as the column's tiles are
    steps = [(DRIVER_X + left, DRIVER_X + right, bottom) for left, right, bottom in row_steps]
    for number in range(ROWS):
        base = number * TILE_HEIGHT
        if number % 2 == 0:
            trans = db.Trans(db.Vector(nm(DRIVER_X), nm(base)))
        else:
            trans = db.Trans(db.Trans.M0, db.Vector(nm(DRIVER_X), nm(base + TILE_HEIGHT)))
        top.insert(db.CellInstArray(row.cell_index(), trans))
        frame = band(draw, number, width, notch=width - NOTCH, steps=steps)

        # Tap RLEN, WLEN and the row's two predecode lines
        for name, level, via_x in (("RLEN", HIGH_PAD, stagger_x), ("WLEN", LOW_JOG, stagger_x),
                                   ("pa%d" % (number % 4), HIGH_JOG, stagger_x),
                                   ("pb%d" % (number // 4), LOW_PAD, stagger_x + STAGGER)):
            tap(frame, bus_x(name), via_x, level)
            frame.hline(MET2, via_x, DRIVER_X + 0.1, level, LINE)

    # Place the eight predecoders below the rows, mirrored left to right so that their outputs face the bus
    print("draw_decoder: placing the predecoders")
    starts = {}
    mirror_x = DRIVER_X + pre_width
    steps = [(mirror_x - right, mirror_x - left, bottom) for left, right, bottom in pre_steps]
    for index, name in enumerate(PREDECODERS):
        number = -1 - index
        base = number * TILE_HEIGHT
        if number % 2 == 0:
            trans = db.Trans(db.Trans.M90, db.Vector(nm(mirror_x), nm(base)))
        else:
            trans = db.Trans(db.Trans.R180, db.Vector(nm(mirror_x), nm(base + TILE_HEIGHT)))
        top.insert(db.CellInstArray(pre.cell_index(), trans))
        frame = band(draw, number, pre_right, steps=steps)

        # Tap the two address literals and CLAMP_N from the address bus
        value = int(name[2])
        high, low = ("A1", "A0") if name.startswith("pa") else ("A3", "A2")
        high = high if value & 2 else high + "B"
        low = low if value & 1 else low + "B"
        for literal, level, via_x in ((high, HIGH_PAD, address_x), ("CLAMP_N", HIGH_JOG, address_x + STAGGER),
                                      (low, LOW_PAD, address_x)):
            line_x = address_bus_x + BUS_PITCH * ADDRESS_BUS.index(literal)
            tap(frame, line_x, via_x, level)
            frame.hline(MET2, mirror_x - 0.1, via_x, level, LINE)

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
