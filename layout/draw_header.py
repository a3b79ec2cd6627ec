# BEARF array header layout
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (  # noqa: E402
    BOUNDARY, CONTACT, DIFF, LI, LICON, MCON, MET1, MET2, NSDM, NWELL, POLY, PSDM, TAP, VIA, Drawing, nm,
)

# Sixteen segments at the column's pitch, VDD header fingers 3 and 2 alternately (40 in all)
SEGMENTS = 16
PITCH = 6.50
FINGERS = (3, 2)
HEADER_W = 7.0
HEADER_L = 0.2

# Drivers and the VRET header: (w, l) of each device
VRET_HEADER = (3.0, 0.18)
ACT_N, ACT_P = (0.42, 0.5), (4.0, 0.18)
RET_N, RET_P = (0.42, 0.15), (0.84, 0.25)

# Column's VDDA strap in its 6.50 um frame
VDDA_TRACK = 2.305

# Vertical plan, bottom to top: VSS rail, VDDA rail and driver nfets, header pfets, gate line, VDD rail
VSS_TAP = (0.125, 0.535)
VSS_METAL = (0.15, 0.51)
VDDA_RAIL = (0.65, 1.45)
NDIFF_LOW = 0.805
INPUT_LEVEL = 1.5
WELL_LOW = 1.6
PDIFF_LOW = 1.8
DRIVER_PDIFF_LOW = 2.0
GATE_LEVEL = PDIFF_LOW + HEADER_W + 0.32
RET_GATE_LEVEL = PDIFF_LOW + VRET_HEADER[0] + 0.32
VDD_TAP = (9.6, 10.01)
VDD_METAL = (9.55, 10.1)
HEIGHT = 10.2
GATE_LINE = 0.5

# Diffusion geometry (um)
END = 0.285
MID = 0.28
TRACK = 0.26
MCON_PITCH = 0.36
TAP_PITCH = 0.5


class Island:
    """A diffusion strip, left to right: contacts (net names) and gates (lengths)."""

    def __init__(self, draw, x0, y0, width, items):
        self.draw = draw
        self.y0, self.y1 = y0, y0 + width
        self.contacts = []
        self.gates = []
        x = x0
        for number, item in enumerate(items):
            if isinstance(item, float):
                self.gates.append((x, x + item))
                x += item
                continue
            if number == 0:
                centre, span = x + 0.06 + CONTACT / 2, END
            elif number == len(items) - 1:
                centre, span = x + END - 0.06 - CONTACT / 2, END
            else:
                centre, span = x + MID / 2, MID
            self.contacts.append((item, centre))
            x += span
        self.x0, self.x1 = x0, x
        draw.box(DIFF, x0, self.y0, x, self.y1)
        for left, right in self.gates:
            draw.box(POLY, left, self.y0 - 0.13, right, self.y1 + 0.13)

        # Fill each contact with a column of licons and mcons under li and met1
        count = int((width - 0.12 + CONTACT) / (2 * CONTACT) + 1e-6)
        span = (2 * count - 1) * CONTACT
        self.cut_low = self.y0 + (width - span) / 2
        self.cut_high = self.cut_low + span
        vias = int((span - CONTACT) / MCON_PITCH + 1e-6) + 1
        first = (self.cut_low + self.cut_high) / 2 - (vias - 1) * MCON_PITCH / 2
        for net, centre in self.contacts:
            for k in range(count):
                low = self.cut_low + 2 * k * CONTACT
                draw.box(LICON, centre - CONTACT / 2, low, centre + CONTACT / 2, low + CONTACT)
            draw.box(LI, centre - CONTACT / 2, self.cut_low - 0.08, centre + CONTACT / 2, self.cut_high + 0.08)
            for k in range(vias):
                draw.mcon(centre, first + k * MCON_PITCH)
            low = min(first - CONTACT / 2 - 0.06, self.middle - 0.17)
            high = max(first + (vias - 1) * MCON_PITCH + CONTACT / 2 + 0.06, self.middle + 0.17)
            draw.box(MET1, centre - TRACK / 2, low, centre + TRACK / 2, high)

    @property
    def middle(self):
        return (self.y0 + self.y1) / 2

    def contact(self, net):
        return [centre for name, centre in self.contacts if name == net]

    def gate(self, index):
        left, right = self.gates[index]
        return (left + right) / 2

    # Run a contact's met1 up or down to y
    def strap(self, x, y):
        self.draw.box(MET1, x - TRACK / 2, self.middle, x + TRACK / 2, y)


def gate_via(draw, x, y):
    # Contact poly at x, y and stack it up to met2
    draw.poly_contact(x, y)
    draw.mcon(x, y)
    draw.via_pad(x, y)


def segment(draw, index):
    left = index * PITCH
    fingers = FINGERS[index % 2]

    # Alternate sources and drains under shared diffusion
    items = ["VDD"]
    for k in range(fingers):
        items += [HEADER_L, "VDDA" if k % 2 == 0 else "VDD"]
    length = 2 * END + fingers * HEADER_L + (fingers - 1) * MID
    island = Island(draw, left + (PITCH - length) / 2, PDIFF_LOW, HEADER_W, items)

    # Join the gates in a poly bar above the diffusion, contacted over each drain
    for left_edge, right_edge in island.gates:
        draw.box(POLY, left_edge, island.y1, right_edge, GATE_LEVEL)
    drains = island.contact("VDDA")
    draw.box(POLY, island.gates[0][0], GATE_LEVEL - 0.165, max(island.gates[-1][1], drains[-1] + 0.135),
             GATE_LEVEL + 0.165)
    for x in drains:
        gate_via(draw, x, GATE_LEVEL)
        island.strap(x, VDDA_RAIL[1] - 0.1)
    for x in island.contact("VDD"):
        island.strap(x, VDD_METAL[0] + 0.1)

    # Drop VDDA to the column's strap on met2
    x = left + VDDA_TRACK
    draw.via_pad(x, sum(VDDA_RAIL) / 2)
    draw.box(MET2, x - TRACK / 2, 0, x + TRACK / 2, sum(VDDA_RAIL) / 2)
    return fingers


def inverter(draw, gate_x, input_x, n_size, p_size, output_level):
    """A driver inverter: nfet under the well, pfet above, one poly gate contacted between them."""
    n_width, n_length = n_size
    p_width, p_length = p_size
    nfet = Island(draw, gate_x - n_length / 2 - END, NDIFF_LOW, n_width, ["VSS", n_length, "OUT"])
    pfet = Island(draw, gate_x - p_length / 2 - END, DRIVER_PDIFF_LOW, p_width, ["VDD", p_length, "OUT"])
    draw.box(NSDM, nfet.x0 - 0.125, NDIFF_LOW - 0.125, nfet.x1 + 0.125, nfet.y1 + 0.125)

    # Contact the shared gate between the diffusions and take it left to the input pin
    draw.box(POLY, gate_x - p_length / 2, INPUT_LEVEL, gate_x + p_length / 2, pfet.y0)
    draw.box(POLY, gate_x - n_length / 2, nfet.y1, gate_x + n_length / 2, INPUT_LEVEL)
    draw.poly_contact(gate_x, INPUT_LEVEL, wide=True)
    draw.box(LI, input_x - CONTACT / 2, INPUT_LEVEL - 0.085, gate_x, INPUT_LEVEL + 0.085)
    draw.mcon(input_x, INPUT_LEVEL)
    draw.via_pad(input_x, INPUT_LEVEL)
    draw.box(MET2, input_x - TRACK / 2, 0, input_x + TRACK / 2, INPUT_LEVEL)

    # Tie the sources to their rails
    source_n = nfet.contact("VSS")[0]
    draw.box(LI, source_n - CONTACT / 2, sum(VSS_TAP) / 2, source_n + CONTACT / 2, nfet.middle)
    pfet.strap(pfet.contact("VDD")[0], VDD_METAL[0] + 0.1)

    # Join the drains in met1 and carry the output up to its met2 line
    drain_n, drain_p = nfet.contact("OUT")[0], pfet.contact("OUT")[0]
    left, right = min(drain_n, drain_p) - TRACK / 2, max(drain_n, drain_p) + TRACK / 2
    draw.box(MET1, left, nfet.middle - 0.16, right, output_level)
    draw.via_pad(drain_p, output_level)
    return nfet, pfet


def end_block(draw, x0):
    # Place the VRET header: VDDA drain on the left, VRET source on the right
    width, length = VRET_HEADER
    header = Island(draw, x0, PDIFF_LOW, width, ["VDDA", length, "VRET"])
    drain, source = header.contact("VDDA")[0], header.contact("VRET")[0]
    header.strap(drain, VDDA_RAIL[1] - 0.1)
    draw.box(POLY, header.gates[0][0], header.y1, header.gates[0][1], RET_GATE_LEVEL)
    gate_via(draw, header.gate(0), RET_GATE_LEVEL)
    draw.via_pad(source, header.middle)
    draw.box(MET2, source - TRACK / 2, 0, source + TRACK / 2, header.middle)
    pins = {"VRET": source}

    # Place the ACT_EN driver, its output on the header gate line
    act_input = source + 0.6
    act_gate = act_input + 0.75
    nfet, pfet = inverter(draw, act_gate, act_input, ACT_N, ACT_P, GATE_LEVEL)
    gate_end = pfet.contact("OUT")[0] + 0.13
    pins["ACT_EN"] = act_input

    # Place the RET_EN driver, its output on a met2 line back to the VRET header's gate
    ret_input = act_gate + 1.1
    ret_gate = ret_input + 0.75
    nfet, pfet = inverter(draw, ret_gate, ret_input, RET_N, RET_P, RET_GATE_LEVEL)
    draw.box(MET2, header.gate(0) - 0.13, RET_GATE_LEVEL - 0.16, pfet.contact("OUT")[0] + 0.13, RET_GATE_LEVEL + 0.16)
    pins["RET_EN"] = ret_input
    return max(nfet.x1, pfet.x1) + 0.5, drain + 0.4, gate_end, pins


def rails(draw, width, vdda_end):
    # Draw the VSS rail over a substrate tap
    vss_mid = sum(VSS_TAP) / 2
    draw.box(PSDM, 0, 0, width, VSS_TAP[1] + 0.125)
    draw.box(TAP, 0.2, VSS_TAP[0], width - 0.2, VSS_TAP[1])
    draw.box(LI, 0.2, vss_mid - 0.085, width - 0.2, vss_mid + 0.085)
    draw.box(MET1, 0, VSS_METAL[0], width, VSS_METAL[1])

    # Draw the VDDA rail as far as the VRET header's drain
    draw.box(MET1, 0, VDDA_RAIL[0], vdda_end, VDDA_RAIL[1])

    # Draw the n-well, its VDD tap and rail, and the pfet implant
    vdd_mid = sum(VDD_TAP) / 2
    draw.box(NWELL, 0, WELL_LOW, width, HEIGHT)
    draw.box(PSDM, 0, PDIFF_LOW - 0.125, width, PDIFF_LOW + HEADER_W + 0.125)
    draw.box(NSDM, 0, VDD_TAP[0] - 0.125, width, HEIGHT)
    draw.box(TAP, 0.2, VDD_TAP[0], width - 0.2, VDD_TAP[1])
    draw.box(LI, 0.2, vdd_mid - 0.085, width - 0.2, vdd_mid + 0.085)
    draw.box(MET1, 0, VDD_METAL[0], width, VDD_METAL[1])

    # Contact both taps along the strip
    for k in range(int((width - 0.9) / TAP_PITCH) + 1):
        x = 0.45 + k * TAP_PITCH
        for y in (vss_mid, vdd_mid):
            draw.square(LICON, x, y, CONTACT)
            draw.mcon(x, y)
    draw.box(BOUNDARY, 0, 0, width, HEIGHT)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bearf_header")
    draw = Drawing(layout, top)

    # Draw the sixteen header segments
    fingers = sum(segment(draw, index) for index in range(SEGMENTS))
    print("draw_header: %d segments, %d VDD header fingers of %g/%g" % (SEGMENTS, fingers, HEADER_W, HEADER_L))
    assert fingers == 40, "the schematic has 40 VDD header fingers"

    # Draw the VRET header and the drivers at the end
    width, vdda_end, gate_end, pins = end_block(draw, SEGMENTS * PITCH + 0.5)
    draw.box(MET2, 0, GATE_LEVEL - GATE_LINE / 2, gate_end, GATE_LEVEL + GATE_LINE / 2)
    rails(draw, width, vdda_end)
    print("draw_header: drivers and VRET header at x = %.2f" % (SEGMENTS * PITCH))

    # Label the ports
    draw.label(MET2, "VDDA", VDDA_TRACK, 0.1)
    for name, x in pins.items():
        draw.label(MET2, name, x, 0.1)
    draw.label(MET1, "VSS", 0.3, sum(VSS_METAL) / 2)
    draw.label(MET1, "VDD", 0.3, sum(VDD_METAL) / 2)

    # Write the GDS
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print("draw_header: wrote %s, %.2f x %.2f um" % (path, box.width(), box.height()))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bearf_header.gds")
