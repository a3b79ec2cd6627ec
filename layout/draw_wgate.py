# BEARF write clock gate layout
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw_dff  # noqa: E402
from draw_dff import PSDM_TOP, PTAP, PTAP_LI, RAIL_TOP, Flipped  # noqa: E402
from kit import (  # noqa: E402
    BOUNDARY, CONTACT, DIFF, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA, Drawing)

# Device sizes of cells/bearf_wgate.spice: w, l (um)
DEVICES = {
    "xrq_p1": (0.42, 0.18), "xrq_p2": (0.42, 0.18), "xrq_n1": (0.42, 0.15), "xrq_n2": (0.42, 0.15),
    "xgn_p": (0.84, 0.18), "xgn_n": (0.42, 0.15), "xgd_p": (0.84, 0.18), "xgd_n": (0.42, 0.15),
    "xlt_n": (0.84, 0.15), "xlt_p": (0.84, 0.18),
    "xli_p": (0.84, 0.18), "xli_n": (0.42, 0.15),
    "xlk_p": (0.42, 2.0), "xlk_n": (0.42, 2.0),
    "xa_p1": (0.84, 0.18), "xa_p2": (0.84, 0.18), "xa_n1": (1.0, 0.15), "xa_n2": (1.0, 0.15),
    "xad_p": (3.0, 0.18), "xad_n": (1.5, 0.15),
}

# The output inverter is drawn as two fingers to fit the flip-flop's row height
FINGERS = {"xad_p": 2, "xad_n": 2}

# Each row is a chain of contacts and gate columns, read left to right. A
# contact names its nfet and pfet nets (None for an uncontacted stack node), a
# gate column its nfet, its pfet and the level of its poly contact, or one level
# for each half where the two gates differ. Levels count from the row's nfets.
# The lower row holds the request NAND, the latch phases and the pass gate, the
# upper row, drawn mirrored, the latch inverter and keeper, the AND and its driver.
ROW_LOWER = [
    ("c", "lat", "lat_b", "lat_b"),
    ("g", "g_tg", "xlt_n", "xlt_p", (1, 3)),
    ("c", "req", "wreq_b", "wreq_b"),
    ("break",),
    ("c", "rq0", "wreq_b", "VDD"),
    ("g", "g_en", "xrq_n1", "xrq_p1", 2),
    ("c", "rq1", None, "wreq_b"),
    ("g", "g_we", "xrq_n2", "xrq_p2", 2),
    ("c", "rail_a", "VSS", "VDD"),
    ("g", "g_gclk", "xgn_n", "xgn_p", 2),
    ("c", "gn", "gclk_n", "gclk_n"),
    ("break",),
    ("c", "gd", "gclk_d", "gclk_d"),
    ("g", "g_gn", "xgd_n", "xgd_p", 1),
    ("c", "rail_b", "VSS", "VDD"),
]

ROW_UPPER = [
    ("c", "lat", "lat_b", "lat_b"),
    ("g", "g_keep", "xlk_n", "xlk_p", 2),
    ("c", "rail_a", "VSS", "VDD"),
    ("g", "g_lat", "xli_n", "xli_p", 1),
    ("c", "wen", "wen", "wen"),
    ("break",),
    ("c", "rail_b", "VSS", "VDD"),
    ("g", "g_wen", "xa_n2", "xa_p2", 2),
    ("c", "a1", None, "gw_b"),
    ("g", "g_gclk", "xa_n1", "xa_p1", 3),
    ("c", "gw", "gw_b", "VDD"),
    ("break",),
    ("c", "o1", "GCLKW", "GCLKW"),
    ("g", "g_o1", "xad_n", "xad_p", 1),
    ("c", "rail_c", "VSS", "VDD"),
    ("g", "g_o2", "xad_n", "xad_p", 1),
    ("c", "o2", "GCLKW", "GCLKW"),
]

# One-sided contacts whose li runs into the gate region up to a level: (key, side, level)
REACH = {"upper": [("a1", 1, 1), ("gw", 0, 1)], "lower": []}

# Horizontal rules (um)
CUT = CONTACT
LEFT_CONTACT = 0.40
GATE_TO_CUT = 0.055
STRAP_PITCH = 0.40
STEP_GAP = 0.33
POLY_SPACE = 0.21
DIFF_END = 0.145
DIFF_GAP = 0.27
DIFF_BEYOND_GATE = 0.25
ENDCAP = 0.13
EDGE_MARGIN = 0.40

# Metal geometry
TRACK = 0.32
PAD = 0.29
MCON_HALF = 0.115
MET2_WIDTH = 0.26
RAILS = ("VSS", "VDD")

# Vertical plan of the flip-flop's rows, so that the rails, wells and implants abut
PLAN = draw_dff.Row(draw_dff.ROW_LOWER)
N_BOTTOM = PLAN.n_bottom
N_TOP = PLAN.n_top
P_BOTTOM = PLAN.p_bottom
P_TOP = PLAN.p_top
LEVELS = dict(PLAN.levels)
ROW_HEIGHT = PLAN.height


def finger(name):
    width, length = DEVICES[name]
    return width / FINGERS.get(name, 1), length


def cut_span(width):
    # Stack as many contact cuts as fit across a diffusion
    count = max(1, int((width - 0.12 + CUT) / (2 * CUT) + 1e-6))
    span = (2 * count - 1) * CUT
    return count, (width - span) / 2


def diff_span(side, width):
    if side == 0:
        return N_BOTTOM, N_BOTTOM + width
    return P_TOP - width, P_TOP


class Row:
    """One row of nfets over pfets between a VSS rail and the shared VDD line."""

    def __init__(self, chain, reach):
        self.items = chain
        self.reach = {(key, side): level for key, side, level in reach}
        self.place()

    def length(self, item):
        return max(finger(item[2])[1], finger(item[3])[1])

    def widths(self, item):
        return finger(item[2])[0], finger(item[3])[0]

    def enters_middle(self, item):
        # A strap or a reaching contact runs li past the poly contacts
        if item[2] == item[3] and item[2] not in RAILS:
            return True
        return any((item[1], side) in self.reach for side in (0, 1))

    def level_set(self, item):
        return set(item[4]) if isinstance(item[4], tuple) else {item[4]}

    def pitch(self, before, after):
        # Keep each poly pad clear of the next gate column, and two pads on one level clear of each other
        half_before, half_after = self.length(before) / 2, self.length(after) / 2
        pad = 0.135
        needed = POLY_SPACE + max(max(half_before, pad) + half_after, half_before + max(half_after, pad))
        if self.level_set(before) & self.level_set(after):
            needed = max(needed, POLY_SPACE + max(half_before, pad) + max(half_after, pad))
        if self.widths(before) != self.widths(after):
            needed = max(needed, STEP_GAP + half_before + half_after)
        return needed

    def place(self):
        # Space each element from the one before it
        self.x = {}
        x = LEFT_CONTACT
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
                step = self.length(gate) / 2 + GATE_TO_CUT + CUT / 2
                if self.enters_middle(contact):
                    step = max(step, STRAP_PITCH)
                x += step
                if item[0] == "g" and last_gate is not None:
                    # Widen the gap for a width step and for the poly pads
                    before = self.items[last_gate]
                    gap = x - self.x[before[1]]
                    needed = self.pitch(before, item)
                    if gap < needed:
                        shift = needed - gap
                        self.x[prior[1]] += shift / 2
                        x += shift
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

    def draw(self, out, width):
        xs = self.x

        # Draw the diffusions, gate by gate and across each contact
        for chain in self.chains():
            for position, item in enumerate(chain):
                if item[0] != "g":
                    continue
                for side in (0, 1):
                    size, length = finger(item[2 + side])
                    x = xs[item[1]]
                    left = xs[chain[position - 1][1]]
                    right = xs[chain[position + 1][1]]
                    ends = []
                    for neighbour, edge, direction in ((position - 2, left, -1), (position + 2, right, 1)):
                        if neighbour < 0 or neighbour >= len(chain):
                            ends.append(edge + direction * DIFF_END)
                        elif finger(chain[neighbour][2 + side])[0] >= size:
                            ends.append(edge)
                        else:
                            ends.append(x + direction * (length / 2 + DIFF_BEYOND_GATE))
                    y0, y1 = diff_span(side, size)
                    out.box(DIFF, min(ends[0], x - length / 2), y0, max(ends[1], x + length / 2), y1)

                    # Fill the node between two gates at the narrower width
                    if position + 2 < len(chain):
                        other = finger(chain[position + 2][2 + side])[0]
                        y0, y1 = diff_span(side, min(size, other))
                        out.box(DIFF, x, y0, xs[chain[position + 2][1]], y1)

        # Draw the contacts and their local interconnect
        self.spans = {}
        for chain in self.chains():
            for position, item in enumerate(chain):
                if item[0] != "c":
                    continue
                x = xs[item[1]]
                neighbours = [chain[k] for k in (position - 1, position + 1) if 0 <= k < len(chain)]
                spans = []
                for side in (0, 1):
                    size = min(finger(gate[2 + side])[0] for gate in neighbours)
                    y0, y1 = diff_span(side, size)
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
                        high = ROW_HEIGHT
                    level = self.reach.get((item[1], side))
                    if level is not None:
                        y = LEVELS[level]
                        low, high = min(low, y - CUT / 2), max(high, y + CUT / 2)
                    out.box(LI, x - CUT / 2, low, x + CUT / 2, high)

        # Draw the gate columns, their poly contacts and first-metal pads
        middle = LEVELS[2]
        for item in self.items:
            if item[0] != "g":
                continue
            x = xs[item[1]]
            n_length, p_length = finger(item[2])[1], finger(item[3])[1]
            bottom, top = N_BOTTOM - ENDCAP, P_TOP + ENDCAP
            if isinstance(item[4], tuple):
                n_level, p_level = (LEVELS[k] for k in item[4])
                out.box(POLY, x - n_length / 2, bottom, x + n_length / 2, n_level)
                out.box(POLY, x - p_length / 2, p_level, x + p_length / 2, top)
                contacts = (n_level, p_level)
            else:
                out.box(POLY, x - n_length / 2, bottom, x + n_length / 2, middle)
                out.box(POLY, x - p_length / 2, middle, x + p_length / 2, top)
                contacts = (LEVELS[item[4]],)
            for y in contacts:
                out.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
                out.square(LICON, x, y, CUT)
                out.box(LI, x - CUT / 2, y - 0.165, x + CUT / 2, y + 0.165)
                out.square(MCON, x, y, CUT)
                out.box(MET1, x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2)
        out.box(NPC, 0, LEVELS[1] - 0.19, width, LEVELS[3] + 0.19)

        # Draw the VSS rail over a substrate tap
        out.box(MET1, 0, 0, width, RAIL_TOP)
        out.box(TAP, 0.2, PTAP[0], width - 0.2, PTAP[1])
        out.box(LI, 0.2, PTAP_LI[0], width - 0.2, PTAP_LI[1])
        for x in taps(width):
            out.box(LICON, x - CUT / 2, PTAP_LI[0], x + CUT / 2, PTAP_LI[1])
            out.square(MCON, x, sum(PTAP_LI) / 2, CUT)

        # Draw the implants and the n-well up to the row's VDD line
        split = P_BOTTOM - 0.2
        out.box(PSDM, 0, 0, width, PSDM_TOP)
        out.box(NSDM, 0, PSDM_TOP, width, split)
        out.box(PSDM, 0, split, width, ROW_HEIGHT - 0.335)
        out.box(NSDM, 0, ROW_HEIGHT - 0.335, width, ROW_HEIGHT)
        out.box(NWELL, 0, split, width, ROW_HEIGHT)

    def band(self, key, side):
        # Middle of a contact's li within its diffusion
        low, high = self.spans[key][side]
        return (low + high) / 2


def taps(width):
    return [0.4 + 0.4 * k for k in range(int((width - 0.8) / 0.4) + 1)]


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bearf_wgate")
    draw = Drawing(layout, top)

    # Check that every device is drawn with its fingers
    drawn = {}
    for chain in (ROW_LOWER, ROW_UPPER):
        for item in chain:
            if item[0] == "g":
                for name in item[2:4]:
                    drawn[name] = drawn.get(name, 0) + 1
    for name in DEVICES:
        assert drawn.get(name) == FINGERS.get(name, 1), "%s is drawn %d times" % (name, drawn.get(name, 0))
        band = N_TOP - N_BOTTOM if name.split("_")[1].startswith("n") else P_TOP - P_BOTTOM
        assert finger(name)[0] <= band, "%s is wider than its diffusion band" % name

    # Plan both rows on the flip-flop's height
    print("draw_wgate: placing two rows")
    lower, upper = Row(ROW_LOWER, REACH["lower"]), Row(ROW_UPPER, REACH["upper"])
    width = math.ceil((max(lower.right, upper.right) + EDGE_MARGIN) * 20 - 1e-6) / 20
    height = 2 * ROW_HEIGHT
    vdd = ROW_HEIGHT
    low, high = lower.x, upper.x

    # Draw the lower row upright and the upper row mirrored onto the shared VDD line
    print("draw_wgate: drawing the rows")
    lower_frame = Flipped(draw, 0.0, False)
    upper_frame = Flipped(draw, height, True)
    lower.draw(lower_frame, width)
    upper.draw(upper_frame, width)

    def level(row, number):
        return LEVELS[number] if row is lower else height - LEVELS[number]

    def band(row, key, side):
        y = row.band(key, side)
        return y if row is lower else height - y

    # Draw the shared VDD rail over an n-well tap
    draw.box(MET1, 0, vdd - 0.24, width, vdd + 0.24)
    draw.box(TAP, 0.2, vdd - 0.205, width - 0.2, vdd + 0.205)
    draw.box(LI, 0.2, vdd - 0.085, width - 0.2, vdd + 0.085)
    for x in taps(width):
        draw.square(LICON, x, vdd, CONTACT)
        draw.square(MCON, x, vdd, CONTACT)

    # Run the first-metal tracks at the poly contact levels
    print("draw_wgate: routing first metal")

    def track(x0, x1, y):
        draw.box(MET1, min(x0, x1) - MCON_HALF, y - TRACK / 2, max(x0, x1) + MCON_HALF, y + TRACK / 2)

    def cut(x, y):
        draw.square(MCON, x, y, CONTACT)

    # Join the latch phases to the pass gate
    track(low["g_tg"], low["g_gn"], level(lower, 1))
    cut(low["gn"], level(lower, 1))
    track(low["g_tg"], low["gd"], level(lower, 3))
    cut(low["gd"], level(lower, 3))

    # Join the request NAND output to the pass gate, in li across the diffusion gap and in metal over the pfets
    y = (max(lower.spans["req"][0][0], lower.spans["rq0"][0][0]) + min(lower.spans["req"][0][1], lower.spans["rq0"][0][1])) / 2
    draw.box(LI, low["req"], y - CUT / 2, low["rq0"], y + CUT / 2)
    y = band(lower, "rq1", 1)
    track(low["req"], low["rq1"], y)
    cut(low["req"], y)
    cut(low["rq1"], y)

    # Join the latch node and the enable in the upper row
    track(high["lat"], high["g_lat"], level(upper, 1))
    cut(high["lat"], level(upper, 1))
    track(high["g_keep"], high["g_wen"], level(upper, 2))
    cut(high["wen"], level(upper, 2))

    # Join the AND output to the driver, and the driver's two fingers
    track(high["a1"], high["g_o2"], level(upper, 1))
    cut(high["a1"], level(upper, 1))
    cut(high["gw"], level(upper, 1))
    track(high["o1"], high["o2"], level(upper, 3))
    cut(high["o1"], level(upper, 3))
    cut(high["o2"], level(upper, 3))

    # Run second metal: inputs down to the lower edge, nets between the rows
    print("draw_wgate: routing second metal")
    half = MET2_WIDTH / 2

    def via(x, y):
        draw.square(VIA, x, y, 0.15)
        draw.box(MET1, x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2)
        draw.box(MET2, x - half, y - 0.16, x + half, y + 0.16)

    def riser(x, y0, y1):
        draw.box(MET2, x - half, min(y0, y1) - 0.16, x + half, max(y0, y1) + 0.16)

    ports = {}
    for name, key in (("EN", "g_en"), ("WE", "g_we")):
        x = low[key]
        via(x, level(lower, 2))
        draw.box(MET2, x - half, 0, x + half, level(lower, 2) + 0.16)
        ports[name] = x

    # Run the clock up to the AND in the upper row, on the third level there
    x = low["g_gclk"]
    via(x, level(lower, 2))
    draw.box(MET2, x - half, 0, x + half, level(upper, 3) + 0.16)
    via(x, level(upper, 3))
    track(x, high["g_gclk"], level(upper, 3))
    ports["GCLK"] = x

    # Run the latch node from the pass gate to the upper row
    x = low["lat"]
    cut(x, level(lower, 2))
    via(x, level(lower, 2))
    riser(x, level(lower, 2), level(upper, 1))
    via(high["lat"], level(upper, 1))
    assert abs(x - high["lat"]) < 1e-6, "the latch node does not line up"

    # Run the gated clock out through the top edge
    x = high["o1"]
    via(x, level(upper, 3))
    draw.box(MET2, x - half, level(upper, 3) - 0.16, x + half, height)
    ports["GCLKW"] = x

    # Join both VSS rails through a strap at the right edge
    strap = width - 0.13
    draw.box(MET2, strap - half, 0, strap + half, height)
    for y in (RAIL_TOP / 2, height - RAIL_TOP / 2):
        draw.square(VIA, strap, y, 0.15)
    draw.box(BOUNDARY, 0, 0, width, height)

    # Label the ports
    for name in ("EN", "WE", "GCLK"):
        draw.label(MET2, name, ports[name], 0.2)
    draw.label(MET2, "GCLKW", ports["GCLKW"], height - 0.2)
    draw.label(MET1, "VDD", width / 2, vdd)
    draw.label(MET1, "VSS", width / 2, RAIL_TOP / 2)

    # Write the GDS
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print("draw_wgate: wrote %s, %.2f x %.2f um" % (path, box.width(), box.height()))
    for name, row in (("lower", lower), ("upper", upper)):
        print("draw_wgate: %s row %s" % (name, " ".join("%s=%.3f" % item for item in row.x.items())))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bearf_wgate.gds")
