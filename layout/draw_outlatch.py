# BEARF output latch layout
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (  # noqa: E402
    CONTACT, DIFF, LI, LICON, MET1, MET2, NSDM, NWELL, POLY, PSDM, TAP, VIA, BOUNDARY, Drawing)

# Outline at the column's pitch
# VSS runs along the top edge, so that it joins the sense tile's bottom rail when the block
# is placed under the column, and VDD along the bottom edge.
WIDTH = 6.50
HEIGHT = 6.08

# Gate columns, left to right: gate net, nfet (w, l), pfet (w, l), schematic names
# The left island holds both NOR gates around a shared supply column, the right one the buffer.
LATCH_GATES = [
    ("lat_b", (0.42, 0.15), (2.0, 0.18), "xlat_nf xlat_pf"),
    ("RESET", (0.64, 0.15), (2.0, 0.18), "xlat_nr xlat_pr"),
    ("SET", (0.64, 0.15), (0.84, 0.25), "xlatb_ns xlatb_ps"),
    ("lat", (0.42, 0.15), (0.84, 0.25), "xlatb_nf xlatb_pf"),
]
BUFFER_GATES = [
    ("lat", (0.64, 0.15), (1.26, 0.18), "xbuf1_n xbuf1_p"),
    ("lat_buf", (1.0, 0.15), (2.0, 0.18), "xbuf2_n xbuf2_p"),
]

# Source and drain nets between and beside the gates, nfet and pfet; None is an uncontacted stack node
LATCH_NODES = [("VSS", "lat"), ("lat", None), ("VSS", "VDD"), ("lat_b", None), ("VSS", "lat_b")]
BUFFER_NODES = [("lat_buf", "lat_buf"), ("VSS", "VDD"), ("Q", "Q")]

# Horizontal plan: gate pitch wide enough that a gate's contact clears the li of its neighbours
PITCH = 0.70
EDGE = 0.145
ISLAND_GAP = 0.27
LATCH_LEFT = 0.725

# Vertical plan
VDD_RAIL = (0.0, 0.54)
NTAP = (0.19, 0.60)
PDIFF_TOP = 2.87
GATE_CONTACT_Y = 3.19
WELL_EDGE = 3.5
NDIFF_BOTTOM = 4.25
# The top tap stops 0.145 um under the edge to keep 0.27 um from the sense tile's tap above it.
PTAP = (HEIGHT - 0.555, HEIGHT - 0.145)
VSS_RAIL = (HEIGHT - 0.48, HEIGHT)
IMPLANT_SPLIT_LOW = 0.725
IMPLANT_SPLIT_HIGH = HEIGHT - 0.68
END_CAP = 0.13
POLY_TO_DIFF = 0.075

# First metal tracks in the band between the rows: lat, then lat_b and lat_buf, then SET and RESET
TRACK = {"lat": 3.19, "lat_b": 3.59, "lat_buf": 3.59, "Q": 3.19, "SET": 3.99, "RESET": 3.99}
TRACK_WIDTH = 0.26

# Second metal columns: SET and RESET meet the column's OUT and OUTB when the left edges align,
# and Q leaves at the bottom. No other second metal is drawn, so the tile's PRE_N, VREF and SAE
# columns (x = 0.6, 1.0 and 5.4) can pass through the block.
PIN_X = {"SET": 4.60, "RESET": 1.40, "Q": 5.80}


class Island:
    """One diffusion island across both rows, gates at a fixed pitch."""

    def __init__(self, left, gates, nodes):
        self.gates = gates
        self.nodes = nodes
        self.left = left
        self.contacts = [left + EDGE + k * PITCH for k in range(len(nodes))]
        self.gate_x = [x + PITCH / 2 for x in self.contacts[:-1]]
        self.right = self.contacts[-1] + EDGE

    # Return the horizontal extent of each device's diffusion in one row
    def spans(self, row):
        spans = []
        for index, (net, nfet, pfet, names) in enumerate(self.gates):
            width, length = nfet if row == 0 else pfet
            left = self.left if index == 0 else self.gate_edge(index - 1, row, +1)
            right = self.right if index == len(self.gates) - 1 else self.gate_edge(index + 1, row, -1)

            # Pull back from a narrower neighbour so that its gate end keeps off this diffusion
            if index > 0 and self.width(index - 1, row) < width:
                left += POLY_TO_DIFF
            if index < len(self.gates) - 1 and self.width(index + 1, row) < width:
                right -= POLY_TO_DIFF
            spans.append((left, right, width))
        return spans

    def width(self, index, row):
        return self.gates[index][1 + row][0]

    def length(self, index, row):
        return self.gates[index][1 + row][1]

    def gate_edge(self, index, row, side):
        return self.gate_x[index] + side * self.length(index, row) / 2

    # Return the tallest device width beside a contact column
    def node_width(self, index, row):
        widths = [self.width(k, row) for k in (index - 1, index) if 0 <= k < len(self.gates)]
        return max(widths)


def cut_rows(width):
    # Place licon rows on a 0.34 um pitch, centred in the device width
    count = max(1, int((width - 0.12 + CONTACT) / (2 * CONTACT) + 1e-6))
    span = count * CONTACT + (count - 1) * CONTACT
    low = (width - span) / 2
    return [low + k * 2 * CONTACT + CONTACT / 2 for k in range(count)]


class Outlatch(Drawing):
    def via(self, x, y):
        # Draw a via with first metal wide and second metal tall
        self.square(VIA, x, y, 0.15)
        self.box(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def track(self, y, x0, x1):
        self.box(MET1, x0 - 0.145, y - TRACK_WIDTH / 2, x1 + 0.145, y + TRACK_WIDTH / 2)

    def diffusion(self, island):
        # Draw both rows of an island and return the li reach of each contact column
        reach = {}
        for row, base in ((0, NDIFF_BOTTOM), (1, PDIFF_TOP)):
            for left, right, width in island.spans(row):
                low, high = (base, base + width) if row == 0 else (base - width, base)
                self.box(DIFF, left, low, right, high)
            for index, x in enumerate(island.contacts):
                net = island.nodes[index][row]
                if net is None:
                    continue
                width = island.node_width(index, row)
                low = base if row == 0 else base - width
                rows = [low + offset for offset in cut_rows(width)]
                for y in rows:
                    self.square(LICON, x, y, CONTACT)
                bottom, top = rows[0] - CONTACT / 2 - 0.08, rows[-1] + CONTACT / 2 + 0.08
                self.box(LI, x - CONTACT / 2, bottom, x + CONTACT / 2, top)
                reach[(index, row)] = (net, bottom, top)
        return reach

    def gates(self, island):
        # Draw each gate from the pfet end cap to the nfet end cap with its contact in the band
        for index, x in enumerate(island.gate_x):
            n_width, n_length = island.gates[index][1]
            p_width, p_length = island.gates[index][2]
            self.box(POLY, x - p_length / 2, PDIFF_TOP - p_width - END_CAP, x + p_length / 2, GATE_CONTACT_Y)
            self.box(POLY, x - n_length / 2, GATE_CONTACT_Y, x + n_length / 2, NDIFF_BOTTOM + n_width + END_CAP)
            self.poly_contact(x, GATE_CONTACT_Y)

            # Run the gate's li to its net's track
            net = island.gates[index][0]
            y = TRACK[net]
            self.box(LI, x - CONTACT / 2, min(y, GATE_CONTACT_Y) - CONTACT / 2, x + CONTACT / 2,
                     max(y, GATE_CONTACT_Y) + CONTACT / 2)
            self.mcon(x, y)

    def nodes(self, island, reach):
        # Tie each contact column to its rail or to its net's track
        for (index, row), (net, bottom, top) in reach.items():
            x = island.contacts[index]
            if net == "VSS":
                self.box(LI, x - CONTACT / 2, bottom, x + CONTACT / 2, PTAP[0] + 0.12)
            elif net == "VDD":
                self.box(LI, x - CONTACT / 2, NTAP[1] - 0.12, x + CONTACT / 2, top)
            else:
                y = TRACK[net]
                self.box(LI, x - CONTACT / 2, min(y - CONTACT / 2, bottom), x + CONTACT / 2,
                         max(y + CONTACT / 2, top))
                self.mcon(x, y)


def rails(draw):
    # Draw wells, implants and the outline
    draw.box(NWELL, 0, 0, WIDTH, WELL_EDGE)
    draw.box(NSDM, 0, 0, WIDTH, IMPLANT_SPLIT_LOW)
    draw.box(PSDM, 0, IMPLANT_SPLIT_LOW, WIDTH, WELL_EDGE)
    draw.box(NSDM, 0, WELL_EDGE, WIDTH, IMPLANT_SPLIT_HIGH)
    draw.box(PSDM, 0, IMPLANT_SPLIT_HIGH, WIDTH, HEIGHT)
    draw.box(BOUNDARY, 0, 0, WIDTH, HEIGHT)

    # Draw both rails over their taps
    # The taps stop 0.2 um short of the sides, so that the n-well encloses the bottom one and
    # neighbouring copies keep their taps apart.
    for (low, high), (rail_low, rail_high) in ((NTAP, VDD_RAIL), (PTAP, VSS_RAIL)):
        middle = (low + high) / 2
        draw.box(TAP, 0.2, low, WIDTH - 0.2, high)
        draw.box(LI, 0.2, middle - 0.085, WIDTH - 0.2, middle + 0.085)
        draw.box(MET1, 0, rail_low, WIDTH, rail_high)
        for k in range(15):
            x = 0.45 + k * 0.4
            draw.square(LICON, x, middle, CONTACT)
            draw.mcon(x, middle)


def check_sizes(schematic):
    # Compare the gate table with the schematic's devices
    found = {}
    with open(schematic) as netlist:
        for line in netlist:
            fields = line.split()
            if fields and fields[0].startswith("x") and len(fields) > 5:
                sizes = dict(re.findall(r"\b(w|l)=([0-9.]+)", line.split("$")[0]))
                found[fields[0]] = (fields[5], float(sizes["w"]), float(sizes["l"]))
    drawn = {}
    for net, nfet, pfet, names in LATCH_GATES + BUFFER_GATES:
        n_name, p_name = names.split()
        drawn[n_name] = ("sky130_fd_pr__nfet_01v8",) + nfet
        drawn[p_name] = ("sky130_fd_pr__pfet_01v8",) + pfet
    errors = ["%s is drawn as %s, the schematic has %s" % (name, drawn.get(name), found.get(name))
              for name in sorted(set(found) | set(drawn)) if drawn.get(name) != found.get(name)]
    return errors


def main(path):
    schematic = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "bearf_outlatch.spice")
    errors = check_sizes(schematic)
    for error in errors:
        print("draw_outlatch: size mismatch: %s" % error)
    if errors:
        sys.exit(1)
    print("draw_outlatch: gate table matches %s" % os.path.basename(schematic))

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bearf_outlatch")
    draw = Outlatch(layout, top)

    print("draw_outlatch: drawing rails and wells")
    rails(draw)

    # Place the latch island and the buffer island beside it
    latch = Island(LATCH_LEFT, LATCH_GATES, LATCH_NODES)
    buffer = Island(latch.right + ISLAND_GAP, BUFFER_GATES, BUFFER_NODES)
    for name, island in (("latch", latch), ("buffer", buffer)):
        print("draw_outlatch: drawing the %s island, x = %.3f to %.3f" % (name, island.left, island.right))
        reach = draw.diffusion(island)
        draw.gates(island)
        draw.nodes(island, reach)

    # Join the tracks of every net in the band
    print("draw_outlatch: drawing the tracks")
    members = {}
    for island in (latch, buffer):
        for index, x in enumerate(island.gate_x):
            members.setdefault(island.gates[index][0], []).append(x)
        for index, x in enumerate(island.contacts):
            for net in island.nodes[index]:
                if net in TRACK and x not in members.setdefault(net, []):
                    members[net].append(x)
    for net, xs in members.items():
        xs = xs + [PIN_X[net]] if net in PIN_X else xs
        draw.track(TRACK[net], min(xs), max(xs))

    # Take SET and RESET up to the top edge and Q down to the bottom edge on second metal
    for net in ("SET", "RESET", "Q"):
        x, y = PIN_X[net], TRACK[net]
        draw.via(x, y)
        low, high = (y - 0.16, HEIGHT) if net != "Q" else (0, y + 0.16)
        draw.box(MET2, x - 0.13, low, x + 0.13, high)

    # Label the ports
    draw.label(MET2, "SET", PIN_X["SET"], HEIGHT - 0.1)
    draw.label(MET2, "RESET", PIN_X["RESET"], HEIGHT - 0.1)
    draw.label(MET2, "Q", PIN_X["Q"], 0.1)
    draw.label(MET1, "VDD", WIDTH / 2, sum(VDD_RAIL) / 2)
    draw.label(MET1, "VSS", WIDTH / 2, sum(VSS_RAIL) / 2)

    # Write the GDS
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print("draw_outlatch: wrote %s, %.2f x %.2f um" % (path, box.width(), box.height()))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bearf_outlatch.gds")
