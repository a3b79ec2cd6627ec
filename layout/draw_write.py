# BEARF write driver layout
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw_column import MET2_WIDTH  # noqa: E402
from kit import (  # noqa: E402
    BOUNDARY, CONTACT, DIFF, LI, LICON, MET1, MET2, NSDM, NWELL, POLY, PSDM, TAP, Drawing, nm,
)

# Outline at the column's pitch
WIDTH = 6.50
HEIGHT = 6.54

# Bit lines and supply straps on the column's met2 tracks, x from the left edge
BL_TRACK = 3.38
BLB_TRACK = 5.44
VSS_TRACK = 1.855
VDD_TRACK = 2.755

# Vertical plan: VSS rail, D and DB contacts, nfets, WEP, VDD rail, pfets, PRE_N, VSS rail
DATA_LEVEL = 0.82
NDIFF = (1.095, 3.095)
WEP_LEVEL = 3.45
WELL = (3.54, 5.61)
NTAP = (3.73, 4.14)
PDIFF = (4.415, 5.415)
PRE_LEVEL = 5.735

# Strip geometry (um)
END = 0.285
STACK = 0.21
GATE = 0.15
PAD = 0.27


class Strip:
    """A diffusion strip, left to right: an end contact (net name), a gate (its length),
    an uncontacted stack node (None) or an inner contact (net name, width)."""

    def __init__(self, draw, x0, y0, y1, items):
        self.draw = draw
        self.y0, self.y1 = y0, y1
        self.contacts = {}
        self.gates = []
        x = x0
        for number, item in enumerate(items):
            if isinstance(item, float):
                self.gates.append((x, x + item))
                x += item
            elif item is None:
                x += STACK
            elif isinstance(item, tuple):
                self.contacts[item[0]] = x + item[1] / 2
                x += item[1]
            else:
                self.contacts[item] = x + 0.06 + CONTACT / 2 if number == 0 else x + END - 0.06 - CONTACT / 2
                x += END
        self.x0, self.x1 = x0, x
        draw.box(DIFF, x0, y0, x, y1)
        for left, right in self.gates:
            draw.box(POLY, left, y0 - 0.13, right, y1 + 0.13)

        # Fill each source and drain with a column of cuts under one li strip
        count = int((y1 - y0 - 0.12 + CONTACT) / (2 * CONTACT) + 1e-6)
        span = (2 * count - 1) * CONTACT
        self.cut_low = y0 + (y1 - y0 - span) / 2
        self.cut_high = self.cut_low + span
        for centre in self.contacts.values():
            for k in range(count):
                low = self.cut_low + 2 * k * CONTACT
                draw.box(LICON, centre - CONTACT / 2, low, centre + CONTACT / 2, low + CONTACT)
            draw.box(LI, centre - CONTACT / 2, self.cut_low - 0.08, centre + CONTACT / 2, self.cut_high + 0.08)

    @property
    def middle(self):
        return (self.y0 + self.y1) / 2

    # Run a contact's li up or down to y
    def strap(self, net, y):
        x = self.contacts[net]
        self.draw.box(LI, x - CONTACT / 2, self.middle, x + CONTACT / 2, y)

    # Contact a gate at y, the poly pad flush with one gate edge
    def gate_contact(self, index, y, flush):
        left, right = self.gates[index]
        x = left + PAD / 2 if flush == "left" else right - PAD / 2
        edge = self.y1 if y > self.y1 else self.y0
        self.draw.box(POLY, left, edge, right, y)
        self.draw.poly_contact(x, y)
        self.draw.mcon(x, y)
        return x


def vss_rail(draw, edge, inward):
    # Draw the rail, its tap and its implant from the edge inwards
    # The li and implant reach the edge and the tap stops 0.145 um short of it, so that
    # the column's edge rail overlaps them and a tap 0.125 um inside the next block keeps 0.27 um.
    def box(layer, x0, x1, near, far):
        draw.box(layer, x0, edge + inward * near, x1, edge + inward * far)

    box(PSDM, 0, WIDTH, 0, 0.66)
    box(TAP, 0.2, WIDTH - 0.2, 0.145, 0.48)
    box(LI, 0.2, WIDTH - 0.2, 0, 0.46)
    box(MET1, 0, WIDTH, 0, 0.49)

    # Contact the tap every 0.4 um
    # The cuts keep clear of those that the column centres on its own edge: licon
    # 0.35 um and mcon 0.37 um from the edge.
    for k in range(int((WIDTH - 0.9) / 0.4) + 1):
        x = 0.45 + 0.4 * k
        draw.square(LICON, x, edge + inward * 0.35, CONTACT)
        draw.mcon(x, edge + inward * 0.37)


def rails(draw):
    # Draw the VSS rails on both edges
    vss_rail(draw, 0, 1)
    vss_rail(draw, HEIGHT, -1)

    # Draw the VDD rail over an n-well tap between the nfets and the pfets
    ntap_mid = sum(NTAP) / 2
    draw.box(NWELL, 0, WELL[0], WIDTH, WELL[1])
    draw.box(TAP, 0.2, NTAP[0], WIDTH - 0.2, NTAP[1])
    draw.box(LI, 0.2, ntap_mid - 0.085, WIDTH - 0.2, ntap_mid + 0.085)
    draw.box(MET1, 0, NTAP[0] + 0.025, WIDTH, NTAP[1] - 0.025)
    for k in range(int((WIDTH - 0.9) / 0.4) + 1):
        x = 0.45 + 0.4 * k
        draw.square(LICON, x, ntap_mid, CONTACT)
        draw.mcon(x, ntap_mid)

    # Fill the implants between the rails
    draw.box(NSDM, 0, 0.66, WIDTH, NTAP[1] + 0.125)
    draw.box(PSDM, 0, NTAP[1] + 0.125, WIDTH, HEIGHT - 0.66)
    draw.box(BOUNDARY, 0, 0, WIDTH, HEIGHT)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bearf_write")
    draw = Drawing(layout, top)
    x0 = BL_TRACK - 0.06 - CONTACT / 2
    x1 = BLB_TRACK + 0.06 + CONTACT / 2

    print("draw_write: drawing rails")
    rails(draw)

    # Place the nfet stacks in one strip: BL, WEP, stack, DB, VSS, D, stack, WEP, BLB
    middle = (x1 - x0) - 2 * (END + GATE + STACK + GATE)
    nfets = Strip(draw, x0, NDIFF[0], NDIFF[1],
                  ["BL", GATE, None, GATE, ("VSS", middle), GATE, None, GATE, "BLB"])
    print("draw_write: nfet strip %.3f to %.3f, VSS contact %.2f wide" % (nfets.x0, nfets.x1, middle))

    # Place the precharge pfets, one strip for each bit line
    pfet_width = END + GATE + END
    pfet_bl = Strip(draw, x0, PDIFF[0], PDIFF[1], ["BL", GATE, "VDD"])
    pfet_blb = Strip(draw, x1 - pfet_width, PDIFF[0], PDIFF[1], ["VDD", GATE, "BLB"])

    # Contact WEP above the nfets, D and DB below them
    # Each pad sits flush with the gate edge away from its neighbour gate, 0.21 um off.
    for index, flush in ((0, "right"), (3, "left")):
        nfets.gate_contact(index, WEP_LEVEL, flush)
    draw.box(MET1, 0, WEP_LEVEL - 0.145, WIDTH, WEP_LEVEL + 0.145)
    data = {}
    for name, index, flush in (("DB", 1, "left"), ("D", 2, "right")):
        x = nfets.gate_contact(index, DATA_LEVEL, flush)
        draw.via_pad(x, DATA_LEVEL)
        draw.box(MET2, x - MET2_WIDTH / 2, 0, x + MET2_WIDTH / 2, DATA_LEVEL)
        data[name] = x

    # Join the PRE_N gates over the pfets and contact them once in the middle
    bar_left = pfet_bl.gates[0][0]
    bar_right = pfet_blb.gates[0][1]
    for strip in (pfet_bl, pfet_blb):
        left, right = strip.gates[0]
        draw.box(POLY, left, strip.y1, right, PRE_LEVEL)
    draw.box(POLY, bar_left, PRE_LEVEL - 0.165, bar_right, PRE_LEVEL + 0.165)
    pre_x = nm((bar_left + bar_right) / 2) / 1000
    draw.poly_contact(pre_x, PRE_LEVEL, wide=True)
    draw.mcon(pre_x, PRE_LEVEL)
    draw.box(MET1, 0, PRE_LEVEL - 0.145, WIDTH, PRE_LEVEL + 0.145)

    # Tie the pfet sources to the VDD tap and the nfet source to the lower VSS tap in li
    pfet_bl.strap("VDD", sum(NTAP) / 2)
    pfet_blb.strap("VDD", sum(NTAP) / 2)
    nfets.strap("VSS", 0.3)

    # Join each bit line's drains on met2 and run it to the top edge
    for name, x in (("BL", BL_TRACK), ("BLB", BLB_TRACK)):
        for strip in (nfets, pfet_bl if name == "BL" else pfet_blb):
            draw.mcon(x, strip.middle)
            draw.via_pad(x, strip.middle)
        draw.box(MET2, x - MET2_WIDTH / 2, nfets.middle - 0.16, x + MET2_WIDTH / 2, HEIGHT)

    # Bring VDD up to the column's strap, and join both VSS rails on the column's VSS strap
    # The VSS strap stops short of the bottom edge, clear of whatever met2 leaves the block below.
    draw.box(MET2, VDD_TRACK - MET2_WIDTH / 2, sum(NTAP) / 2 - 0.16, VDD_TRACK + MET2_WIDTH / 2, HEIGHT)
    draw.via_pad(VDD_TRACK, sum(NTAP) / 2)
    draw.box(MET2, VSS_TRACK - MET2_WIDTH / 2, 0.17, VSS_TRACK + MET2_WIDTH / 2, HEIGHT)
    for y in (0.33, HEIGHT - 0.33):
        draw.via_pad(VSS_TRACK, y)

    # Label the ports
    draw.label(MET2, "BL", BL_TRACK, HEIGHT - 0.1)
    draw.label(MET2, "BLB", BLB_TRACK, HEIGHT - 0.1)
    draw.label(MET2, "D", data["D"], 0.1)
    draw.label(MET2, "DB", data["DB"], 0.1)
    draw.label(MET1, "WEP", 0.3, WEP_LEVEL)
    draw.label(MET1, "PRE_N", 0.3, PRE_LEVEL)
    draw.label(MET1, "VDD", 0.3, sum(NTAP) / 2)
    draw.label(MET1, "VSS", 0.3, HEIGHT - 0.2)

    # Write the GDS
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print("draw_write: wrote %s, %.2f x %.2f um" % (path, box.width(), box.height()))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bearf_write.gds")
