# BEARF implant enclosure and poly cut spacing check
"""Finds diffusion and tap that their source-drain implant encloses by less than
0.125 um, and nitride poly cut (npc) closer than 0.09 um to a gate.

The kit's rules ask psdm and nsdm to enclose diffusion and tap by 0.125 um,
except at an edge where diffusion and tap butt, and npc to keep 0.09 um from
every gate, with no overlap (npc.4). The KLayout deck that signoff runs has
neither rule, Magic does not draw the implants as layers of their own, and
Magic derives its own npc from the poly contacts rather than judging the drawn
one, so this check stands in for both on every drawn block. It reports under
the names psd.5a (psdm), nsd.5a (nsdm) and npc.4.

Each layout is flattened and merged. The part of diffusion or tap inside an
implant that lies within 0.125 um of the implant's edge is a violation,
less the part within 0.125 um of an edge where diffusion and tap butt. The
implant is shrunk with octagon corners, so at an inner corner of the implant
the check is stricter than a circle by up to 10.4 nm. Diffusion or tap that
lies outside both implants is not judged here.

A gate is poly over diffusion. Npc within 0.09 um of a gate, measured as the
Euclidean distance between facing edges, is reported with that distance, npc
that touches a gate at 0 um, and npc over a gate as an overlap. Each pair of
edges closer than 0.09 um is a line of its own, so npc near the corner of a
gate gives two.

Usage: check_implants.py LAYOUT.gds [LAYOUT.gds ...]
Exit status 0 when every layout is clean, 1 when one has a violation, and 2
when a layout can't be judged (missing, unreadable, no single top cell, or no
diffusion or tap at all).
"""
import os
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NPC = (95, 20)
IMPLANTS = (("psd.5a", (94, 20), "psdm"), ("nsd.5a", (93, 44), "nsdm"))

# The kit's enclosure of diffusion or tap by either implant (um)
ENCLOSURE = 0.125

# The kit's spacing of npc to a gate (um)
NPC_GATE = 0.09

# Octagon corners in Region.sized
OCTAGON = 1


class LayoutError(Exception):
    pass


def merged(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def read(path):
    if not os.path.isfile(path):
        raise LayoutError("%s: no such layout" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError("%s: can't read the layout: %s" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError("%s: %d top cells, where one is needed" % (path, len(tops)))
    return layout, tops[0]


def box_um(box, dbu):
    return tuple(round(v * dbu, 3) for v in (box.left, box.bottom, box.right, box.top))


def npc_violations(layout, top, diff):
    """(rule, box in um, distance in um or None for an overlap) for npc near or over a gate"""
    gate = (diff & merged(layout, top, POLY)).merged()
    npc = merged(layout, top, NPC)
    found = []
    for polygon in (npc & gate).merged().each():
        found.append(("npc.4", box_um(polygon.bbox(), layout.dbu), None))
    spacing = int(round(NPC_GATE / layout.dbu))
    for pair in npc.separation_check(gate, spacing, False, db.Metrics.Euclidian).each():
        found.append(("npc.4", box_um(pair.bbox(), layout.dbu), round(pair.to_dtype(layout.dbu).distance(), 4)))
    return found


def violations(path):
    """Returns the layout's top cell name and a list of (rule, box in um, distance in um
    or None) for every violation."""
    layout, top = read(path)
    diff = merged(layout, top, DIFF)
    tap = merged(layout, top, TAP)
    if diff.is_empty() and tap.is_empty():
        raise LayoutError("%s: no diffusion or tap to judge" % path)
    distance = int(round(ENCLOSURE / layout.dbu))
    active = (diff + tap).merged()

    # Excuse the band around every edge where diffusion and tap butt
    butting = diff.edges() & tap.edges()
    excused = butting.extended(distance, distance, distance, distance, False).merged()

    found = []
    for rule, layer, _ in IMPLANTS:
        implant = merged(layout, top, layer)
        band = (active & implant) - implant.sized(-distance, OCTAGON) - excused
        for polygon in band.merged().each():
            found.append((rule, box_um(polygon.bbox(), layout.dbu), None))
    found += npc_violations(layout, top, diff)
    found.sort(key=lambda item: (item[0], item[1][1], item[1][0], item[1][2], item[1][3]))
    return top.name, found


def main(argv):
    if not argv:
        print("usage: check_implants.py LAYOUT.gds [LAYOUT.gds ...]", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            name, found = violations(path)
        except LayoutError as error:
            print("check_implants: ERROR %s" % error, flush=True)
            status = 2
            continue
        implants = dict((rule, text) for rule, _, text in IMPLANTS)
        for rule, box, distance in found:
            if rule in implants:
                what = "%s encloses diffusion or tap by less than %.3f um" % (implants[rule], ENCLOSURE)
            elif distance is None:
                what = "npc overlaps a gate"
            else:
                what = "npc is %.4f um from a gate, less than %.3f um," % (distance, NPC_GATE)
            print("check_implants: %s %s: %s from (%.3f, %.3f) to (%.3f, %.3f)" % ((name, rule, what) + box))
        print("check_implants: %s: %d violations" % (name, len(found)), flush=True)
        if found:
            status = max(status, 1)
    print("check_implants: %s" % {0: "PASS", 1: "FAIL", 2: "ERROR"}[status], flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
