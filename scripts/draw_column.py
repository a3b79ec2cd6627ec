# BEARF column layout
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw_sense  # noqa: E402

# GDS layer and datatype pairs of sky130A
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
BOUNDARY = (235, 4)
LABEL = {MET1: (68, 5), MET2: (69, 5)}

ROWS = 16

# Tile outline, rails shared with the mirrored neighbour on both edges
TILE_WIDTH = 4.73
TILE_HEIGHT = 3.81

# Vertical plan of the tile
RAIL_HALF = 0.2
TAP_HALF = 0.145
IMPLANT_TAP_HALF = 0.27
RWL_LINE = (0.36, 0.59)
WL_LINE = (0.75, 0.98)
MAIN_DIFF = (1.35, 1.95)
READ_DIFF = (1.53, 1.95)
Q_TRACK = 2.225
QB_TRACK = 2.645
PDIFF = (2.97, 3.39)
WELL_EDGE = 2.5
VDDA_LINE = (3.025, 3.335)

# Horizontal plan: gate lengths and the contact pitch around them
CONTACT = 0.17
GATE_CONTACT = 0.06
END = 0.145
READ_LEFT = 0.2
DIFF_SPACE = 0.27

# Vertical met2 tracks
MET2_WIDTH = 0.26
VSS_TRACK = 0.8
VDDA_TRACK = 1.25
VDD_TRACK = 1.7

# Space between the cell stack and the sense tile
SENSE_GAP = 0.4


def nm(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(db.Vector(nm(x), nm(y)))))

    # Diffusion contact with its li pad, taller than wide
    def diff_contact(self, x, y):
        self.square(LICON, x, y, CONTACT)
        self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    # Poly contact: poly pad, li pad and a blocking npc window
    def poly_contact(self, x, y, npc=True, wide=False):
        across, along = (0.165, 0.085) if wide else (0.085, 0.165)
        self.square(LICON, x, y, CONTACT)
        poly_x, poly_y = max(across, 0.135), max(along, 0.135)
        self.box(POLY, x - poly_x, y - poly_y, x + poly_x, y + poly_y)
        self.box(LI, x - across, y - along, x + across, y + along)
        if npc:
            self.box(NPC, x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    # Stack li to met1
    def mcon(self, x, y):
        self.square(MCON, x, y, CONTACT)

    # Stack met1 to met2 through a pad that holds both cuts
    def via_pad(self, x, y):
        self.square(VIA, x, y, 0.15)
        self.box(MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    # Vertical gate across a diffusion, with its end caps
    def gate(self, x, length, y0, y1):
        self.box(POLY, x - length / 2, y0, x + length / 2, y1)


def column_positions():
    positions = {}

    # Place the read port: RBL, RWL, x, q, y, RWL, VSS
    read = READ_LEFT
    positions["read_left"] = read
    positions["rbl"] = read + END
    positions["a"] = positions["rbl"] + 0.085 + GATE_CONTACT + 0.075
    positions["x"] = positions["a"] + 0.075 + GATE_CONTACT + 0.085
    positions["d"] = positions["x"] + 0.085 + GATE_CONTACT + 0.075
    positions["d_pad"] = positions["x"] + 0.34
    positions["f"] = positions["d_pad"] + 0.135 + 0.21 + 0.075
    positions["read_vss"] = positions["f"] + 0.075 + GATE_CONTACT + 0.085
    positions["read_right"] = positions["read_vss"] + END
    positions["vdda_read"] = positions["a"] - 0.075 - GATE_CONTACT - 0.085

    # Place the latch strip: BL, WL, q, qb, VSS, q, qb, WL, BLB
    main = positions["read_right"] + DIFF_SPACE
    positions["main_left"] = main
    positions["c0"] = main + END
    positions["g1"] = positions["c0"] + 0.085 + GATE_CONTACT + 0.075
    positions["c1"] = positions["g1"] + 0.075 + GATE_CONTACT + 0.085
    positions["g2"] = positions["c1"] + 0.085 + GATE_CONTACT + 0.15
    positions["c2"] = positions["g2"] + 0.15 + GATE_CONTACT + 0.085
    positions["g3"] = positions["c2"] + 0.085 + GATE_CONTACT + 0.15
    positions["c3"] = positions["g3"] + 0.15 + GATE_CONTACT + 0.085
    positions["g4"] = positions["c3"] + 0.085 + GATE_CONTACT + 0.075
    positions["c4"] = positions["g4"] + 0.075 + GATE_CONTACT + 0.085
    positions["main_right"] = positions["c4"] + END
    return positions


def cell_tile(layout):
    cell = layout.create_cell("bearf_cell_tile")
    draw = Drawing(layout, cell)
    p = column_positions()
    width = TILE_WIDTH
    height = TILE_HEIGHT
    main_mid = sum(MAIN_DIFF) / 2
    read_mid = sum(READ_DIFF) / 2
    pdiff_mid = sum(PDIFF) / 2

    # Draw wells, implants and the outline
    draw.box(NWELL, 0, WELL_EDGE, width, height + 0.33)
    draw.box(PSDM, 0, -IMPLANT_TAP_HALF, width, IMPLANT_TAP_HALF)
    draw.box(NSDM, 0, IMPLANT_TAP_HALF, width, WELL_EDGE)
    draw.box(PSDM, 0, WELL_EDGE, width, height - IMPLANT_TAP_HALF)
    draw.box(NSDM, 0, height - IMPLANT_TAP_HALF, width, height + IMPLANT_TAP_HALF)
    draw.box(BOUNDARY, 0, 0, width, height)

    # Draw the substrate tap and VSS rail on the bottom edge
    draw.box(TAP, 0, -TAP_HALF, width, TAP_HALF)
    draw.box(LI, 0, -0.165, width, 0.165)
    draw.box(MET1, 0, -RAIL_HALF, width, RAIL_HALF)
    # Draw the well tap and VDD rail on the top edge
    draw.box(TAP, 0.2, height - TAP_HALF, width - 0.2, height + TAP_HALF)
    draw.box(LI, 0, height - 0.165, width, height + 0.165)
    draw.box(MET1, 0, height - RAIL_HALF, width, height + RAIL_HALF)
    count = 8
    for k in range(count):
        x = 0.45 + k * (width - 0.9) / (count - 1)
        x = round(x * 200) / 200
        for y in (0.0, height):
            draw.square(LICON, x, y, CONTACT)
            draw.mcon(x, y)

    # Draw the word lines and the VDDA rail
    draw.box(MET1, 0, RWL_LINE[0], width, RWL_LINE[1])
    draw.box(MET1, 0, WL_LINE[0], width, WL_LINE[1])
    draw.box(MET1, 0, VDDA_LINE[0], width, VDDA_LINE[1])

    # Draw the diffusions
    draw.box(DIFF, p["read_left"], READ_DIFF[0], p["read_right"], READ_DIFF[1])
    draw.box(DIFF, p["main_left"], MAIN_DIFF[0], p["main_right"], MAIN_DIFF[1])
    draw.box(DIFF, p["vdda_read"] - 0.145, PDIFF[0], p["x"] + 0.145, PDIFF[1])
    draw.box(DIFF, p["c1"] - 0.145, PDIFF[0], p["c3"] + 0.145, PDIFF[1])

    # Draw the read gates and their RWL bar
    rwl_mid = sum(RWL_LINE) / 2
    bar_bottom = rwl_mid - 0.135
    bar_top = rwl_mid + 0.135
    draw.gate(p["a"], 0.15, bar_bottom, PDIFF[1] + 0.13)
    draw.gate(p["f"], 0.15, bar_bottom, READ_DIFF[1] + 0.13)
    draw.gate(p["d"], 0.15, READ_DIFF[0] - 0.13, Q_TRACK)
    draw.box(POLY, p["a"] - 0.075, bar_bottom, p["f"] + 0.075, bar_top)
    rwl_contact = (p["a"] + p["f"]) / 2
    rwl_contact = round(rwl_contact * 200) / 200
    draw.poly_contact(rwl_contact, rwl_mid, wide=True)
    draw.mcon(rwl_contact, rwl_mid)

    # Draw the latch gates and the WL bar
    wl_mid = sum(WL_LINE) / 2
    draw.gate(p["g1"], 0.15, wl_mid - 0.135, MAIN_DIFF[1] + 0.13)
    draw.gate(p["g4"], 0.15, wl_mid - 0.135, MAIN_DIFF[1] + 0.13)
    draw.gate(p["g2"], 0.3, MAIN_DIFF[0] - 0.13, PDIFF[1] + 0.13)
    draw.gate(p["g3"], 0.3, MAIN_DIFF[0] - 0.13, PDIFF[1] + 0.13)
    draw.box(POLY, p["g1"] - 0.075, wl_mid - 0.135, p["g4"] + 0.075, wl_mid + 0.135)
    draw.poly_contact(p["g1"], wl_mid, wide=True)
    draw.mcon(p["g1"], wl_mid)

    # Draw the cross-coupling contacts: q on the lower track, qb on the upper
    draw.poly_contact(p["g3"] - 0.05, Q_TRACK, npc=False)
    draw.poly_contact(p["g2"] + 0.05, QB_TRACK, npc=False)
    draw.poly_contact(p["d_pad"], Q_TRACK, npc=False)
    draw.box(NPC, p["d_pad"] - 0.19, Q_TRACK - 0.19, p["g3"] + 0.14, QB_TRACK + 0.19)

    # Draw the diffusion contacts
    for name in ("c0", "c1", "c2", "c3", "c4"):
        draw.diff_contact(p[name], main_mid)
    for name in ("rbl", "x", "read_vss"):
        draw.diff_contact(p[name], read_mid)
    for name in ("vdda_read", "x", "c1", "c2", "c3"):
        draw.diff_contact(p[name], pdiff_mid)

    # Route q and qb in li
    draw.box(LI, p["c1"] - 0.085, main_mid, p["c1"] + 0.085, pdiff_mid)
    draw.box(LI, p["c3"] - 0.085, main_mid, p["c3"] + 0.085, pdiff_mid)
    draw.box(LI, p["x"] - 0.085, read_mid, p["x"] + 0.085, pdiff_mid)
    draw.box(LI, p["d_pad"], Q_TRACK - 0.085, p["g3"] - 0.05, Q_TRACK + 0.085)
    draw.box(LI, p["g2"] + 0.05, QB_TRACK - 0.085, p["c3"], QB_TRACK + 0.085)

    # Tie the pull-down and read sources to the VSS tap in li
    draw.box(LI, p["c2"] - 0.085, 0, p["c2"] + 0.085, main_mid)
    draw.box(LI, p["read_vss"] - 0.085, 0, p["read_vss"] + 0.085, read_mid)

    # Tie the pull-up and read pfet sources to VDDA
    for name in ("vdda_read", "c2"):
        draw.mcon(p[name], pdiff_mid)

    # Drop the bit lines to met2
    for name, y in (("rbl", read_mid), ("c0", main_mid), ("c4", main_mid)):
        draw.mcon(p[name], y)
        draw.via_pad(p[name], y)
        draw.box(MET2, p[name] - MET2_WIDTH / 2, 0, p[name] + MET2_WIDTH / 2, height)

    # Run the supply straps on met2
    for x, y in ((VSS_TRACK, 0.0), (VDDA_TRACK, pdiff_mid), (VDD_TRACK, height)):
        draw.box(MET2, x - MET2_WIDTH / 2, -0.16, x + MET2_WIDTH / 2, height + 0.16)
        draw.square(VIA, x, y, 0.15)
    return cell


def stack_rows(top, tile):
    draw = Drawing(top.layout(), top)
    p = column_positions()

    # Stack sixteen tiles, odd rows mirrored so that rails are shared
    print("draw_column: stacking %d rows" % ROWS)
    for row in range(ROWS):
        if row % 2 == 0:
            trans = db.Trans(db.Vector(0, nm(row * TILE_HEIGHT)))
        else:
            trans = db.Trans(db.Trans.M0, db.Vector(0, nm((row + 1) * TILE_HEIGHT)))
        top.insert(db.CellInstArray(tile.cell_index(), trans))

    # Label the word lines at the left edge
    for row in range(ROWS):
        base = row * TILE_HEIGHT
        for name, line in (("WL", WL_LINE), ("RWL", RWL_LINE)):
            y = sum(line) / 2
            y = base + y if row % 2 == 0 else base + TILE_HEIGHT - y
            draw.label(MET1, "%s%d" % (name, row), 0.1, y)

    # Label the bit lines and supplies at the top of the stack
    stack_top = ROWS * TILE_HEIGHT
    for name, x in (("BL", p["c0"]), ("BLB", p["c4"]), ("VSS", VSS_TRACK), ("VDDA", VDDA_TRACK), ("VDD", VDD_TRACK)):
        draw.label(MET2, name, x, stack_top - 1.0)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bearf_column")
    draw = Drawing(layout, top)
    p = column_positions()

    # Draw one bit cell tile
    print("draw_column: drawing the bit cell tile")
    tile = cell_tile(layout)

    stack_rows(top, tile)

    # Place the sense tile under the stack, mirrored so that its RBL lies under the column's
    print("draw_column: placing the sense tile")
    sense, pins = draw_sense.sense_tile(layout)
    sense_box = sense.dbbox()
    origin_x = p["rbl"] + pins["RBL"][0]
    origin_y = -SENSE_GAP - sense_box.top
    top.insert(db.CellInstArray(sense.cell_index(), db.Trans(db.Trans.M90, db.Vector(nm(origin_x), nm(origin_y)))))

    def placed(name):
        x, y, layer = pins[name]
        return origin_x - x, origin_y + y, layer

    # Join RBL and VDD straight down to the tile
    draw.box(MET2, p["rbl"] - MET2_WIDTH / 2, -SENSE_GAP - 0.3, p["rbl"] + MET2_WIDTH / 2, 0)
    vdd_y = placed("VDD")[1]
    draw.box(MET2, VDD_TRACK - MET2_WIDTH / 2, vdd_y - 0.16, VDD_TRACK + MET2_WIDTH / 2, 0)
    draw.square(VIA, VDD_TRACK, vdd_y, 0.15)

    # Join VSS down the tile's right side, clear of its VDD side strap
    right = origin_x - sense_box.left
    vss_y = placed("VSS")[1]
    strap = (right + 0.2, right + 0.5)
    draw.box(MET1, TILE_WIDTH - 0.1, -RAIL_HALF, strap[1], RAIL_HALF)
    draw.box(MET1, strap[0], vss_y - 0.2, strap[1], RAIL_HALF)
    draw.box(MET1, right - 0.2, vss_y - 0.2, strap[1], vss_y + 0.2)

    # Label the tile's own pins in the top cell
    for name in ("VREF", "SAE", "PRE_N", "OUT", "OUTB"):
        x, y, layer = placed(name)
        draw.label({"met1": MET1, "met2": MET2}[layer], name, x, y)

    # Write the GDS
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print("draw_column: wrote %s, %.2f x %.2f um" % (path, box.width(), box.height()))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bearf_column.gds")
