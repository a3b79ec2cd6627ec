#!/usr/bin/env python3
"""Hold SNM from butterfly curves

usage: butterfly.py [RUN_DIR]
  RUN_DIR defaults to $SIGNOFF_DIR, with no fallback to the current directory.
  Reads RUN_DIR/snm_q.dat (q forced, columns q and qb) and RUN_DIR/snm_qb.dat
  (qb forced, columns qb and q), as wrdata writes one vector of a DC sweep.
  Prints snm_q0_mv (lobe with q low), snm_q1_mv (lobe with q high) and snm_mv,
  the smaller, as the side of the largest square in mV. Exits non-zero on a
  missing, empty, short or garbled file.
"""

import bisect
import math
import os
import sys
from pathlib import Path

FILES = ("snm_q.dat", "snm_qb.dat")
MIN_POINTS = 20


class BadInput(Exception):
    pass


def read_curve(path):
    """[(forced, recorded)] of one wrdata file, the forced voltage strictly rising."""
    if not path.is_file():
        raise BadInput(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise BadInput(f"{path}:{number}: expected two numbers, got {line.strip()[:80]!r}")
        try:
            x, y = float(words[0]), float(words[1])
        except ValueError:
            raise BadInput(f"{path}:{number}: not numbers: {line.strip()[:80]!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise BadInput(f"{path}:{number}: not finite: {line.strip()[:80]!r}")
        rows.append((x, y))
    if not rows:
        raise BadInput(f"{path}: empty")
    if len(rows) < MIN_POINTS:
        raise BadInput(f"{path}: only {len(rows)} points, at least {MIN_POINTS} needed")
    for (x0, _), (x1, _) in zip(rows, rows[1:]):
        if not x1 > x0:
            raise BadInput(f"{path}: the swept voltage does not rise strictly ({x0} then {x1})")
    return rows


def check_pair(q_forced, qb_forced):
    """Both sweeps must start at 0 and cover the same range, with readings inside it."""
    span_q, span_qb = q_forced[-1][0] - q_forced[0][0], qb_forced[-1][0] - qb_forced[0][0]
    if abs(span_q - span_qb) > 0.02 * max(span_q, span_qb):
        raise BadInput(f"the sweeps cover different ranges: {span_q} V and {span_qb} V")
    for name, rows, span in ((FILES[0], q_forced, span_q), (FILES[1], qb_forced, span_qb)):
        if abs(rows[0][0]) > 0.02 * span:
            raise BadInput(f"{name}: the sweep starts at {rows[0][0]} V, not at 0")
        low, high = min(y for _, y in rows), max(y for _, y in rows)
        if low < -0.2 * span or high > 1.2 * span:
            raise BadInput(f"{name}: readings from {low} to {high} V lie far outside the sweep's 0 to {span} V")


def rotated(points):
    """(u, v) = ((x - y)/sqrt2, (x + y)/sqrt2) of a transfer curve, sorted by u."""
    turned = [((x - y) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in points]
    steps = [u1 - u0 for (u0, _), (u1, _) in zip(turned, turned[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise BadInput("a transfer curve turns back on itself, so it is no inverter's")
    return sorted(turned)


def interpolate(curve, us, u):
    i = bisect.bisect_left(us, u)
    if i < len(us) and us[i] == u:
        return curve[i][1]
    (u0, v0), (u1, v1) = curve[i - 1], curve[i]
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def lobes(q_forced, qb_forced):
    """(q-low lobe, q-high lobe) square sides in volts, by Seevinck's rotated axes.

    A square with sides along q and qb fits in a lobe exactly when its two diagonal
    corners lie between the curves, so its side is the largest v-gap over sqrt2.
    The gap of two piecewise-linear curves peaks at a breakpoint of one of them.
    A closed lobe (a monostable sample) reads about 0, or below 0 where the curves
    no longer cross. The labels hold for inverters with a gain above 1.
    """
    # Rotate both curves into the (q, qb) plane's diagonal axes
    curve_a = rotated(q_forced)
    curve_b = rotated([(q, qb) for qb, q in qb_forced])

    # Take the gap at every breakpoint of their common range
    low = max(curve_a[0][0], curve_b[0][0])
    high = min(curve_a[-1][0], curve_b[-1][0])
    if not high > low:
        raise BadInput("the two curves share no range of the rotated axis")
    grid = sorted({u for u, _ in curve_a + curve_b if low <= u <= high} | {low, high})
    us_a, us_b = [u for u, _ in curve_a], [u for u, _ in curve_b]
    gaps = [interpolate(curve_a, us_a, u) - interpolate(curve_b, us_b, u) for u in grid]

    # Curve A lies above curve B in the lobe where q is low
    return max(gaps) / math.sqrt(2), max(-gap for gap in gaps) / math.sqrt(2)


def main(argv):
    if len(argv) > 2 or len(argv) == 2 and argv[1].startswith("-"):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("butterfly.py: no run folder: give RUN_DIR or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        # Read and check both curves
        q_forced, qb_forced = (read_curve(Path(folder, name)) for name in FILES)
        check_pair(q_forced, qb_forced)
        print(f"butterfly.py: {len(q_forced)} and {len(qb_forced)} points from {folder}", file=sys.stderr)

        # Measure both lobes
        q0, q1 = lobes(q_forced, qb_forced)
    except BadInput as error:
        print(f"butterfly.py: error: {error}", file=sys.stderr)
        return 1

    print(f"snm_q0_mv = {q0 * 1e3:.6g}")
    print(f"snm_q1_mv = {q1 * 1e3:.6g}")
    print(f"snm_mv = {min(q0, q1) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
