# BEARF column layout
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sense_tile  # noqa: E402

from kit import (  # noqa: E402
    BOUNDARY, CONTACT, DIFF, LI, LICON, MCON, MET1, MET2, NPC, NPC_REACH, NSDM, NWELL, POLY, PSDM, TAP, VIA,
    Drawing, nm,
)

ROWS = 16

# Tile outline, rails shared with the mirrored neighbour on both edges
TILE_WIDTH = 4.73
TILE_HEIGHT = 3.58

# Vertical plan of the tile
RAIL_HALF = 0.2
TAP_HALF = 0.145
IMPLANT_TAP_HALF = 0.27
TAP_END = 0.125  # the substrate tap's inset from the tile's sides
RWL_LINE = (0.36, 0.59)
WL_LINE = (0.73, 0.96)
MAIN_DIFF = (1.12, 1.72)
READ_DIFF = (1.30, 1.72)
Q_TRACK = 1.995
QB_TRACK = 2.415
PDIFF = (2.74, 3.16)
WELL_EDGE = 2.27
VDDA_LINE = (2.795, 3.105)

# Horizontal plan: gate lengths and the contact pitch around them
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


def column_positions():
    positions = {}

    # Place the read port, left to right: RBL, RWL gate, x, q gate, y, RWL gate, VSS
    read = READ_LEFT
    positions["read_left"] = read
    positions["rbl"] = read + END
    positions["access_gate"] = positions["rbl"] + 0.085 + GATE_CONTACT + 0.075
    positions["x"] = positions["access_gate"] + 0.075 + GATE_CONTACT + 0.085
    positions["data_gate"] = positions["x"] + 0.085 + GATE_CONTACT + 0.075
    positions["data_contact"] = positions["x"] + 0.34
    positions["foot_gate"] = positions["data_contact"] + 0.135 + 0.21 + 0.075
    positions["read_vss"] = positions["foot_gate"] + 0.075 + GATE_CONTACT + 0.085
    positions["read_right"] = positions["read_vss"] + END
    positions["vdda_read"] = positions["access_gate"] - 0.075 - GATE_CONTACT - 0.085

    # Place the latch strip, left to right: BL, WL gate, q, qb gate, middle, q gate, qb, WL gate, BLB
    main = positions["read_right"] + DIFF_SPACE
    positions["main_left"] = main
    positions["bl"] = main + END
    positions["wl_left"] = positions["bl"] + 0.085 + GATE_CONTACT + 0.075
    positions["q"] = positions["wl_left"] + 0.075 + GATE_CONTACT + 0.085
    positions["qb_gate"] = positions["q"] + 0.085 + GATE_CONTACT + 0.15
    positions["middle"] = positions["qb_gate"] + 0.15 + GATE_CONTACT + 0.085
    positions["q_gate"] = positions["middle"] + 0.085 + GATE_CONTACT + 0.15
    positions["qb"] = positions["q_gate"] + 0.15 + GATE_CONTACT + 0.085
    positions["wl_right"] = positions["qb"] + 0.085 + GATE_CONTACT + 0.075
    positions["blb"] = positions["wl_right"] + 0.075 + GATE_CONTACT + 0.085
    positions["main_right"] = positions["blb"] + END
    return positions


def cell_tile(layout):
    cell = layout.create_cell("bearf_cell_tile")
    draw = Drawing(layout, cell)
    place = column_positions()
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
    # The tap stops short of the sides so that the psdm over it encloses it by the kit's 0.125 um.
    draw.box(TAP, TAP_END, -TAP_HALF, width - TAP_END, TAP_HALF)
    draw.box(LI, 0, -0.165, width, 0.165)
    draw.box(MET1, 0, -RAIL_HALF, width, RAIL_HALF)

    # Draw the well tap and VDD rail on the top edge
    # The tap stops 0.2 um short of the sides so that the n-well encloses it.
    draw.box(TAP, 0.2, height - TAP_HALF, width - 0.2, height + TAP_HALF)
    draw.box(LI, 0, height - 0.165, width, height + 0.165)
    draw.box(MET1, 0, height - RAIL_HALF, width, height + RAIL_HALF)

    # Contact both taps and rails at eight places
    count = 8
    for k in range(count):
        x = round((0.45 + k * (width - 0.9) / (count - 1)) * 200) / 200
        for y in (0.0, height):
            draw.square(LICON, x, y, CONTACT)
            draw.mcon(x, y)

    # Draw the word lines and the VDDA rail
    draw.box(MET1, 0, RWL_LINE[0], width, RWL_LINE[1])
    draw.box(MET1, 0, WL_LINE[0], width, WL_LINE[1])
    draw.box(MET1, 0, VDDA_LINE[0], width, VDDA_LINE[1])

    # Draw the diffusions
    draw.box(DIFF, place["read_left"], READ_DIFF[0], place["read_right"], READ_DIFF[1])
    draw.box(DIFF, place["main_left"], MAIN_DIFF[0], place["main_right"], MAIN_DIFF[1])
    draw.box(DIFF, place["vdda_read"] - 0.145, PDIFF[0], place["x"] + 0.145, PDIFF[1])
    draw.box(DIFF, place["q"] - 0.145, PDIFF[0], place["qb"] + 0.145, PDIFF[1])

    # Draw the read gates and their RWL bar
    rwl_mid = sum(RWL_LINE) / 2
    bar_bottom = rwl_mid - 0.135
    bar_top = rwl_mid + 0.135
    draw.gate(place["access_gate"], 0.15, bar_bottom, PDIFF[1] + 0.13)
    draw.gate(place["foot_gate"], 0.15, bar_bottom, READ_DIFF[1] + 0.13)
    draw.gate(place["data_gate"], 0.15, READ_DIFF[0] - 0.13, Q_TRACK)
    draw.box(POLY, place["access_gate"] - 0.075, bar_bottom, place["foot_gate"] + 0.075, bar_top)
    rwl_contact = round((place["access_gate"] + place["foot_gate"]) * 100) / 200
    draw.poly_contact(rwl_contact, rwl_mid, wide=True)
    draw.mcon(rwl_contact, rwl_mid)

    # Draw the latch gates, each pass gate contacted down to the WL line
    wl_mid = sum(WL_LINE) / 2
    draw.gate(place["qb_gate"], 0.3, MAIN_DIFF[0] - 0.13, PDIFF[1] + 0.13)
    draw.gate(place["q_gate"], 0.3, MAIN_DIFF[0] - 0.13, PDIFF[1] + 0.13)
    for name in ("wl_left", "wl_right"):
        draw.gate(place[name], 0.15, wl_mid, MAIN_DIFF[1] + 0.13)
        draw.poly_contact(place[name], wl_mid)
        draw.mcon(place[name], wl_mid)

    # Draw the cross-coupling contacts, q on the lower track and qb on the upper
    # Each latch gate contact sits 0.05 um off its gate towards the middle, and the data gate
    # contact 0.34 um right of x, so that their li clears the q, qb and x straps.
    draw.poly_contact(place["q_gate"] - 0.05, Q_TRACK, npc=False)
    draw.poly_contact(place["qb_gate"] + 0.05, QB_TRACK, npc=False)
    draw.poly_contact(place["data_contact"], Q_TRACK, npc=False)
    draw.box(NPC, place["data_contact"] - NPC_REACH, Q_TRACK - NPC_REACH, place["q_gate"] + 0.14, QB_TRACK + NPC_REACH)

    # Draw the diffusion contacts
    for name in ("bl", "q", "middle", "qb", "blb"):
        draw.diff_contact(place[name], main_mid)
    for name in ("rbl", "x", "read_vss"):
        draw.diff_contact(place[name], read_mid)
    for name in ("vdda_read", "x", "q", "middle", "qb"):
        draw.diff_contact(place[name], pdiff_mid)

    # Route q and qb in li
    draw.box(LI, place["q"] - 0.085, main_mid, place["q"] + 0.085, pdiff_mid)
    draw.box(LI, place["qb"] - 0.085, main_mid, place["qb"] + 0.085, pdiff_mid)
    draw.box(LI, place["x"] - 0.085, read_mid, place["x"] + 0.085, pdiff_mid)
    draw.box(LI, place["data_contact"], Q_TRACK - 0.085, place["q_gate"] - 0.05, Q_TRACK + 0.085)
    draw.box(LI, place["qb_gate"] + 0.05, QB_TRACK - 0.085, place["qb"], QB_TRACK + 0.085)

    # Tie the pull-down and read sources to the VSS tap in li
    draw.box(LI, place["middle"] - 0.085, 0, place["middle"] + 0.085, main_mid)
    draw.box(LI, place["read_vss"] - 0.085, 0, place["read_vss"] + 0.085, read_mid)

    # Tie the latch and read pfet sources to VDDA
    for name in ("vdda_read", "middle"):
        draw.mcon(place[name], pdiff_mid)

    # Drop the bit lines to met2
    for name, y in (("rbl", read_mid), ("bl", main_mid), ("blb", main_mid)):
        draw.mcon(place[name], y)
        draw.via_pad(place[name], y)
        draw.box(MET2, place[name] - MET2_WIDTH / 2, 0, place[name] + MET2_WIDTH / 2, height)

    # Run the supply straps on met2
    for x, y in ((VSS_TRACK, 0.0), (VDDA_TRACK, pdiff_mid), (VDD_TRACK, height)):
        draw.box(MET2, x - MET2_WIDTH / 2, -0.16, x + MET2_WIDTH / 2, height + 0.16)
        draw.square(VIA, x, y, 0.15)
    return cell


def stack_rows(top, tile):
    draw = Drawing(top.layout(), top)
    place = column_positions()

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
    for name, x in (("BL", place["bl"]), ("BLB", place["blb"]), ("VSS", VSS_TRACK), ("VDDA", VDDA_TRACK), ("VDD", VDD_TRACK)):
        draw.label(MET2, name, x, stack_top - 1.0)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bearf_column")
    draw = Drawing(layout, top)
    place = column_positions()

    # Draw one bit cell tile and stack it
    print("draw_column: drawing the bit cell tile")
    tile = cell_tile(layout)
    stack_rows(top, tile)

    # Place the sense tile under the stack, mirrored so that its RBL lies under the column's
    print("draw_column: placing the sense tile")
    sense, pins = sense_tile.sense_tile(layout)
    sense_box = sense.dbbox()
    origin_x = place["rbl"] + pins["RBL"][0]
    origin_y = -SENSE_GAP - sense_box.top
    top.insert(db.CellInstArray(sense.cell_index(), db.Trans(db.Trans.M90, db.Vector(nm(origin_x), nm(origin_y)))))

    def placed(name):
        x, y, layer = pins[name]
        return origin_x - x, origin_y + y, layer

    # Join RBL and VDD straight down to the tile
    draw.box(MET2, place["rbl"] - MET2_WIDTH / 2, -SENSE_GAP - 0.3, place["rbl"] + MET2_WIDTH / 2, 0)
    vdd_y = placed("VDD")[1]
    draw.box(MET2, VDD_TRACK - MET2_WIDTH / 2, vdd_y - 0.16, VDD_TRACK + MET2_WIDTH / 2, 0)
    draw.square(VIA, VDD_TRACK, vdd_y, 0.15)

    # Join VSS down the tile's right side to the bottom edge, clear of its VDD side strap
    right = origin_x - sense_box.left
    vss_y = placed("VSS")[1]
    strap = (right + 0.2, right + 0.5)
    draw.box(MET1, TILE_WIDTH - 0.1, -RAIL_HALF, strap[1], RAIL_HALF)
    draw.box(MET1, strap[0], vss_y - 0.24, strap[1], RAIL_HALF)
    draw.box(MET1, right - 0.2, vss_y - 0.24, strap[1], vss_y + 0.2)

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
