# BEARF write clock gate layout
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw_dff  # noqa: E402
from draw_dff import CUT, RAIL_TOP, STEP_GAP, Flipped, draw_vdd_rail  # noqa: E402
from kit import BOUNDARY, CONTACT, LI, MCON, MET1, MET2, VIA, Drawing  # noqa: E402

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
# A reaching contact is one-sided, and its li runs into the gate region up to
# the level listed with its key and side.
ROW_LOWER = {
    "chain": [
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
    ],
    "reach": [],
}

ROW_UPPER = {
    "chain": [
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
    ],
    "reach": [("a1", 1, 1), ("gw", 0, 1)],
}

# Horizontal rules (um)
LEFT_CONTACT = 0.40
POLY_SPACE = 0.21
EDGE_MARGIN = 0.40

# Metal geometry
TRACK = 0.32
PAD = 0.29
MCON_HALF = 0.115
MET2_WIDTH = 0.26

# Vertical plan of the flip-flop's rows, so that the rails, wells and implants abut
PLAN = draw_dff.Row(draw_dff.ROW_LOWER)


class Row(draw_dff.Row):
    """A flip-flop row holding the gate's devices, its poly contacts padded in first metal."""

    devices = DEVICES
    fingers = FINGERS
    left_contact = LEFT_CONTACT

    def plan(self):
        # Take the flip-flop's vertical plan
        self.n_bottom, self.n_top = PLAN.n_bottom, PLAN.n_top
        self.levels = PLAN.levels
        self.p_bottom, self.p_top = PLAN.p_bottom, PLAN.p_top
        self.height = PLAN.height

    def level_set(self, item):
        return set(item[4]) if isinstance(item[4], tuple) else {item[4]}

    def widen(self, before, contact, gate, x):
        # Keep each poly pad clear of the next gate column, and two pads on one level clear of each other
        half_before, half_after = self.length(before) / 2, self.length(gate) / 2
        pad = 0.135
        needed = POLY_SPACE + max(max(half_before, pad) + half_after, half_before + max(half_after, pad))
        if self.level_set(before) & self.level_set(gate):
            needed = max(needed, POLY_SPACE + max(half_before, pad) + max(half_after, pad))
        if self.widths(before) != self.widths(gate):
            needed = max(needed, STEP_GAP + half_before + half_after)

        # Centre the contact between the two gates
        shift = max(0.0, needed - (x - self.x[before[1]]))
        self.x[contact[1]] += shift / 2
        return shift

    def wire(self, out, xs):
        # Pad every poly contact in first metal
        for item in self.items:
            if item[0] == "g":
                for y in self.contacts(item):
                    out.box(MET1, xs[item[1]] - PAD / 2, y - TRACK / 2, xs[item[1]] + PAD / 2, y + TRACK / 2)

    def band(self, key, side):
        # Middle of a contact's li within its diffusion
        low, high = self.spans[key][side]
        return (low + high) / 2


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bearf_wgate")
    draw = Drawing(layout, top)

    # Check that every device is drawn with its fingers, each within its diffusion band
    Row.check((ROW_LOWER, ROW_UPPER))
    for name in DEVICES:
        band = PLAN.n_top - PLAN.n_bottom if name.split("_")[1].startswith("n") else PLAN.p_top - PLAN.p_bottom
        assert Row.finger(name)[0] <= band, "%s is wider than its diffusion band" % name

    # Plan both rows on the flip-flop's height
    print("draw_wgate: placing two rows")
    lower, upper = Row(ROW_LOWER), Row(ROW_UPPER)
    width = math.ceil((max(lower.right, upper.right) + EDGE_MARGIN) * 20 - 1e-6) / 20
    height = lower.height + upper.height
    vdd = lower.height
    low, high = lower.x, upper.x

    # Draw the lower row upright and the upper row mirrored onto the shared VDD line
    print("draw_wgate: drawing the rows")
    lower_frame = Flipped(draw, 0.0, False)
    upper_frame = Flipped(draw, height, True)
    lower.draw(lower_frame, width)
    upper.draw(upper_frame, width)

    def level(row, number):
        return row.levels[number] if row is lower else height - row.levels[number]

    def band(row, key, side):
        y = row.band(key, side)
        return y if row is lower else height - y

    # Draw the shared VDD rail
    draw_vdd_rail(draw, vdd, width)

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

    def riser(x, y0, y1):
        draw.box(MET2, x - half, min(y0, y1) - 0.16, x + half, max(y0, y1) + 0.16)

    ports = {}
    for name, key in (("EN", "g_en"), ("WE", "g_we")):
        x = low[key]
        draw.via_pad(x, level(lower, 2))
        draw.box(MET2, x - half, 0, x + half, level(lower, 2) + 0.16)
        ports[name] = x

    # Run the clock up to the AND in the upper row, on the third level there
    x = low["g_gclk"]
    draw.via_pad(x, level(lower, 2))
    draw.box(MET2, x - half, 0, x + half, level(upper, 3) + 0.16)
    draw.via_pad(x, level(upper, 3))
    track(x, high["g_gclk"], level(upper, 3))
    ports["GCLK"] = x

    # Run the latch node from the pass gate to the upper row
    x = low["lat"]
    cut(x, level(lower, 2))
    draw.via_pad(x, level(lower, 2))
    riser(x, level(lower, 2), level(upper, 1))
    draw.via_pad(high["lat"], level(upper, 1))
    assert abs(x - high["lat"]) < 1e-6, "the latch node does not line up"

    # Run the gated clock out through the top edge
    x = high["o1"]
    draw.via_pad(x, level(upper, 3))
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
