# BEARF access control layout
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw_dff import PTAP_LI, RAIL_TOP, Flipped, cut_span, draw_implants, draw_vdd_rail, draw_vss_rail  # noqa: E402
from kit import BOUNDARY, CONTACT, DIFF, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, VIA, Drawing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "bearf_ctrl.spice")
RAILS = ("VDD", "VSS")

# Outputs of the delay stages, joined to the next stage inside the row so that no track loads them
LOCAL = ("c1", "c3", "c5", "acc_d", "s1", "s3", "s5")
BRIDGED = ("c2", "c4", "c6", "d1", "s2", "s4", "s6")

# Fingers of the devices wider than their row's diffusion
FINGERS = {
    "xg_p1": 2, "xg_p2": 2, "xgd_n": 2, "xgd_p": 5, "xa_p1": 2, "xa_p2": 2, "xai_p": 3,
    "xwi_n": 2, "xwi_p": 3, "xwl_p": 2, "xwe_n": 2, "xwe_p": 2,
    "xr_p": 2, "xrd_p": 4, "xsd_n": 2, "xsd_p": 6,
    "xrwi_p": 2, "xrri_p": 2, "xpi_p": 2, "xpd_n": 2, "xpd_p": 5,
}


def C(n, p):
    """A contact column: the n and p side nets, "~net" for a node left without a contact, "-" for no diffusion."""
    return ("c", n, p)


def G(n, p):
    """A gate column: the nfet and pfet drawn in it, either may be None."""
    return ("g", n, p)


BREAK = ("break",)

# Lower row, upright: clock gate, chopper, access window and write enables
ROW_CLOCK = [
    C("CLAMP_N", "CLAMP_N"), G("xcl_n", "xcl_p"), C("VSS", "VDD"),
    G("xg_n2", "xg_p2"), C("~g1", "gclk_b"), G("xg_n1", "xg_p1"), C("gclk_b", "VDD"),
    G("xg_n3", "xg_p1"), C("~g2", "gclk_b"), G("xg_n4", "xg_p2"), C("VSS", "VDD"), BREAK,
    C("GCLK", "GCLK"), G("xgd_n", "xgd_p"), C("VSS", "VDD"), G("xgd_n", "xgd_p"), C("GCLK", "GCLK"),
    G(None, "xgd_p"), C("-", "VDD"), G(None, "xgd_p"), C("-", "GCLK"), G(None, "xgd_p"), C("-", "VDD"), BREAK,
    C("c1", "c1"), G("xc1_n", "xc1_p"), C("VSS", "VDD"), G("xc2_n", "xc2_p"), C("c2", "c2"), BREAK,
    C("c3", "c3"), G("xc3_n", "xc3_p"), C("VSS", "VDD"), G("xc4_n", "xc4_p"), C("c4", "c4"), BREAK,
    C("c5", "c5"), G("xc5_n", "xc5_p"), C("VSS", "VDD"), G("xc6_n", "xc6_p"), C("c6", "c6"), BREAK,
    C("c7", "c7"), G("xc7_n", "xc7_p"), C("VSS", "VDD"),
    G("xa_n2", "xa_p2"), C("~a1", "acc_b"), G("xa_n1", "xa_p1"), C("acc_b", "VDD"),
    G("xa_n3", "xa_p1"), C("~a2", "acc_b"), G("xa_n4", "xa_p2"), C("VSS", "VDD"), BREAK,
    C("-", "acc"), G(None, "xai_p"), C("-", "VDD"), G(None, "xai_p"), C("acc", "acc"),
    G("xai_n", "xai_p"), C("VSS", "VDD"), G("xd1_n", "xd1_p"), C("d1", "d1"), BREAK,
    C("acc_d", "acc_d"), G("xd2_n", "xd2_p"), C("VSS", "VDD"),
    G("xw_n2", "xw_p2"), C("~w1", "win_b"), G("xw_n1", "xw_p1"), C("win_b", "VDD"), BREAK,
    C("win", "win"), G("xwi_n", "xwi_p"), C("VSS", "VDD"), G("xwi_n", "xwi_p"), C("win", "win"),
    G(None, "xwi_p"), C("-", "VDD"), BREAK,
    C("WLEN", "WLEN"), G("xwl_n", "xwl_p"), C("VSS", "VDD"), G(None, "xwl_p"), C("-", "WLEN"), BREAK,
    C("WEP", "WEP"), G("xwe_n", "xwe_p"), C("VSS", "VDD"), G("xwe_n", "xwe_p"), C("WEP", "WEP"),
]

# Middle row, mirrored onto the shared VDD line and drawn right to left, so that the enables
# that WIN drives sit above the WIN driver: read and write enables, sense delay
ROW_ENABLE = [
    C("RLEN", "RLEN"), G("xrd_n", "xrd_p"), C("VSS", "VDD"), G(None, "xrd_p"), C("-", "RLEN"),
    G(None, "xrd_p"), C("-", "VDD"), G(None, "xrd_p"), C("-", "RLEN"), BREAK,
    C("rd_b", "VDD"), G("xrl_n1", "xrl_p1"), C("~r1", "rd_b"), G("xrl_n2", "xrl_p2"), C("~r2", "VDD"),
    G("xrl_n3", "xrl_p3"), C("~r3", "rd_b"), G("xrl_n4", "xrl_p4"), C("VSS", "VDD"), BREAK,
    C("wr_b", "wr_b"), G("xe_n1", "xe_p1"), C("~e1", "VDD"), G("xe_n2", "xe_p2"), C("~e2", "wr_b"),
    G("xe_n3", "xe_p3"), C("VSS", "VDD"), G("xr_n", "xr_p"), C("web", "web"),
    G(None, "xr_p"), C("-", "VDD"), BREAK,
    C("web_sae", "web_sae"), G("xrs_n", "xrs_p"), C("VSS", "VDD"), BREAK,
    C("s1", "s1"), G("xs1_n", "xs1_p"), C("VSS", "VDD"), G("xs2_n", "xs2_p"), C("s2", "s2"), BREAK,
    C("s3", "s3"), G("xs3_n", "xs3_p"), C("VSS", "VDD"), G("xs4_n", "xs4_p"), C("s4", "s4"), BREAK,
    C("s5", "s5"), G("xs5_n", "xs5_p"), C("VSS", "VDD"), G("xs6_n", "xs6_p"), C("s6", "s6"), BREAK,
    C("sae_b", "VDD"), G("xsa_n1", "xsa_p1"), C("~sa1", "sae_b"), G("xsa_n2", "xsa_p2"), C("~sa2", "VDD"),
    G("xsa_n3", "xsa_p3"), C("VSS", "sae_b"), BREAK,
    C("SAE", "SAE"), G("xsd_n", "xsd_p"), C("VSS", "VDD"), G("xsd_n", "xsd_p"), C("SAE", "SAE"),
    G(None, "xsd_p"), C("-", "VDD"), G(None, "xsd_p"), C("-", "SAE"), G(None, "xsd_p"), C("-", "VDD"),
    G(None, "xsd_p"), C("-", "SAE"),
]

# Upper row, upright: replica row drivers and their loads, then the replica detectors and the
# precharge release at the end nearer the margin that brings ACC_B
ROW_PRECHARGE = [
    C("VSS", "-"), G("xrw_nb", None), C("~wrep_s2", "-"), G("xrw_nm", None), C("~wrep_s1", "VDD"),
    G("xrw_nt", "xrw_p"), C("wrep_b", "wrep_b"), BREAK,
    C("wl_rep", "wl_rep"), G("xrwi_n", "xrwi_p"), C("VSS", "VDD"), G(None, "xrwi_p"), C("-", "wl_rep"), BREAK,
    C("VSS", "-"), G("xrr_nb", None), C("~rrep_s2", "-"), G("xrr_nm", None), C("~rrep_s1", "VDD"),
    G("xrr_nt", "xrr_p"), C("rrep_b", "rrep_b"), BREAK,
    C("rwl_rep", "rwl_rep"), G("xrri_n", "xrri_p"), C("VSS", "VDD"), G(None, "xrri_p"), C("-", "rwl_rep"), BREAK,
    C("VSS", "-"),
]

# Replica word-line loads, gates on VSS under an empty p side
for _name in ["xlw_g%d" % k for k in range(4)] + ["xlw_w%d" % k for k in range(2)]:
    ROW_PRECHARGE += [G(_name, None), C("VSS", "-")]
ROW_PRECHARGE += [BREAK, C("VSS", "-")]
for _name in ["xlr_g%d" % k for k in range(4)] + ["xlr_w%d" % k for k in range(2)]:
    ROW_PRECHARGE += [G(_name, None), C("VSS", "-")]

ROW_PRECHARGE += [
    BREAK,
    C("wl_clear", "wl_clear"), G("xwc_n", "xwc_p"), C("VSS", "VDD"), G("xrc_n", "xrc_p"), C("rwl_clear", "rwl_clear"),
    BREAK,
    C("VSS", "VDD"), G("xp_n3", "xp_p3"), C("~p2", "pre_nand"), G("xp_n2", "xp_p2"), C("~p1", "VDD"),
    G("xp_n1", "xp_p1"), C("pre_nand", "pre_nand"), BREAK,
    C("-", "VDD"), G(None, "xpi_p"), C("pre_b", "pre_b"), G("xpi_n", "xpi_p"), C("VSS", "VDD"),
    G("xpd_n", "xpd_p"), C("PRE_N", "PRE_N"), G("xpd_n", "xpd_p"), C("VSS", "VDD"),
    G(None, "xpd_p"), C("-", "PRE_N"), G(None, "xpd_p"), C("-", "VDD"), G(None, "xpd_p"), C("-", "PRE_N"),
]

ROWS = [ROW_CLOCK, ROW_ENABLE, ROW_PRECHARGE]

# Vertical plan of a row from its VSS edge (um), with the flip-flop's rail and tap
NDIFF_BOTTOM = 0.81
FIRST_LEVEL = 0.36        # n diffusion to the lower poly contact's centre
LEVEL_PITCH = 0.54
LAST_LEVEL = 0.36         # upper poly contact's centre to p diffusion
TAP_TO_PDIFF = 0.475

# Horizontal rules (um)
CUT = CONTACT
GATE_TO_CUT = 0.055
DIFF_END = 0.145          # a contact's centre to the diffusion's end
DIFF_GAP = 0.27
GATE_PITCH = 0.43         # gate to gate, so that a poly pad keeps 0.21 um from the next gate
POLY_SPACE = 0.21
PAD_OVERHANG = 0.06       # a poly pad past the edge of a 0.15 um gate
STEP_GAP = 0.33           # gate edge to gate edge across a change of width
DIFF_BEYOND_GATE = 0.25
ENDCAP = 0.13
PIN_PITCH = 0.34          # two second-metal columns, one passing the other's via pad

# Metal geometry
TRACK = 0.17
TRACK_PITCH = 0.46
TRACK_SPACE = 0.30        # track ends of two nets on one line, via pads included
MCON_HALF = 0.145
VIA_HALF = 0.13
STUB = 0.14
CHANNEL_CLEAR = 0.40      # row edge to the nearest track's centre
LINE_CLEAR = 0.60         # the same past a VDD line centred on the row's edge
CHANNEL_END = 0.30
MARGIN_PITCH = 0.46
VSS_JOIN = 0.35           # left margin columns that join the rails
VDD_JOIN = 0.85
LEFT = 1.45               # first column of every row, left of any margin columns of shared nets


def load_devices(path):
    # Read every device of the schematic: drain, gate, source, kind, w, l
    devices = {}
    inside = False
    for line in open(path):
        line = line.split("$")[0].strip()
        if line.lower().startswith(".subckt bearf_ctrl"):
            inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
        if not inside or not line.lower().startswith("x"):
            continue
        fields = line.split()
        values = dict(re.findall(r"(\w+)=([\d.]+)", line))
        kind = "n" if "nfet" in fields[5] else "p"
        devices[fields[0]] = {"d": fields[1], "g": fields[2], "s": fields[3], "kind": kind,
                              "w": float(values["w"]), "l": float(values["l"])}
    return devices


DEVICES = load_devices(SCHEMATIC)


def finger(name):
    device = DEVICES[name]
    return device["w"] / FINGERS.get(name, 1), device["l"]


def bare(net):
    return net[1:] if net.startswith("~") else net


def signal(net):
    return net not in RAILS and net != "-" and not net.startswith("~")


class Row:
    """A chain of contact and gate columns with nfets along the VSS rail and pfets along the VDD line."""

    def __init__(self, items, name, left=LEFT, mirror=False):
        self.name = name
        self.items = items
        self.left = left
        self.mirror = mirror
        gates = [item for item in items if item[0] == "g"]
        self.nmax = max(finger(item[1])[0] for item in gates if item[1])
        self.pmax = max(finger(item[2])[0] for item in gates if item[2])
        self.n_top = NDIFF_BOTTOM + self.nmax
        self.levels = (self.n_top + FIRST_LEVEL, self.n_top + FIRST_LEVEL + LEVEL_PITCH)
        self.p_bottom = self.levels[1] + LAST_LEVEL
        self.p_top = self.p_bottom + self.pmax
        self.height = round((self.p_top + TAP_TO_PDIFF) * 200) / 200
        self.check()
        self.place()

    def width_at(self, index, side):
        item = self.items[index]
        name = item[1 + side]
        return finger(name)[0] if name else None

    def length_at(self, index):
        item = self.items[index]
        return max(finger(name)[1] for name in item[1:3] if name)

    def check(self):
        # Check each gate's drain and source against its neighbours and its gate net against the others
        for index, item in enumerate(self.items):
            if item[0] != "g":
                continue
            left, right = self.items[index - 1], self.items[index + 1]
            assert left[0] == "c" and right[0] == "c", "%s: gate %s needs a contact on each side" % (self.name, item)
            nets = set()
            for side in (0, 1):
                name = item[1 + side]
                if not name:
                    continue
                device = DEVICES[name]
                assert device["kind"] == "np"[side], "%s is on the wrong side" % name
                found = {bare(left[1 + side]), bare(right[1 + side])}
                assert found == {device["d"], device["s"]}, "%s joins %s, not %s" % (name, found, {device["d"], device["s"]})
                nets.add(device["g"])
            assert len(nets) == 1, "gate column %s has gates %s" % (item, nets)
        for item in self.items:
            if item[0] == "c" and signal(item[1]) and signal(item[2]):
                assert item[1] == item[2], "contact column %s holds two signals" % (item,)

    def pins(self, index):
        item = self.items[index]
        if item[0] == "g":
            return True
        return item[0] == "c" and (signal(item[1]) or signal(item[2]))

    def place(self):
        # Space each column from the one before it
        self.x = []
        x = self.left
        previous = None
        last_gate = None
        for index, item in enumerate(self.items):
            if item[0] == "break":
                x += DIFF_END + DIFF_GAP + DIFF_END
                previous = None
                last_gate = None
                self.x.append(None)
                continue
            if previous is not None:
                if item[0] == "g":
                    step = self.length_at(index) / 2 + GATE_TO_CUT + CUT / 2
                    if last_gate is not None:
                        gap = GATE_PITCH
                        between = self.items[index - 1]
                        for side in (0, 1):
                            a, b = self.width_at(last_gate, side), self.width_at(index, side)
                            if a and b and a != b and between[1 + side] != "-":
                                gap = max(gap, STEP_GAP + (self.length_at(last_gate) + self.length_at(index)) / 2)
                        gap = max(gap, (self.length_at(last_gate) + self.length_at(index)) / 2 + POLY_SPACE + PAD_OVERHANG)
                        step = max(step, self.x[last_gate] + gap - x)
                else:
                    step = self.length_at(previous) / 2 + GATE_TO_CUT + CUT / 2
                if self.pins(index) and self.pins(previous):
                    step = max(step, PIN_PITCH)
                x += step
            x = round(x * 200) / 200
            self.x.append(x)
            previous = index
            if item[0] == "g":
                last_gate = index
        self.right = x + DIFF_END

    def visual(self, x):
        # Map a column's place to the drawing, right to left in a mirrored row
        return self.left + self.right - DIFF_END - x if self.mirror else x

    def layout_pins(self, out):
        return [(self.visual(x), ys, net) for x, ys, net in self.draw(out)]

    def side_span(self, side, width):
        if side == 0:
            return NDIFF_BOTTOM, NDIFF_BOTTOM + width
        return self.p_top - width, self.p_top

    def neighbour_gates(self, index):
        found = []
        for step in (-1, 1):
            other = index + step
            if 0 <= other < len(self.items) and self.items[other][0] == "g":
                found.append(other)
        return found

    def draw(self, out):
        items = self.items
        pins = []

        # Draw each device's diffusion, to the next contact or 0.25 um past a narrower neighbour
        for index, item in enumerate(items):
            if item[0] != "g":
                continue
            x = self.x[index]
            for side in (0, 1):
                name = item[1 + side]
                if not name:
                    continue
                width, length = finger(name)
                ends = []
                for direction in (-1, 1):
                    contact = index + direction
                    beyond = contact + direction
                    other = self.width_at(beyond, side) if 0 <= beyond < len(items) and items[beyond][0] == "g" else None
                    edge = self.x[contact]
                    if other is None:
                        ends.append(edge + direction * DIFF_END)
                    elif other >= width:
                        ends.append(edge)
                    else:
                        reach = x + direction * (length / 2 + DIFF_BEYOND_GATE)
                        ends.append(max(reach, edge) if direction > 0 else min(reach, edge))
                y0, y1 = self.side_span(side, width)
                out.box(DIFF, min(ends), y0, max(ends), y1)

        # Fill each shared contact at the narrower width
        for index, item in enumerate(items):
            if item[0] != "c":
                continue
            gates = self.neighbour_gates(index)
            for side in (0, 1):
                widths = [self.width_at(g, side) for g in gates if self.width_at(g, side)]
                if len(widths) == 2:
                    y0, y1 = self.side_span(side, min(widths))
                    out.box(DIFF, self.x[gates[0]], y0, self.x[gates[1]], y1)

        # Give the gate columns their poly contact levels, alternating along the row
        level_of = {}
        for index, item in enumerate(items):
            if item[0] == "g":
                level_of[index] = self.levels[len(level_of) % 2]

        # Draw the contacts, their li to the rails and their pins
        local_gates = set()
        for index, item in enumerate(items):
            if item[0] != "c":
                continue
            x = self.x[index]
            gates = self.neighbour_gates(index)
            vias = []
            for side in (0, 1):
                net = item[1 + side]
                if net == "-" or net.startswith("~"):
                    continue
                widths = [self.width_at(g, side) for g in gates if self.width_at(g, side)]
                assert widths, "%s: contact %s has no diffusion on side %d" % (self.name, item, side)
                y0, y1 = self.side_span(side, min(widths))
                count, margin = cut_span(y1 - y0)
                low = y0 + margin
                for k in range(count):
                    out.box(LICON, x - CUT / 2, low + 2 * k * CUT, x + CUT / 2, low + (2 * k + 1) * CUT)
                top = low + (2 * count - 1) * CUT
                if net == "VSS":
                    assert side == 0
                    out.box(LI, x - CUT / 2, sum(PTAP_LI) / 2, x + CUT / 2, top + 0.08)
                elif net == "VDD":
                    assert side == 1
                    out.box(LI, x - CUT / 2, low - 0.08, x + CUT / 2, self.height)
                else:
                    out.box(LI, x - CUT / 2, low - 0.08, x + CUT / 2, top + 0.08)
                    vias.append(((low + top) / 2, net))
            if vias and vias[0][1] in LOCAL + BRIDGED:
                # Join the drains and the next stage's gate across the gate band, in li over a rail
                # contact or in first metal over a diffusion break and the next contact
                net = vias[0][1]
                gate = index + 3
                assert len(vias) == 2 and items[gate][0] == "g", "%s: %s is not a chain stage" % (self.name, net)
                assert DEVICES[items[gate][1] or items[gate][2]]["g"] == net, "%s does not drive %s" % (net, items[gate])
                level = level_of[gate]
                out.box(LI, x - CUT / 2, vias[0][0], x + CUT / 2, vias[1][0])
                if net in LOCAL:
                    assert not self.pins(index + 2), "%s: %s passes a signal contact" % (self.name, net)
                    out.box(LI, x - CUT / 2, level - CUT / 2, self.x[gate], level + CUT / 2)
                else:
                    assert items[index + 1] == BREAK and items[index + 2][0] == "c", "%s: %s crosses no break" % (self.name, net)
                    for end in (x, self.x[gate]):
                        out.square(MCON, end, level, CUT)
                    out.box(MET1, x - MCON_HALF, level - MCON_HALF, self.x[gate] + MCON_HALF, level + MCON_HALF)
                local_gates.add(gate)
            elif vias:
                pins.append((x, [y for y, _ in vias], vias[0][1]))

        # Draw the gate columns, their poly contacts and their pins
        for index, item in enumerate(items):
            if item[0] != "g":
                continue
            x = self.x[index]
            level = level_of[index]
            n_name, p_name = item[1], item[2]
            if n_name:
                length = finger(n_name)[1]
                out.box(POLY, x - length / 2, NDIFF_BOTTOM - ENDCAP, x + length / 2, level)
            if p_name:
                length = finger(p_name)[1]
                out.box(POLY, x - length / 2, level, x + length / 2, self.p_top + ENDCAP)
            out.box(POLY, x - 0.135, level - 0.165, x + 0.135, level + 0.165)
            out.square(LICON, x, level, CUT)
            out.box(LI, x - CUT / 2, level - 0.165, x + CUT / 2, level + 0.165)
            if index not in local_gates:
                pins.append((x, [level], DEVICES[n_name or p_name]["g"]))
        out.box(NPC, self.left - 0.5, self.levels[0] - 0.19, self.right + 0.5, self.levels[1] + 0.19)

        # Draw each pin's cut, first-metal pad and via
        for x, ys, net in pins:
            for y in ys:
                out.square(MCON, x, y, CUT)
                out.box(MET1, x - MCON_HALF, y - 0.16, x + MCON_HALF, y + 0.16)
                out.square(VIA, x, y, 0.15)
                out.box(MET2, x - VIA_HALF, y - 0.16, x + VIA_HALF, y + 0.16)
        return pins


class Frame(Flipped):
    """Drawing in a row's own frame, flipped for the middle row and drawn right to left with it."""

    def __init__(self, draw, base, flip, row=None):
        super().__init__(draw, base, flip)
        self.row = row

    def box(self, layer, x0, y0, x1, y1):
        if self.row:
            x0, x1 = self.row.visual(x0), self.row.visual(x1)
        super().box(layer, x0, y0, x1, y1)


class Dry:
    """A drawing that keeps nothing, to list a row's pins before the floorplan is known."""

    def box(self, *args):
        pass

    def square(self, *args):
        pass


def assign_tracks(spans):
    # Pack each net's span on the first track, counted from the row outwards, whose last span ends in time
    ends = []
    tracks = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for number, end in enumerate(ends):
            if end + TRACK_SPACE <= low:
                ends[number] = high
                tracks[net] = number
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks, len(ends)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bearf_ctrl")
    draw = Drawing(layout, top)

    # Check that every device is drawn with its fingers
    drawn = {}
    for items in ROWS:
        for item in items:
            if item[0] == "g":
                for name in item[1:3]:
                    if name:
                        drawn[name] = drawn.get(name, 0) + 1
    for name in DEVICES:
        assert drawn.get(name) == FINGERS.get(name, 1), "%s is drawn %d times" % (name, drawn.get(name, 0))
    assert set(drawn) <= set(DEVICES), "devices missing from the schematic: %s" % (set(drawn) - set(DEVICES))

    # Plan the rows and list their pins
    print("draw_ctrl: placing three rows")
    names = ("lower", "middle", "upper")
    mirrors = (False, True, False)
    rows = [Row(items, name, LEFT, mirror) for items, name, mirror in zip(ROWS, names, mirrors)]
    pins = [row.layout_pins(Dry()) for row in rows]

    # Join each net that two rows share through a column of its own, in the margin nearer its pins
    nets = [{net for _, _, net in row_pins if net != "VDD"} for row_pins in pins]
    shared = sorted({net for a in range(3) for b in range(a + 1, 3) for net in nets[a] & nets[b]})
    right = max(row.right for row in rows)
    sides = {}
    for net in shared:
        spans = [[x for x, _, name in row_pins if name == net] for row_pins in pins]
        to_left = sum(min(xs) - LEFT for xs in spans if xs)
        to_right = sum(right - max(xs) for xs in spans if xs)
        sides[net] = "left" if to_left < to_right else "right"
    left_nets = [net for net in shared if sides[net] == "left"]
    right_nets = [net for net in shared if sides[net] == "right"]

    # Shift the rows right to make room for the left margin's columns
    shift = len(left_nets) * MARGIN_PITCH
    rows = [Row(items, name, LEFT + shift, mirror) for items, name, mirror in zip(ROWS, names, mirrors)]
    pins = [row.layout_pins(Dry()) for row in rows]
    for row, row_pins in zip(rows, pins):
        print("draw_ctrl: %s row %.2f um, %d pins" % (row.name, row.right - shift, len(row_pins)))
    right = max(row.right for row in rows)
    margin_x = {net: VDD_JOIN + (k + 1) * MARGIN_PITCH for k, net in enumerate(left_nets)}
    margin_x.update({net: right + 0.8 + k * MARGIN_PITCH for k, net in enumerate(right_nets)})
    width = round((right + 0.8 + max(len(right_nets) - 1, 0) * MARGIN_PITCH + 0.6) * 200) / 200
    print("draw_ctrl: %s joined on the left, %s on the right" % (", ".join(left_nets), ", ".join(right_nets)))

    # Give each net a span on a track of each row's channel
    plans = []
    for number, row_pins in enumerate(pins):
        spans = {}
        for x, _, net in row_pins:
            if net == "VDD":
                continue
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in shared:
            if net in spans:
                low, high = spans[net]
                spans[net] = (min(low, margin_x[net]), max(high, margin_x[net]))
        spans = {net: (low - MCON_HALF, high + MCON_HALF) for net, (low, high) in spans.items()}
        tracks, count = assign_tracks(spans)
        plans.append((spans, tracks, count))
    print("draw_ctrl: %s tracks, %d nets between rows" % (", ".join(str(plan[2]) for plan in plans), len(shared)))

    # Stack the lower channel, the lower row, the mirrored middle row, its channel, the upper row and its channel
    def extent(count):
        return (count - 1) * TRACK_PITCH

    lower, middle, upper = rows
    base_lower = round((CHANNEL_END + extent(plans[0][2]) + CHANNEL_CLEAR) * 200) / 200
    vdd_lower = base_lower + lower.height
    base_middle = vdd_lower + middle.height
    base_upper = round((base_middle + CHANNEL_CLEAR + extent(plans[1][2]) + CHANNEL_CLEAR) * 200) / 200
    vdd_upper = base_upper + upper.height
    height = round((vdd_upper + LINE_CLEAR + extent(plans[2][2]) + CHANNEL_END) * 200) / 200
    frames = (Frame(draw, base_lower, False), Frame(draw, base_middle, True), Frame(draw, base_upper, False))
    vdd_of = (vdd_lower, vdd_lower, vdd_upper)

    def track_y(number, track):
        if number == 0:
            return base_lower - CHANNEL_CLEAR - track * TRACK_PITCH
        if number == 1:
            return base_middle + CHANNEL_CLEAR + track * TRACK_PITCH
        return vdd_upper + LINE_CLEAR + track * TRACK_PITCH

    # Draw the rows
    print("draw_ctrl: drawing the rows, %.2f x %.2f um" % (width, height))
    for row, frame in zip(rows, frames):
        row.draw(Frame(draw, frame.base, frame.flip, row))

    # Draw the VSS rails, the VDD lines and the implants and n-wells between them
    for row, frame in zip(rows, frames):
        draw_vss_rail(frame, width)
        draw_implants(frame, row, width)
    frames[2].box(NSDM, 0, upper.height, width, upper.height + 0.335)
    frames[2].box(NWELL, 0, upper.height, width, upper.height + 0.45)
    for y in (vdd_lower, vdd_upper):
        draw_vdd_rail(draw, y, width)

    # Run each pin to its track, or a tied gate to its row's VDD line
    print("draw_ctrl: routing the channels")
    for number, (row_pins, frame) in enumerate(zip(pins, frames)):
        spans, tracks, _ = plans[number]
        for x, ys, net in row_pins:
            ys = [frame.y(y) for y in ys]
            target = vdd_of[number] if net == "VDD" else track_y(number, tracks[net])
            draw.box(MET2, x - STUB / 2, min(ys + [target]), x + STUB / 2, max(ys + [target]))
            draw.via_pad(x, target)
        for net, (low, high) in spans.items():
            y = track_y(number, tracks[net])
            draw.box(MET1, low, y - TRACK / 2, high, y + TRACK / 2)

    # Join the shared nets in the right margin, and the rails in the left one
    for net, x in margin_x.items():
        ends = [track_y(number, plans[number][1][net]) for number in range(3) if net in plans[number][1]]
        draw.box(MET2, x - STUB / 2, min(ends), x + STUB / 2, max(ends))
        for y in ends:
            draw.via_pad(x, y)
    rails_y = (base_lower + RAIL_TOP / 2, base_middle - RAIL_TOP / 2, base_upper + RAIL_TOP / 2)
    draw.box(MET2, VSS_JOIN - STUB / 2, min(rails_y), VSS_JOIN + STUB / 2, max(rails_y))
    for y in rails_y:
        draw.via_pad(VSS_JOIN, y)
    draw.box(MET2, VDD_JOIN - STUB / 2, vdd_lower, VDD_JOIN + STUB / 2, vdd_upper)
    for y in (vdd_lower, vdd_upper):
        draw.via_pad(VDD_JOIN, y)
    draw.box(BOUNDARY, 0, 0, width, height)

    # Label the ports on their tracks, the lowest channel's where a net has several
    for net in ("CLK", "CLAMP", "EN", "WE", "CLAMP_N", "GCLK", "PRE_N", "WLEN", "RLEN", "SAE", "WEP"):
        number = min(k for k in range(3) if net in plans[k][1])
        low, high = plans[number][0][net]
        draw.label(MET1, net, low + 0.1, track_y(number, plans[number][1][net]))
    draw.label(MET1, "VDD", 0.3, vdd_lower)
    draw.label(MET1, "VSS", 0.3, base_lower + RAIL_TOP / 2)

    # Write the GDS
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print("draw_ctrl: wrote %s, %.2f x %.2f um" % (path, box.width(), box.height()))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bearf_ctrl.gds")
