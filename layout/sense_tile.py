# BEARF sense amplifier tile

import math
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# Device sizes of the sense amplifier's netlist and of the column's precharge
# pfet: kind, w over all fingers, l (um), fingers
DEVICES = {
    "xiso_r": ("pfet", 1.68, 0.15, 2),
    "xiso_v": ("pfet", 1.68, 0.15, 2),
    "xsi_p": ("pfet", 1.68, 0.15, 2),
    "xsi_n": ("nfet", 0.64, 0.15, 1),
    "xsd_p": ("pfet", 1.68, 0.7, 2),
    "xsd_n": ("nfet", 0.84, 0.15, 2),
    "xlp_s": ("pfet", 1.5, 0.3, 2),
    "xlp_b": ("pfet", 1.5, 0.3, 2),
    "xln_s": ("nfet", 2.0, 0.3, 2),
    "xln_b": ("nfet", 2.0, 0.3, 2),
    "xtop": ("pfet", 2.0, 0.18, 4),
    "xfoot": ("nfet", 2.0, 0.15, 4),
    "xo_p1": ("pfet", 0.84, 0.15, 1),
    "xo_p2": ("pfet", 0.84, 0.15, 1),
    "xo_n1": ("nfet", 0.42, 0.15, 1),
    "xo_n2": ("nfet", 0.42, 0.15, 1),
    "xb_p1": ("pfet", 0.84, 0.15, 1),
    "xb_p2": ("pfet", 0.84, 0.15, 1),
    "xb_n1": ("nfet", 0.42, 0.15, 1),
    "xb_n2": ("nfet", 0.42, 0.15, 1),
    "xpre": ("pfet", 1.0, 0.15, 1),
}

# Only w and l may change freely, the floorplan fixes these finger counts.
FLOORPLAN_FINGERS = {
    "xiso_r": (2,), "xiso_v": (2,), "xsi_p": (2,), "xsi_n": (1,), "xsd_p": (1, 2), "xsd_n": (1, 2),
    "xlp_s": (2,), "xlp_b": (2,), "xln_s": (2,), "xln_b": (2,), "xtop": (4,), "xfoot": (4,),
    "xo_p1": (1,), "xo_p2": (1,), "xo_n1": (1,), "xo_n2": (1,),
    "xb_p1": (1,), "xb_p2": (1,), "xb_n1": (1,), "xb_n2": (1,), "xpre": (1,),
}

# GDS layers of sky130A (layer, datatype)
LAYERS = {
    "nwell": kit.NWELL, "diff": kit.DIFF, "tap": kit.TAP, "poly": kit.POLY, "licon": kit.LICON,
    "li": kit.LI, "mcon": kit.MCON, "met1": kit.MET1, "via": kit.VIA, "met2": kit.MET2,
    "nsdm": kit.NSDM, "psdm": kit.PSDM, "npc": kit.NPC, "boundary": kit.BOUNDARY,
}
LABELS = {"li": kit.LABEL[kit.LI], "met1": kit.LABEL[kit.MET1], "met2": kit.LABEL[kit.MET2]}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16)}

# Rule values used below (um)
GRID = 0.005
CUT = 0.17                # licon and mcon
VIA = 0.15
END = 0.285               # diffusion end: 0.06 enclosure, contact, 0.055 to gate
MID = 0.28                # contact between two gates
GAP = 0.27                # diffusion to diffusion
ENDCAP = 0.13
PC_N = 0.19               # poly contact to n diffusion
PC_P = 0.235              # poly contact to p diffusion
PCOFF_N = PC_N + CUT / 2  # diffusion edge to a poly contact's centre
PCOFF_P = PC_P + CUT / 2
STAGGER = 0.54            # between two levels of poly contacts
TRACK = 0.26              # met1 and met2 width, enough to hold a via
PITCH = 0.40

# Tile width and second metal columns, x from the tile's centre
WIDTH = 6.0
CENTER = WIDTH / 2
HALF = WIDTH / 2
X_S, X_SB = -0.4, 0.4
X_TWIN = 0.8              # top or foot, once on each side
X_SHIELD = 1.2
X_OUT, X_OUTB = -1.6, 1.6
X_RBL = 1.6
X_SAEB, X_VREF = -2.0, 2.0
X_SAE, X_PRE = -2.4, 2.4
X_CENTRE = 0.0            # saeb above the output rows, sae_d below


def snap(value):
    return int(round(value / GRID)) * int(round(GRID * 1000))


class Canvas:
    """Shapes of one cell, merged per layer, in um from the tile's centre line."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.regions = {name: db.Region() for name in LAYERS}
        self.npc = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.regions[layer].insert(db.Box(snap(x1 + CENTER), snap(y1), snap(x2 + CENTER), snap(y2)))

    def centered(self, layer, x, y, half_x, half_y):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    # Draw cuts with their landing pads
    def mcon(self, x, y):
        self.centered("mcon", x, y, CUT / 2, CUT / 2)
        self.centered("li", x, y, CUT / 2, CUT / 2)
        self.centered("met1", x, y, 0.145, 0.115)

    def via(self, x, y):
        self.centered("via", x, y, VIA / 2, VIA / 2)
        self.centered("met1", x, y, 0.16, 0.13)
        self.centered("met2", x, y, 0.13, 0.16)

    def hline(self, layer, y, x1, x2, width=TRACK):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=TRACK):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    # Draw a poly contact: pad, cut, local interconnect and nitride opening
    def poly_contact(self, x, y, pad_x=0.135):
        self.centered("licon", x, y, CUT / 2, CUT / 2)
        self.centered("poly", x, y, pad_x, 0.165)
        self.centered("li", x, y, 0.165, 0.085)
        self.npc.append(db.Box(snap(x + CENTER - 0.185), snap(y - 0.185), snap(x + CENTER + 0.185), snap(y + 0.185)))

    def commit(self):
        # Join nitride openings closer than their minimum spacing into one box
        boxes = list(self.npc)
        joined = True
        while joined:
            joined = False
            for i in range(len(boxes)):
                for j in range(i + 1, len(boxes)):
                    a, b = boxes[i], boxes[j]
                    dx = max(0, max(a.left, b.left) - min(a.right, b.right))
                    dy = max(0, max(a.bottom, b.bottom) - min(a.top, b.top))
                    if math.hypot(dx, dy) < 270:
                        boxes[i] = a + b
                        del boxes[j]
                        joined = True
                        break
                if joined:
                    break
        for item in boxes:
            self.regions["npc"].insert(item)
        for name, region in self.regions.items():
            self.cell.shapes(self.index[name]).insert(region.merged())


class Island:
    """One diffusion strip: contacts and gates from left to right."""

    def __init__(self, canvas, kind, x0, y0, width, items):
        self.canvas = canvas
        self.y0 = y0
        self.y1 = y0 + width
        self.width = width
        self.contacts = []
        self.gates = []
        x = x0
        for number, item in enumerate(items):
            if isinstance(item, tuple):
                net, length = item
                self.gates.append((net, x, x + length))
                x += length
            else:
                edge = number == 0 or number == len(items) - 1
                span = END if edge else MID
                if number == 0:
                    centre = x + 0.06 + CUT / 2
                elif edge:
                    centre = x + span - 0.06 - CUT / 2
                else:
                    centre = x + span / 2
                self.contacts.append((item, centre))
                x += span
        canvas.box("diff", x0, y0, x, self.y1)
        for net, left, right in self.gates:
            canvas.box("poly", left, y0 - ENDCAP, right, self.y1 + ENDCAP)

        # Place the contact cuts of each source and drain
        count = max(1, int((width - 0.12 + 0.17) / 0.34 + 1e-6))
        span = count * CUT + (count - 1) * CUT
        self.cut_low = y0 + (width - span) / 2
        self.cut_high = self.cut_low + span
        for net, centre in self.contacts:
            if net is None:
                continue
            for k in range(count):
                low = self.cut_low + k * 2 * CUT
                canvas.box("licon", centre - CUT / 2, low, centre + CUT / 2, low + CUT)
            canvas.box("li", centre - CUT / 2, self.cut_low - 0.08, centre + CUT / 2, self.cut_high + 0.08)

    @property
    def middle(self):
        return (self.y0 + self.y1) / 2

    def contact(self, index):
        return self.contacts[index][1]

    def gate(self, index):
        net, left, right = self.gates[index]
        return (left + right) / 2

    def gate_length(self, index):
        net, left, right = self.gates[index]
        return right - left

    # Run a contact column's local interconnect up or down to y
    def column(self, index, y):
        centre = self.contact(index)
        self.canvas.box("li", centre - CUT / 2, self.middle, centre + CUT / 2, y)

    # Run a gate's poly up or down to y
    def extend(self, index, y):
        net, left, right = self.gates[index]
        edge = self.y1 if y > self.y1 else self.y0
        self.canvas.box("poly", left, edge, right, y)

    def gate_contact(self, index, y, x=None):
        self.extend(index, y)
        length = self.gate_length(index)
        centre = self.gate(index) if x is None else x
        self.canvas.poly_contact(centre, y, pad_x=max(0.135, length / 2))
        if x is not None:
            net, left, right = self.gates[index]
            self.canvas.box("poly", min(left, x - 0.135), y - 0.165, max(right, x + 0.135), y + 0.165)
        return centre


def finger(name):
    """Width of one finger, and length."""
    kind, width, length, fingers = DEVICES[name]
    return width / fingers, length


def island_length(items):
    """Length of an island from its items."""
    total = 0.0
    for number, item in enumerate(items):
        if isinstance(item, tuple):
            total += item[1]
        else:
            total += END if number in (0, len(items) - 1) else MID
    return total


SWAP = {"s": "sb", "sb": "s", "OUT": "OUTB", "OUTB": "OUT"}


def twin(items):
    """The mirror image of an island, with each side's nets exchanged."""
    result = []
    for item in reversed(items):
        if isinstance(item, tuple):
            result.append((SWAP.get(item[0], item[0]), item[1]))
        else:
            result.append(SWAP.get(item, item))
    return result


def split_finger(canvas, kind, name, supply, net, gate_net, y0, facing, pcoff):
    """Half of the top or foot device, two fingers on one side of its quad.

    The shared net sits in the middle and goes to the twin columns, the gates
    meet in one contact at x = 0 on the side away from the quad.
    """
    width, length = finger(name)
    items = [supply, (gate_net, length), net, (gate_net, length), supply]
    island = Island(canvas, kind, -island_length(items) / 2, y0, width, items)
    pc = island.y0 - pcoff if facing > 0 else island.y1 + pcoff
    for index in (0, 1):
        island.extend(index, pc)
    canvas.box("poly", island.gates[0][1], pc - 0.165, island.gates[1][2], pc + 0.165)
    canvas.poly_contact(0, pc)
    canvas.mcon(0, pc)
    bar = island.middle
    canvas.mcon(0, bar)
    canvas.hline("met1", bar, -X_TWIN - 0.16, X_TWIN + 0.16)
    for column in (-X_TWIN, X_TWIN):
        canvas.via(column, bar)
    return island, pc, bar


def driver(name, supply):
    """The foot driver's island, one or two fingers, with its gates centred on x = 0."""
    width, length = finger(name)
    if DEVICES[name][3] == 2:
        items = [supply, ("saeb", length), "sae_d", ("saeb", length), supply]
    else:
        items = [supply, ("saeb", length), "sae_d"]
    x0 = -END - (MID + 2 * length if DEVICES[name][3] == 2 else length) / 2
    half = max(-x0, island_length(items) + x0)
    return items, x0, half


def comb(canvas, dummy, y, side):
    """Tie a dummy's gate, source and drain together and to the side strap."""
    for index in (0, 1):
        dummy.column(index, y)
    dummy.gate_contact(0, y)
    canvas.box("li", dummy.contact(0) - CUT / 2, y - CUT / 2, dummy.contact(1) + CUT / 2, y + CUT / 2)
    outer = dummy.contact(1) if side > 0 else dummy.contact(0)
    canvas.mcon(outer, y)
    canvas.hline("met1", y, outer, side * HALF)


def quad(canvas, kind, name, middle_net, y_b0, pcoff, dummy_net):
    """Draw a cross-coupled pair as two rows, A B over B A, with dummies at both ends.

    Row a holds s A middle B sb and row b sb B middle A s, so that each device's
    two fingers lie on a diagonal and s and sb are mirror images about the
    line between the rows.
    """
    width, length = finger(name)
    row_a_items = ["s", ("sb", length), middle_net, ("s", length), "sb"]
    row_b_items = ["sb", ("s", length), middle_net, ("sb", length), "s"]
    x_s, x_sb, x_twin, stagger = X_S, X_SB, X_TWIN, STAGGER
    x0 = -island_length(row_a_items) / 2
    row_b = Island(canvas, kind, x0, y_b0, width, row_b_items)
    s_b = row_b.y1 + pcoff
    sb_a = s_b + stagger
    row_a = Island(canvas, kind, x0, sb_a + pcoff, width, row_a_items)
    s_a = row_a.y1 + pcoff
    sb_b = row_b.y0 - pcoff

    # Join the diagonal halves of s above row a and in the middle band
    row_a.column(0, s_a)
    canvas.mcon(row_a.contact(0), s_a)
    row_a.gate_contact(1, s_a)
    canvas.mcon(row_a.gate(1), s_a)
    canvas.hline("met1", s_a, row_a.contact(0) - 0.145, row_a.gate(1) + 0.145)
    canvas.via(x_s, s_a)
    row_b.column(2, s_b)
    canvas.mcon(row_b.contact(2), s_b)
    row_b.gate_contact(0, s_b)
    canvas.mcon(row_b.gate(0), s_b)
    canvas.hline("met1", s_b, min(x_s - 0.16, row_b.gate(0) - 0.145), row_b.contact(2) + 0.145)
    canvas.via(x_s, s_b)

    # Join the diagonal halves of sb in the middle band and below row b
    row_a.column(2, sb_a)
    canvas.mcon(row_a.contact(2), sb_a)
    row_a.gate_contact(0, sb_a)
    canvas.mcon(row_a.gate(0), sb_a)
    canvas.hline("met1", sb_a, row_a.gate(0) - 0.145, max(x_sb + 0.16, row_a.contact(2) + 0.145))
    canvas.via(x_sb, sb_a)
    row_b.column(0, sb_b)
    canvas.mcon(row_b.contact(0), sb_b)
    row_b.gate_contact(1, sb_b)
    canvas.mcon(row_b.gate(1), sb_b)
    canvas.hline("met1", sb_b, row_b.contact(0) - 0.145, max(x_sb + 0.16, row_b.gate(1) + 0.145))
    canvas.via(x_sb, sb_b)

    # Carry the common source to the twin columns
    for row in (row_a, row_b):
        canvas.mcon(0, row.middle)
        canvas.hline("met1", row.middle, -x_twin - 0.16, x_twin + 0.16)
        for x in (-x_twin, x_twin):
            canvas.via(x, row.middle)

    # Place the dummies and tie them to the side straps in the middle band
    dummy_items = [dummy_net, (dummy_net, length), dummy_net]
    middle = (row_b.y1 + row_a.y0) / 2
    for side in (-1, 1):
        start = -x0 + GAP if side > 0 else x0 - GAP - island_length(dummy_items)
        upper = Island(canvas, kind, start, row_a.y0, width, dummy_items)
        lower = Island(canvas, kind, start, row_b.y0, width, dummy_items)
        upper.extend(0, middle)
        for index in (0, 1):
            upper.column(index, middle)
            lower.column(index, middle)
        comb(canvas, lower, middle, side)
    return {
        "s_high": s_a, "s_low": s_b, "sb_high": sb_a, "sb_low": sb_b,
        "comb": middle, "bottom": row_b.y0, "top": row_a.y1,
    }


def output_row(canvas, islands, first, second):
    """Wire the output gates and the foot driver of one row: saeb nearest, s and sb farther."""
    left, centre, right = islands

    # Join every saeb gate on the nearer level
    left_saeb = [i for i, gate in enumerate(left.gates) if gate[0] == "saeb"][0]
    right_saeb = [i for i, gate in enumerate(right.gates) if gate[0] == "saeb"][0]
    left.gate_contact(left_saeb, first)
    right.gate_contact(right_saeb, first)
    for index in range(len(centre.gates)):
        centre.extend(index, first)
    canvas.box("poly", centre.gates[0][1], first - 0.165, centre.gates[-1][2], first + 0.165)
    canvas.poly_contact(0, first)
    for x in (left.gate(left_saeb), 0, right.gate(right_saeb)):
        canvas.mcon(x, first)
    canvas.hline("met1", first, X_SAEB - 0.16, right.gate(right_saeb) + 0.145)
    canvas.via(X_SAEB, first)

    # Take s and sb from the farther level to their columns
    for island, net, column in ((left, "s", X_S), (right, "sb", X_SB)):
        index = [i for i, gate in enumerate(island.gates) if gate[0] == net][0]
        x = island.gate_contact(index, second)
        canvas.mcon(x, second)
        canvas.hline("met1", second, min(x, column) - 0.16, max(x, column) + 0.16)
        canvas.via(column, second)

    # Take the outputs and sae_d to their columns
    for island, net, column in ((left, "OUT", X_OUT), (right, "OUTB", X_OUTB)):
        x = [centre_x for name, centre_x in island.contacts if name == net][0]
        canvas.mcon(x, island.middle)
        canvas.hline("met1", island.middle, min(x, column) - 0.16, max(x, column) + 0.16)
        canvas.via(column, island.middle)
    canvas.mcon(centre.contact(1), centre.middle)
    canvas.hline("met1", centre.middle, min(centre.contact(1), X_CENTRE) - 0.16,
                 max(centre.contact(1), X_CENTRE) + 0.16)
    canvas.via(X_CENTRE, centre.middle)


def sense_tile(layout):
    """Draw bearf_sense_tile; return the cell and each port's label point (x, y, layer)."""

    # Check the finger counts that the floorplan is built on
    for name, fingers in FLOORPLAN_FINGERS.items():
        if DEVICES[name][3] not in fingers:
            raise ValueError(f"{name} needs {' or '.join(map(str, fingers))} fingers in this floorplan")
    cell = layout.create_cell("bearf_sense_tile")
    canvas = Canvas(layout, cell)
    box = canvas.box

    # Draw the bottom VSS rail over a substrate tap
    box("met1", -HALF, 0, HALF, 0.48)
    box("tap", -HALF + 0.2, 0.125, HALF - 0.2, 0.535)
    box("psdm", -HALF, 0, HALF, 0.66)
    box("li", -HALF + 0.2, 0.245, HALF - 0.2, 0.415)
    taps_x = [-HALF + 0.4 + 0.4 * k for k in range(int((WIDTH - 0.8) / 0.4) + 1)]
    for x in taps_x:
        box("licon", x - CUT / 2, 0.245, x + CUT / 2, 0.415)
        canvas.mcon(x, 0.33)
    rail_li_top = 0.415
    print("drew VSS rail")

    # Place the lower finger of the foot device and the SAE inverter's nfet
    y1 = 1.15
    foot_low, sae_d_low, foot_bar = split_finger(
        canvas, "n", "xfoot", "VSS", "foot", "sae_d", y1, 1, PCOFF_N)
    canvas.via(X_CENTRE, sae_d_low)
    for index in (0, 2):
        foot_low.column(index, rail_li_top - 0.05)

    width, length = finger("xsi_n")
    items = ["VSS", ("SAE", length), "saeb"]
    inverter_n = Island(canvas, "n", X_SAE - length / 2 - END, y1, width, items)
    inverter_n.column(0, rail_li_top - 0.05)
    canvas.mcon(inverter_n.contact(1), inverter_n.middle)
    canvas.hline("met1", inverter_n.middle, inverter_n.contact(1) - 0.145, X_SAEB + 0.16)
    canvas.via(X_SAEB, inverter_n.middle)
    pc = inverter_n.y1 + PCOFF_N
    inverter_n.gate_contact(0, pc)
    canvas.mcon(X_SAE, pc)
    canvas.via(X_SAE, pc)
    n1_top = max(foot_low.y1, inverter_n.y1)
    print(f"drew lower foot finger at y = {y1:.2f}")

    # Place the latch nfets as a cross-coupled quad with dummies
    y_b0 = max(n1_top + ENDCAP + 0.21 + 0.165 + PCOFF_N, n1_top + 0.02 + 0.17 + 0.085 + PCOFF_N,
               foot_bar + 0.16 + 0.14 + 0.13 + PCOFF_N)
    quad_n = quad(canvas, "n", "xln_s", "foot", y_b0, PCOFF_N, "VSS")
    print(f"drew latch nfets at y = {quad_n['bottom']:.2f} to {quad_n['top']:.2f}")

    # Place the upper finger of the foot device as the mirror image of the lower one
    foot_high, sae_d_high, foot_bar_high = split_finger(
        canvas, "n", "xfoot", "VSS", "foot", "sae_d", quad_n["top"] + quad_n["bottom"] - n1_top, -1,
        PCOFF_N)
    canvas.via(X_CENTRE, sae_d_high)
    vss_track = sae_d_high + PITCH
    for index in (0, 2):
        foot_high.column(index, vss_track)
        canvas.mcon(foot_high.contact(index), vss_track)
    canvas.hline("met1", vss_track, -HALF, HALF)
    print(f"drew upper foot finger at y = {foot_high.y0:.2f}")

    # Place the output nfets and the foot driver's nfet
    width_out, length_out = finger("xo_n1")
    width_sd, length_sd = finger("xsd_n")
    left_items = ["VSS", ("saeb", length_out), "OUT", ("s", length_out), "VSS"]
    centre_items, centre_x0, half_centre = driver("xsd_n", "VSS")
    x_left = -half_centre - GAP - island_length(left_items)
    y3 = max(sae_d_high + 0.13 + 0.14 + 0.13, vss_track + 0.13 + 0.14 + 0.13) + STAGGER + PCOFF_N
    outputs_n = [
        Island(canvas, "n", x_left, y3, width_out, left_items),
        Island(canvas, "n", centre_x0, y3, width_sd, centre_items),
        Island(canvas, "n", -x_left - island_length(left_items), y3, width_out, twin(left_items)),
    ]
    n3_top = max(island.y1 for island in outputs_n)
    first = y3 - PCOFF_N
    second = first - STAGGER
    output_row(canvas, outputs_n, first, second)
    print(f"drew output nfets at y = {y3:.2f}, gate contacts at {first:.2f} and {second:.2f}")

    # Draw the VSS and VDD rails between the wells
    tap_low = n3_top + 0.27
    box("tap", -HALF + 0.2, tap_low, HALF - 0.2, tap_low + 0.41)
    box("li", -HALF + 0.2, tap_low + 0.12, HALF - 0.2, tap_low + 0.29)
    for x in taps_x:
        box("licon", x - CUT / 2, tap_low + 0.12, x + CUT / 2, tap_low + 0.29)
        canvas.mcon(x, tap_low + 0.205)
    box("met1", -HALF, tap_low + 0.025, HALF, tap_low + 0.385)
    vss_mid_top = tap_low + 0.385
    implant_split = n3_top + 0.13
    box("psdm", -HALF, implant_split, HALF, tap_low + 0.41 + 0.125)
    for island in outputs_n:
        for index, (net, centre) in enumerate(island.contacts):
            if net == "VSS":
                island.column(index, tap_low + 0.29 - 0.05)
    nwell_low = tap_low + 0.41 + 0.13
    ntap_low = nwell_low + 0.18
    box("tap", -HALF + 0.2, ntap_low, HALF - 0.2, ntap_low + 0.41)
    box("nsdm", -HALF, ntap_low - 0.125, HALF, ntap_low + 0.41 + 0.135)
    box("li", -HALF + 0.2, ntap_low + 0.12, HALF - 0.2, ntap_low + 0.29)
    for x in taps_x:
        box("licon", x - CUT / 2, ntap_low + 0.12, x + CUT / 2, ntap_low + 0.29)
        canvas.mcon(x, ntap_low + 0.205)
    box("met1", -HALF, ntap_low + 0.025, HALF, ntap_low + 0.385)
    vdd_mid_low = ntap_low + 0.025
    box("nsdm", -HALF, y1 - 0.125, HALF, implant_split)
    print(f"drew rails between the wells at y = {tap_low:.2f} and {ntap_low:.2f}")

    # Place the output pfets and the foot driver's pfet
    width_out, length_out = finger("xo_p1")
    width_sd, length_sd = finger("xsd_p")
    left_items = ["OUT", ("saeb", length_out), None, ("s", length_out), "VDD"]
    centre_items, centre_x0, half_centre = driver("xsd_p", "VDD")
    x_left = -half_centre - GAP - island_length(left_items)
    p3_low = ntap_low + 0.41 + 0.27
    p3_top = p3_low + max(width_out, width_sd)
    outputs_p = [
        Island(canvas, "p", x_left, p3_top - width_out, width_out, left_items),
        Island(canvas, "p", centre_x0, p3_top - width_sd, width_sd, centre_items),
        Island(canvas, "p", -x_left - island_length(left_items), p3_top - width_out, width_out, twin(left_items)),
    ]
    implant_p = min(island.y0 for island in outputs_p) - 0.135
    for island in outputs_p:
        for index, (net, centre) in enumerate(island.contacts):
            if net == "VDD":
                island.column(index, ntap_low + 0.12 + 0.05)
    first = p3_top + PCOFF_P
    second = first + STAGGER
    output_row(canvas, outputs_p, first, second)
    print(f"drew output pfets at y = {p3_low:.2f}, gate contacts at {first:.2f} and {second:.2f}")

    # Place the isolation pair in a row with dummies
    width, length = finger("xiso_r")
    outer_items = ["RBL", ("SAE", length), "s"]
    middle_items = ["sb", ("SAE", length), "VREF", ("SAE", length), "sb"]
    half_middle = island_length(middle_items) / 2
    y_iso = second + 0.13 + 0.14 + 0.13 + 0.72
    middle = Island(canvas, "p", -half_middle, y_iso, width, middle_items)
    outer_left = Island(canvas, "p", -half_middle - GAP - island_length(outer_items), y_iso, width, outer_items)
    outer_right = Island(canvas, "p", half_middle + GAP, y_iso, width, list(reversed(outer_items)))
    iso_pc = y_iso - PCOFF_P
    sb_track = y_iso - 0.72
    rbl_track = middle.y1 + PCOFF_P
    s_track = middle.y1 + 0.72

    # Join the four gates below the row and take SAE and VREF out on that level
    for island in (outer_left, middle, outer_right):
        for index in range(len(island.gates)):
            island.extend(index, iso_pc)
    box("poly", outer_left.gates[0][1], iso_pc - 0.165, outer_right.gates[0][2], iso_pc + 0.165)
    x_sae_pc = outer_left.gate(0)
    canvas.poly_contact(x_sae_pc, iso_pc)
    canvas.mcon(x_sae_pc, iso_pc)
    canvas.hline("met1", iso_pc, X_SAE - 0.16, x_sae_pc + 0.145)
    canvas.via(X_SAE, iso_pc)
    middle.column(1, iso_pc)
    canvas.mcon(0, iso_pc)
    canvas.hline("met1", iso_pc, -0.145, X_VREF + 0.16)
    canvas.via(X_VREF, iso_pc)

    # Join sb below the row, s and RBL above it, over equal spans for s and sb
    span = outer_right.contact(0)
    for index in (0, 2):
        middle.column(index, sb_track)
        canvas.mcon(middle.contact(index), sb_track)
    canvas.hline("met1", sb_track, -span - 0.145, span + 0.145)
    canvas.via(X_SB, sb_track)
    for island, index in ((outer_left, 1), (outer_right, 0)):
        island.column(index, s_track)
        canvas.mcon(island.contact(index), s_track)
    canvas.hline("met1", s_track, -span - 0.145, span + 0.145)
    canvas.via(X_S, s_track)
    for island, index in ((outer_left, 0), (outer_right, 1)):
        island.column(index, rbl_track)
        canvas.mcon(island.contact(index), rbl_track)
    canvas.hline("met1", rbl_track, outer_left.contact(0) - 0.145, X_RBL + 0.16)
    canvas.via(X_RBL, rbl_track)

    # Place the dummies at both ends
    for side in (-1, 1):
        x0 = half_middle + GAP + island_length(outer_items) + GAP
        dummy_items = ["VDD", ("VDD", length), "VDD"]
        x_start = x0 if side > 0 else -x0 - island_length(dummy_items)
        dummy = Island(canvas, "p", x_start, y_iso, width, dummy_items)
        comb(canvas, dummy, rbl_track, side)
    iso_top = middle.y1
    print(f"drew isolation pair at y = {y_iso:.2f}, tracks at {sb_track:.2f}, {iso_pc:.2f}, {rbl_track:.2f}, {s_track:.2f}")

    # Place the lower finger of the top device
    # Both halves keep the gate contact as far out as the top row needs it,
    # because the precharge and SAE inverter pfets there are wider.
    top_width = finger("xtop")[0]
    top_pcoff = PCOFF_P + max(finger("xpre")[0], finger("xsi_p")[0], top_width) - top_width
    y_low = s_track + 2 * PITCH + PITCH + top_pcoff
    top_low, saeb_low, top_bar_low = split_finger(
        canvas, "p", "xtop", "VDD", "top", "saeb", y_low, 1, top_pcoff)
    canvas.via(X_CENTRE, saeb_low)
    vdd_track = saeb_low - PITCH
    for index in (0, 2):
        top_low.column(index, vdd_track)
        canvas.mcon(top_low.contact(index), vdd_track)
    canvas.hline("met1", vdd_track, -HALF, HALF)
    print(f"drew lower top finger at y = {y_low:.2f}, VDD track at {vdd_track:.2f}")

    # Place the latch pfets as a cross-coupled quad with dummies
    # The quad keeps the same distance to the top device's fingers on both sides.
    spacing = PCOFF_P + 0.165 + 0.21 + ENDCAP
    quad_p = quad(canvas, "p", "xlp_s", "top", top_low.y1 + spacing, PCOFF_P, "VDD")
    print(f"drew latch pfets at y = {quad_p['bottom']:.2f} to {quad_p['top']:.2f}")

    # Place the upper finger of the top device, the SAE inverter's pfet and the precharge pfet
    y0 = quad_p["top"] + spacing
    top, pc_top, top_bar = split_finger(
        canvas, "p", "xtop", "VDD", "top", "saeb", y0, -1, top_pcoff)
    width, length = finger("xsi_p")
    items = ["VDD", ("SAE", length), "saeb", ("SAE", length), "VDD"]
    inverter_p = Island(canvas, "p", X_SAEB - island_length(items) / 2, y0, width, items)
    width, length = finger("xpre")
    items = ["VDD", ("PRE_N", length), "RBL"]
    precharge = Island(canvas, "p", 0.875, y0, width, items)
    p0_top = max(top.y1, inverter_p.y1, precharge.y1)
    pc = p0_top + PCOFF_P
    assert abs(pc - pc_top) < 1e-6, "the top row's gate contacts must share one level"

    # Join saeb from the top device, the centre column and the inverter's output
    link = pc + PITCH
    inverter_p.extend(0, pc)
    inverter_p.extend(1, pc)
    box("poly", inverter_p.gates[0][1], pc - 0.165, inverter_p.gates[1][2], pc + 0.165)
    canvas.via(X_CENTRE, pc)
    canvas.vline("met1", 0, pc, link)
    canvas.hline("met1", link, X_SAEB - 0.16, 0.13)
    canvas.via(X_SAEB, link)
    canvas.mcon(X_SAEB, inverter_p.middle)
    canvas.via(X_SAEB, inverter_p.middle)

    # Take SAE, PRE_N and RBL to their columns
    canvas.poly_contact(X_SAEB, pc)
    canvas.mcon(X_SAEB, pc)
    canvas.hline("met1", pc, X_SAE - 0.16, X_SAEB + 0.145)
    canvas.via(X_SAE, pc)
    precharge.gate_contact(0, pc, x=precharge.contact(1))
    canvas.mcon(precharge.contact(1), pc)
    canvas.hline("met1", pc, precharge.contact(1) - 0.145, X_PRE + 0.16)
    canvas.via(X_PRE, pc)
    canvas.mcon(precharge.contact(1), precharge.middle)
    canvas.hline("met1", precharge.middle, precharge.contact(1) - 0.145, X_RBL + 0.16)
    canvas.via(X_RBL, precharge.middle)
    print(f"drew top row at y = {y0:.2f}")

    # Draw the top VDD rail over an n-well tap
    # The tap sits 0.19 under the top edge so that the n-well encloses it there too.
    height = round(max(link + 0.13 + 0.14 + 0.54, pc + 0.085 + 0.19 + 0.6) / GRID) * GRID
    box("met1", -HALF, height - 0.54, HALF, height)
    box("tap", -HALF + 0.2, height - 0.6, HALF - 0.2, height - 0.19)
    box("nsdm", -HALF, height - 0.725, HALF, height)
    box("li", -HALF + 0.2, height - 0.48, HALF - 0.2, height - 0.31)
    for x in taps_x:
        box("licon", x - CUT / 2, height - 0.48, x + CUT / 2, height - 0.31)
        canvas.mcon(x, height - 0.395)
    for island in (top, inverter_p, precharge):
        for index, (net, centre) in enumerate(island.contacts):
            if net == "VDD":
                island.column(index, height - 0.48 + 0.05)
    box("psdm", -HALF, implant_p, HALF, height - 0.725)
    box("nwell", -HALF, nwell_low, HALF, height)
    print("drew VDD rail")

    # Draw the supply straps up the tile's sides
    for side in (-1, 1):
        box("met1", side * HALF, 0, side * (HALF - 0.3), vss_mid_top)
        box("met1", side * HALF, vdd_mid_low, side * (HALF - 0.3), height)

    # Give s and sb columns of the same span, so that each crosses the same wires
    low = min(quad_n["s_low"], quad_n["sb_low"]) - 0.16
    high = max(quad_p["s_high"], quad_p["sb_high"]) + 0.16
    canvas.vline("met2", X_S, low, high)
    canvas.vline("met2", X_SB, low, high)

    # Shield s and sb from the outer columns with supply wires, alike on both sides
    # The shields land on the rails, on the split fingers' supply tracks and on
    # the dummies' local interconnect.
    shields = (
        ([0.33, vss_track, tap_low + 0.205], quad_n["comb"]),
        ([ntap_low + 0.205, vdd_track], quad_p["comb"]),
    )
    for side in (-1, 1):
        x = side * X_SHIELD
        for tracks, comb_level in shields:
            levels = sorted(tracks + [comb_level])
            canvas.vline("met2", x, levels[0] - 0.16, levels[-1] + 0.16)
            canvas.mcon(x, comb_level)
            for y in levels:
                canvas.via(x, y)

    # Run the other second metal columns
    canvas.vline("met2", X_CENTRE, saeb_low - 0.16, pc + 0.16)
    for x in (-X_TWIN, X_TWIN):
        canvas.vline("met2", x, foot_bar - 0.16, foot_bar_high + 0.16)
        canvas.vline("met2", x, top_bar_low - 0.16, top_bar + 0.16)
    canvas.vline("met2", X_CENTRE, sae_d_low - 0.16, outputs_p[1].middle + 0.16)
    canvas.vline("met2", X_OUT, 0, outputs_p[0].middle + 0.16)
    canvas.vline("met2", X_OUTB, 0, outputs_p[2].middle + 0.16)
    canvas.vline("met2", X_SAEB, inverter_n.middle - 0.16, link + 0.16)
    canvas.vline("met2", X_SAE, 0, pc + 0.16)
    canvas.vline("met2", X_VREF, 0, iso_pc + 0.16)
    canvas.vline("met2", X_PRE, 0, pc + 0.16)
    canvas.vline("met2", X_RBL, rbl_track - 0.16, height)
    box("boundary", -HALF, 0, HALF, height)
    canvas.commit()
    print("drew second metal")

    # Collect the ports' label points
    pins = {
        "RBL": (X_RBL, height - 0.1, "met2"),
        "VREF": (X_VREF, 0.1, "met2"),
        "SAE": (X_SAE, 0.1, "met2"),
        "PRE_N": (X_PRE, 0.1, "met2"),
        "OUT": (X_OUT, 0.1, "met2"),
        "OUTB": (X_OUTB, 0.1, "met2"),
        "VDD": (0.0, height - 0.27, "met1"),
        "VSS": (0.0, 0.24, "met1"),
    }
    pins = {name: (round(x + CENTER, 3), round(y, 3), layer) for name, (x, y, layer) in pins.items()}
    print(f"tile is {WIDTH:.2f} x {height:.2f} um")
    return cell, pins


def check_sizes(schematic):
    """Compare the size table with the sense amplifier's netlist."""
    found = {}
    for line in Path(schematic).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x") or len(fields) < 6:
            continue
        values = dict(re.findall(r"\b(w|l)=([0-9.]+)", line.split("$")[0]))
        kind = "pfet" if "pfet_01v8" in fields[5] else "nfet"
        if "w" in values:
            found[fields[0]] = (kind, float(values["w"]), float(values["l"]))
    errors = []
    for name, (kind, width, length, fingers) in DEVICES.items():
        if name == "xpre":
            continue
        if name not in found:
            errors.append(f"{name} is not in {schematic}")
        elif found[name] != (kind, width, length) and not (
                found[name][0] == kind and math.isclose(found[name][1], width) and math.isclose(found[name][2], length)):
            errors.append(f"{name} is drawn as {kind} {width}/{length}, the netlist has "
                          f"{found[name][0]} {found[name][1]}/{found[name][2]}")
    for name in found:
        if name not in DEVICES:
            errors.append(f"{name} of the netlist is not drawn")
    return errors


if __name__ == "__main__":
    root = Path(__file__).resolve().parent.parent
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build" / "gds" / "bearf_sense_tile.gds"

    # Check the size table first
    errors = check_sizes(root / "cells" / "bearf_sense.spice")
    for error in errors:
        print("size mismatch:", error)
    if errors:
        sys.exit(1)
    print("size table matches the netlist")

    # Draw the tile and label its ports
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = sense_tile(layout)
    for name, (x, y, layer) in pins.items():
        point = db.Point(snap(x), snap(y))
        cell.shapes(layout.layer(*LABELS[layer])).insert(db.Text(name, db.Trans(point)))
        cell.shapes(layout.layer(*PINS[layer])).insert(db.Box(point, point).enlarged(snap(0.1), snap(0.1)))
        print(f"pin {name:6s} {x:7.3f} {y:7.3f} {layer}")
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"wrote {output}")
