# BEARF flip-flop layout
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (  # noqa: E402
    BOUNDARY, CONTACT, DIFF, LI, LICON, MCON, MET1, MET2, NPC, NPC_REACH, NSDM, NWELL, POLY, PSDM, TAP, VIA, Drawing)

# Device sizes of cells/bearf_dff.spice: w, l (um)
DEVICES = {
    "xclkn_n": (1.68, 0.15), "xclkn_p": (1.0, 0.18),
    "xclkp_n": (0.64, 0.15), "xclkp_p": (1.68, 0.18),
    "xdin_n": (0.64, 0.15), "xdin_p": (1.26, 0.18),
    "xmtg_n": (0.64, 0.15), "xmtg_p": (0.84, 0.18),
    "xm_n": (1.0, 0.15), "xm_p": (2.0, 0.18),
    "xmfb_n": (0.42, 0.15), "xmfb_p": (0.42, 0.25),
    "xmkg_n": (0.42, 0.15), "xmkg_p": (0.42, 0.25),
    "xstg_n": (1.0, 0.15), "xstg_p": (2.0, 0.18),
    "xs_n": (0.84, 0.15), "xs_p": (1.68, 0.18),
    "xsfb_n": (0.42, 0.15), "xsfb_p": (0.42, 0.25),
    "xskg_n": (0.42, 0.15), "xskg_p": (0.42, 0.25),
    "xq_n": (1.26, 0.15), "xq_p": (2.5, 0.18),
    "xqb_n": (0.64, 0.15), "xqb_p": (1.26, 0.18),
}

# The first clock inverter and the Q buffer are drawn as two fingers each to keep both rows short
FINGERS = {"xclkn_n": 2, "xclkn_p": 2, "xq_n": 2, "xq_p": 2}

# Each row is a chain of contacts and gate columns, read left to right. A
# contact names its nfet and pfet nets, a gate column its nfet and pfet and the
# channel level of its poly contact, or one level for each half where the two
# gates differ. Levels count from the row's nfets, so the upper row, drawn
# mirrored, has its level 1 next to the top VSS rail. A segment is a
# first-metal track on a level from one element to another.
ROW_LOWER = {
    "chain": [
        ("c", "clkp", "clkp", "clkp"),
        ("g", "g_clkp", "xclkp_n", "xclkp_p", 1),
        ("c", "rail_a", "VSS", "VDD"),
        ("g", "g_clk", "xclkn_n", "xclkn_p", 3),
        ("c", "clkn", "clkn", "clkn"),
        ("g", "g_clk2", "xclkn_n", "xclkn_p", 3),
        ("c", "rail_b", "VSS", "VDD"),
        ("g", "g_din", "xdin_n", "xdin_p", 3),
        ("c", "dn", "dn", "dn"),
        ("g", "g_mtg", "xmtg_n", "xmtg_p", (1, 2)),
        ("c", "m1", "m1", "m1"),
        ("g", "g_mkg", "xmkg_n", "xmkg_p", (2, 3)),
        ("c", "mf", "mf", "mf"),
        ("g", "g_mfb", "xmfb_n", "xmfb_p", 2),
        ("c", "rail_c", "VSS", "VDD"),
        ("g", "g_m", "xm_n", "xm_p", 1),
        ("c", "m2", "m2", "m2"),
    ],
    "segments": [
        (1, "g_clkp", "g_mtg"), (1, "m1", "g_m"),
        (2, "clkp", "g_mkg"), (2, "g_mfb", "m2"),
        (3, "g_clk", "g_clk2"), (3, "g_din", "g_din"), (3, "dn", "g_mkg"),
    ],
    "mcons": [(1, "clkn"), (2, "clkp"), (1, "m1"), (2, "m2")],
    "vias": [(3, "g_clk"), (3, "g_din"), (2, "clkp"), (1, "dn"), (3, "dn"), (2, "m2")],
}

ROW_UPPER = {
    "chain": [
        ("c", "qb", "QB", "QB"),
        ("g", "g_qb", "xqb_n", "xqb_p", 3),
        ("c", "rail_a", "VSS", "VDD"),
        ("g", "g_q", "xq_n", "xq_p", 1),
        ("c", "q", "Q", "Q"),
        ("g", "g_q2", "xq_n", "xq_p", 1),
        ("c", "rail_q", "VSS", "VDD"),
        ("break",),
        ("c", "s2", "s2", "s2"),
        ("g", "g_s", "xs_n", "xs_p", 3),
        ("c", "rail_b", "VSS", "VDD"),
        ("g", "g_sfb", "xsfb_n", "xsfb_p", 1),
        ("c", "sf", "sf", "sf"),
        ("g", "g_skg", "xskg_n", "xskg_p", (1, 2)),
        ("c", "s1", "s1", "s1"),
        ("g", "g_stg", "xstg_n", "xstg_p", (2, 3)),
        ("c", "m2", "m2", "m2"),
    ],
    "segments": [
        (1, "g_q", "g_sfb"), (1, "g_skg", "g_stg"),
        (2, "qb", "qb"), (2, "q", "q"), (2, "g_skg", "g_stg"), (2, "m2", "m2"),
        (3, "g_qb", "s1"), (3, "g_stg", "g_stg"),
    ],
    "mcons": [(1, "s2"), (3, "s1"), (2, "qb"), (2, "q"), (2, "m2")],
    "vias": [(2, "qb"), (2, "q"), (2, "g_skg"), (1, "g_stg"), (3, "g_stg"), (2, "m2")],
}

WIDTH = 6.5
LEFT_CONTACT = 0.33

# Vertical plan of a row, from its VSS edge
RAIL_TOP = 0.48
PTAP = (0.125, 0.535)
PTAP_LI = (0.245, 0.415)
PSDM_TOP = 0.66
NDIFF_BOTTOM = 0.81
LEVEL_PITCH = 0.54
FIRST_LEVEL = 0.275       # n diffusion to a poly contact's centre
LAST_LEVEL = 0.32         # a poly contact's centre to p diffusion
TAP_TO_PDIFF = 0.475      # p diffusion to the VDD line

# Horizontal rules (um)
CUT = CONTACT
GATE_SPACE = 0.055
STRAP_PITCH = 0.40
STEP_GAP = 0.33
PAD_GAP = 0.47
DIFF_END = 0.145
DIFF_GAP = 0.27
DIFF_BEYOND_GATE = 0.25
ENDCAP = 0.13

# Metal geometry
TRACK = 0.32
MCON_HALF = 0.115
VIA_HALF = 0.13
MET2_WIDTH = 0.26
VSS_STRAP = WIDTH - 0.13
RAILS = ("VSS", "VDD")


def taps(width):
    return [0.4 + 0.4 * k for k in range(int((width - 0.8) / 0.4) + 1)]


class Flipped:
    """Drawing in a row's own frame, y from the row's VSS edge."""

    def __init__(self, draw, base, flip):
        self.draw = draw
        self.base = base
        self.flip = flip

    def y(self, value):
        return self.base - value if self.flip else self.base + value

    def box(self, layer, x0, y0, x1, y1):
        self.draw.box(layer, x0, self.y(y0), x1, self.y(y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut_span(width):
    # Stack as many contact cuts as fit across a diffusion
    count = max(1, int((width - 0.12 + CUT) / (2 * CUT) + 1e-6))
    span = (2 * count - 1) * CUT
    return count, (width - span) / 2


def draw_vss_rail(out, width):
    # Draw a row's VSS rail over a substrate tap
    out.box(MET1, 0, 0, width, RAIL_TOP)
    out.box(TAP, 0.2, PTAP[0], width - 0.2, PTAP[1])
    out.box(LI, 0.2, PTAP_LI[0], width - 0.2, PTAP_LI[1])
    for x in taps(width):
        out.box(LICON, x - CUT / 2, PTAP_LI[0], x + CUT / 2, PTAP_LI[1])
        out.square(MCON, x, sum(PTAP_LI) / 2, CUT)


def draw_vdd_rail(draw, y, width):
    # Draw a VDD line shared by two rows over an n-well tap
    draw.box(MET1, 0, y - 0.24, width, y + 0.24)
    draw.box(TAP, 0.2, y - 0.205, width - 0.2, y + 0.205)
    draw.box(LI, 0.2, y - 0.085, width - 0.2, y + 0.085)
    for x in taps(width):
        draw.square(LICON, x, y, CONTACT)
        draw.square(MCON, x, y, CONTACT)


def draw_implants(out, row, width):
    # Draw the implants and the n-well up to a row's VDD line
    split = row.p_bottom - 0.2
    out.box(PSDM, 0, 0, width, PSDM_TOP)
    out.box(NSDM, 0, PSDM_TOP, width, split)
    out.box(PSDM, 0, split, width, row.height - 0.335)
    out.box(NSDM, 0, row.height - 0.335, width, row.height)
    out.box(NWELL, 0, split, width, row.height)


class Row:
    """One row of nfets over pfets, between a VSS rail and the shared VDD line."""

    devices = DEVICES
    fingers = FINGERS
    left_contact = LEFT_CONTACT

    def __init__(self, spec):
        self.spec = spec
        self.items = list(spec["chain"])
        self.reach = {(key, side): level for key, side, level in spec.get("reach", ())}
        self.plan()
        self.place()

    @classmethod
    def finger(cls, name):
        width, length = cls.devices[name]
        return width / cls.fingers.get(name, 1), length

    @classmethod
    def check(cls, specs):
        # Check that every device is drawn with its fingers
        drawn = {}
        for spec in specs:
            for item in spec["chain"]:
                if item[0] == "g":
                    for name in item[2:4]:
                        drawn[name] = drawn.get(name, 0) + 1
        for name in cls.devices:
            assert drawn.get(name) == cls.fingers.get(name, 1), "%s is drawn %d times" % (name, drawn.get(name, 0))

    def plan(self):
        # Stack the nfets, the three poly contact levels and the pfets from the VSS edge
        gates = [item for item in self.items if item[0] == "g"]
        self.nmax = max(self.finger(item[2])[0] for item in gates)
        self.pmax = max(self.finger(item[3])[0] for item in gates)
        self.n_bottom = NDIFF_BOTTOM
        self.n_top = self.n_bottom + self.nmax
        self.levels = {k: self.n_top + FIRST_LEVEL + (k - 1) * LEVEL_PITCH for k in (1, 2, 3)}
        self.p_bottom = self.levels[3] + LAST_LEVEL
        self.p_top = self.p_bottom + self.pmax
        self.height = round((self.p_top + TAP_TO_PDIFF) * 200) / 200

    def length(self, item):
        return max(self.finger(item[2])[1], self.finger(item[3])[1])

    def widths(self, item):
        return self.finger(item[2])[0], self.finger(item[3])[0]

    def enters_middle(self, item):
        # A strap or a reaching contact runs li past the poly contacts
        if item[2] == item[3] and item[2] not in RAILS:
            return True
        return any((item[1], side) in self.reach for side in (0, 1))

    def contacts(self, item):
        # Give the level of a gate column's poly contact, or one for each half where the two gates differ
        if isinstance(item[4], tuple):
            return tuple(self.levels[k] for k in item[4])
        return (self.levels[item[4]],)

    def widen(self, before, contact, gate, x):
        # Widen a shared rail contact for a width step and for poly pads
        needed = PAD_GAP
        if self.widths(before) != self.widths(gate):
            needed = max(needed, STEP_GAP + (self.length(before) + self.length(gate)) / 2)
        return max(0.0, needed - (x - self.x[before[1]]))

    def place(self):
        # Space each element from the one before it
        self.x = {}
        x = self.left_contact
        previous = None
        last_gate = None
        for index, item in enumerate(self.items):
            if item[0] == "break":
                x += DIFF_END + DIFF_GAP + DIFF_END
                previous = None
                last_gate = None
                continue
            if previous is not None:
                prior = self.items[previous]
                gate, contact = (item, prior) if item[0] == "g" else (prior, item)
                step = self.length(gate) / 2 + GATE_SPACE + CUT / 2
                if self.enters_middle(contact):
                    step = max(step, STRAP_PITCH)
                x += step
                if item[0] == "g" and last_gate is not None:
                    x += self.widen(self.items[last_gate], prior, item, x)
            x = round(x * 200) / 200
            self.x[item[1]] = x
            previous = index
            if item[0] == "g":
                last_gate = index
        for key in self.x:
            self.x[key] = round(self.x[key] * 200) / 200
        self.right = x + DIFF_END

    def chains(self):
        groups = [[]]
        for item in self.items:
            if item[0] == "break":
                groups.append([])
            else:
                groups[-1].append(item)
        return groups

    def diff_span(self, side, width):
        if side == 0:
            return self.n_bottom, self.n_bottom + width
        return self.p_top - width, self.p_top

    def draw(self, out, width, shift=0.0):
        xs = {key: value + shift for key, value in self.x.items()}

        # Draw the diffusions, gate by gate and across each contact
        for chain in self.chains():
            for position, item in enumerate(chain):
                if item[0] != "g":
                    continue
                for side in (0, 1):
                    size, length = self.finger(item[2 + side])
                    x = xs[item[1]]
                    left = xs[chain[position - 1][1]]
                    right = xs[chain[position + 1][1]]
                    ends = []
                    for neighbour, edge, direction in ((position - 2, left, -1), (position + 2, right, 1)):
                        if neighbour < 0 or neighbour >= len(chain):
                            ends.append(edge + direction * DIFF_END)
                        elif self.finger(chain[neighbour][2 + side])[0] >= size:
                            ends.append(edge)
                        else:
                            ends.append(x + direction * (length / 2 + DIFF_BEYOND_GATE))
                    y0, y1 = self.diff_span(side, size)
                    out.box(DIFF, min(ends[0], x - length / 2), y0, max(ends[1], x + length / 2), y1)

                    # Fill the node between two gates at the narrower width
                    if position + 2 < len(chain):
                        other = self.finger(chain[position + 2][2 + side])[0]
                        y0, y1 = self.diff_span(side, min(size, other))
                        out.box(DIFF, x, y0, xs[chain[position + 2][1]], y1)

        # Draw the contacts and their local interconnect, leaving out an uncontacted stack node
        self.spans = {}
        for chain in self.chains():
            for position, item in enumerate(chain):
                if item[0] != "c":
                    continue
                x = xs[item[1]]
                neighbours = [chain[k] for k in (position - 1, position + 1) if 0 <= k < len(chain)]
                spans = []
                for side in (0, 1):
                    size = min(self.finger(gate[2 + side])[0] for gate in neighbours)
                    y0, y1 = self.diff_span(side, size)
                    count, margin = cut_span(size)
                    low = y0 + margin
                    if item[2 + side] is not None:
                        for k in range(count):
                            out.box(LICON, x - CUT / 2, low + 2 * k * CUT, x + CUT / 2, low + (2 * k + 1) * CUT)
                    spans.append((low - 0.08, low + (2 * count - 1) * CUT + 0.08))
                self.spans[item[1]] = spans
                n_net, p_net = item[2], item[3]
                if n_net == p_net:
                    out.box(LI, x - CUT / 2, spans[0][0], x + CUT / 2, spans[1][1])
                    continue
                for side, net in ((0, n_net), (1, p_net)):
                    if net is None:
                        continue
                    low, high = spans[side]
                    if net == "VSS":
                        low = sum(PTAP_LI) / 2
                    elif net == "VDD":
                        high = self.height
                    level = self.reach.get((item[1], side))
                    if level is not None:
                        y = self.levels[level]
                        low, high = min(low, y - CUT / 2), max(high, y + CUT / 2)
                    out.box(LI, x - CUT / 2, low, x + CUT / 2, high)

        # Draw the gate columns and their poly contacts
        middle = self.levels[2]
        for item in self.items:
            if item[0] != "g":
                continue
            x = xs[item[1]]
            n_length, p_length = self.finger(item[2])[1], self.finger(item[3])[1]
            contacts = self.contacts(item)
            n_end, p_start = contacts if len(contacts) == 2 else (middle, middle)
            out.box(POLY, x - n_length / 2, self.n_bottom - ENDCAP, x + n_length / 2, n_end)
            out.box(POLY, x - p_length / 2, p_start, x + p_length / 2, self.p_top + ENDCAP)
            for y in contacts:
                out.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
                out.square(LICON, x, y, CUT)
                out.box(LI, x - CUT / 2, y - 0.165, x + CUT / 2, y + 0.165)
                out.square(MCON, x, y, CUT)
        out.box(NPC, 0, self.levels[1] - NPC_REACH, width, self.levels[3] + NPC_REACH)

        # Wire the row and draw its rail and implants
        self.wire(out, xs)
        draw_vss_rail(out, width)
        draw_implants(out, self, width)
        return xs

    def wire(self, out, xs):
        # Draw the first-metal tracks, strap cuts and vias
        via_points = {(level, key) for level, key in self.spec["vias"]}
        for level, first, last in self.spec["segments"]:
            y = self.levels[level]
            left = xs[first] - (VIA_HALF if (level, first) in via_points else MCON_HALF)
            right = xs[last] + (VIA_HALF if (level, last) in via_points else MCON_HALF)
            out.box(MET1, left, y - TRACK / 2, right, y + TRACK / 2)
        for level, key in self.spec["mcons"]:
            out.square(MCON, xs[key], self.levels[level], CUT)
        for level, key in self.spec["vias"]:
            x, y = xs[key], self.levels[level]
            out.square(VIA, x, y, 0.15)
            out.box(MET2, x - MET2_WIDTH / 2, y - 0.16, x + MET2_WIDTH / 2, y + 0.16)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bearf_dff")
    draw = Drawing(layout, top)

    Row.check((ROW_LOWER, ROW_UPPER))

    # Plan both rows and line up their m2 contacts
    print("draw_dff: placing two rows")
    lower, upper = Row(ROW_LOWER), Row(ROW_UPPER)
    shift = lower.x["m2"] - upper.x["m2"]
    assert upper.x["qb"] + shift >= LEFT_CONTACT, "the upper row does not fit"
    assert lower.right + DIFF_GAP / 2 <= VSS_STRAP - MET2_WIDTH / 2, "the lower row runs into the VSS strap"
    height = lower.height + upper.height

    # Draw the lower row upright and the upper row mirrored onto the shared VDD line
    print("draw_dff: drawing the rows")
    low = lower.draw(Flipped(draw, 0.0, False), WIDTH)
    high = upper.draw(Flipped(draw, height, True), WIDTH, shift)
    vdd = lower.height

    def level(row, number):
        return row.levels[number] if row is lower else height - row.levels[number]

    # Draw the shared VDD rail
    draw_vdd_rail(draw, vdd, WIDTH)

    # Run the clocks up to the upper row, jogging across the VDD rail
    print("draw_dff: routing second metal")
    half = MET2_WIDTH / 2
    jog_clkn = vdd - 0.6
    jog_clkp = vdd + 0.6
    routes = [
        [(low["dn"], level(lower, 1)), (low["dn"], jog_clkn), (high["g_stg"], jog_clkn), (high["g_stg"], level(upper, 1))],
        [(low["clkp"], level(lower, 2)), (low["clkp"], jog_clkp), (high["g_skg"], jog_clkp), (high["g_skg"], level(upper, 2))],
        [(low["m2"], level(lower, 2)), (low["m2"], level(upper, 2))],
        [(low["g_clk"], 0.0), (low["g_clk"], level(lower, 3))],
        [(low["g_din"], 0.0), (low["g_din"], level(lower, 3))],
        [(high["q"], level(upper, 2)), (high["q"], height)],
        [(high["qb"], level(upper, 2)), (high["qb"], height)],
        [(VSS_STRAP, 0.0), (VSS_STRAP, height)],
    ]
    for route in routes:
        for (x0, y0), (x1, y1) in zip(route, route[1:]):
            low_y = max(0.0, min(y0, y1) - half)
            high_y = min(height, max(y0, y1) + half)
            draw.box(MET2, min(x0, x1) - half, low_y, max(x0, x1) + half, high_y)

    # Join both VSS rails through the strap
    for y in (RAIL_TOP / 2, height - RAIL_TOP / 2):
        draw.square(VIA, VSS_STRAP, y, 0.15)
    draw.box(BOUNDARY, 0, 0, WIDTH, height)

    # Label the ports
    draw.label(MET2, "D", low["g_din"], 0.2)
    draw.label(MET2, "CLK", low["g_clk"], 0.2)
    draw.label(MET2, "Q", high["q"], height - 0.2)
    draw.label(MET2, "QB", high["qb"], height - 0.2)
    draw.label(MET1, "VDD", WIDTH / 2, vdd)
    draw.label(MET1, "VSS", WIDTH / 2, RAIL_TOP / 2)

    # Write the GDS
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print("draw_dff: wrote %s, %.2f x %.2f um" % (path, box.width(), box.height()))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bearf_dff.gds")
