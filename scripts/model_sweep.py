#!/usr/bin/env python3
"""Read margin and error rate against rows and supply"""
import argparse
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import bearf_model  # noqa: E402
import model_blocks  # noqa: E402

SUPPLIES = (1.62, 1.71, 1.80, 1.89, 1.98)
SEED = 1
COPIES = 16
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e"]


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "bearf.limits.toml").read_text())
    return limits["corner"]


def header_text(corner, vdd, pdk_root):
    """A corner's model header with mismatch, in the form that signoff writes for a sample."""
    kit = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    lines = [f"* {corner['name']} at {vdd:.2f} V, seed {SEED}"]
    lines += [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
              ".param mismatch_factor=1"]
    lines += [f".include {kit}/continuous/parameters_fet_{process}.spice",
              f".include {kit}/continuous/parameters_res_{res}.spice",
              f".include {kit}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {kit}/continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice",
              f".include {kit}/rescap/{rescap}__lin.spice",
              f".option seed={SEED}",
              f".temp {corner['temp']}",
              f".param vdd={vdd:g}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def one_point(corner, vdd, netlist, out_dir, pdk_root):
    work_dir = out_dir / f"{corner['name']}_{vdd:.2f}"
    work_dir.mkdir(parents=True, exist_ok=True)
    header = work_dir / "header.spice"
    header.write_text(header_text(corner, vdd, pdk_root))
    blocks = model_blocks.measure(header, netlist, work_dir, copies=COPIES)
    return corner["name"], vdd, blocks


def svg_plot(series, x_label, y_label, log_x=False, width=460, height=300):
    """A plain line plot, one polyline for each named series of (x, y) points."""
    margin_left, margin_bottom, margin_top, margin_right = 60, 40, 20, 110
    xs = [x for points in series.values() for x, _ in points]
    ys = [y for points in series.values() for _, y in points]
    transform = math.log10 if log_x else (lambda value: value)
    x_low, x_high = transform(min(xs)), transform(max(xs))
    y_low, y_high = min(min(ys), 0.0), max(ys)
    span_x = (x_high - x_low) or 1.0
    span_y = (y_high - y_low) or 1.0

    def point(x, y):
        px = margin_left + (transform(x) - x_low) / span_x * (width - margin_left - margin_right)
        py = height - margin_bottom - (y - y_low) / span_y * (height - margin_bottom - margin_top)
        return px, py

    parts = [f'<g font-family="sans-serif" font-size="11">',
             f'<rect x="{margin_left}" y="{margin_top}" width="{width - margin_left - margin_right}" '
             f'height="{height - margin_top - margin_bottom}" fill="none" stroke="black"/>']
    for value in sorted(set(xs)):
        px, _ = point(value, y_low)
        parts.append(f'<text x="{px:.1f}" y="{height - margin_bottom + 14}" text-anchor="middle">{value:g}</text>')
    for fraction in (0.0, 0.25, 0.5, 0.75, 1.0):
        value = y_low + fraction * span_y
        _, py = point(min(xs), value)
        parts.append(f'<text x="{margin_left - 6}" y="{py + 4:.1f}" text-anchor="end">{value:.0f}</text>')
    zero_left, zero_y = point(min(xs), 0.0)
    zero_right, _ = point(max(xs), 0.0)
    parts.append(f'<line x1="{zero_left:.1f}" y1="{zero_y:.1f}" x2="{zero_right:.1f}" y2="{zero_y:.1f}" '
                 'stroke="grey" stroke-dasharray="3,3"/>')
    for index, (name, points) in enumerate(series.items()):
        colour = COLOURS[index % len(COLOURS)]
        path = " ".join(f"{px:.1f},{py:.1f}" for px, py in (point(x, y) for x, y in points))
        parts.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        parts.append(f'<text x="{width - margin_right + 8}" y="{margin_top + 14 * (index + 1)}" '
                     f'fill="{colour}">{name}</text>')
    parts.append(f'<text x="{(width - margin_right + margin_left) / 2}" y="{height - 8}" '
                 f'text-anchor="middle">{x_label}</text>')
    parts.append(f'<text x="14" y="{height / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 14 {height / 2})">{y_label}</text>')
    parts.append("</g>")
    return parts, width, height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path,
                        default=ROOT / "build" / "signoff" / "bearf" / "netlists" / "bearf_column.spice",
                        help="the column's netlist, by default the extracted one of the last sign-off run")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model" / "sweep")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("model_sweep: PDK_ROOT is not set", file=sys.stderr)
        return 2
    if not args.netlist.is_file():
        print(f"model_sweep: no column netlist {args.netlist}", file=sys.stderr)
        return 2

    # Run the blocks at every corner and supply
    points = [(corner, vdd) for corner in corners() for vdd in SUPPLIES]
    print(f"running the model blocks at {len(points)} corners and supplies, {COPIES} amplifiers each")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(one_point, corner, vdd, args.netlist, args.out, pdk_root) for corner, vdd in points]
        measured = []
        for future in futures:
            name, vdd, blocks = future.result()
            print(f"{name} at {vdd:.2f} V: blocks in {blocks.cpu_seconds:.1f} CPU-s")
            measured.append((name, vdd, blocks))

    # Predict against rows and tabulate
    rows_out = ["| Corner | VDD V | Rows | Offset mean mV | Offset sigma mV | d_high mV | d_low mV | Binding side | "
                "Margin at the mean offset mV | Margin less 3 sigma mV | log10 errors per read |",
                "|---|---|---|---|---|---|---|---|---|---|---|"]
    csv = ["corner,vdd,rows,offset_mean_mv,offset_sigma_mv,d_high_mv,d_low_mv,margin_mean_mv,margin_3sigma_mv,"
           "error_rate_log10"]
    by_supply, by_rows = {}, {}
    for name, vdd, blocks in measured:
        mean, sigma = bearf_model.offset_statistics(blocks.offsets)
        for rows in bearf_model.ROWS:
            prediction = bearf_model.predict(blocks, rows, offset=mean)
            rows_out.append(
                f"| {name} | {vdd:.2f} | {rows} | {mean * 1e3:.1f} | {sigma * 1e3:.1f} | "
                f"{prediction.d_high * 1e3:.0f} | {prediction.d_low * 1e3:.0f} | {prediction.binding} | "
                f"{prediction.margin * 1e3:.0f} | {prediction.margin_3sigma * 1e3:.0f} | "
                f"{prediction.error_rate_log10:.1f} |")
            csv.append(f"{name},{vdd:.2f},{rows},{mean * 1e3:.2f},{sigma * 1e3:.2f},{prediction.d_high * 1e3:.1f},"
                       f"{prediction.d_low * 1e3:.1f},{prediction.margin * 1e3:.1f},"
                       f"{prediction.margin_3sigma * 1e3:.1f},{prediction.error_rate_log10:.2f}")
            if rows == bearf_model.DRAWN_ROWS:
                by_supply.setdefault(name, []).append((vdd, prediction.margin_3sigma * 1e3))
            if abs(vdd - 1.80) < 1e-6:
                by_rows.setdefault(name, []).append((rows, prediction.margin_3sigma * 1e3))

    # Write the table, the values and the plot
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "sweep.md").write_text("\n".join(rows_out) + "\n")
    (args.out / "sweep.csv").write_text("\n".join(csv) + "\n")
    left, width, height = svg_plot(by_supply, "VDD (V), 16 rows", "margin less 3 sigma (mV)")
    right, _, _ = svg_plot(by_rows, "rows, VDD 1.80 V", "margin less 3 sigma (mV)", log_x=True)
    svg = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{2 * width}" height="{height}">']
    svg += left + [f'<g transform="translate({width} 0)">'] + right + ["</g>", "</svg>"]
    (args.out / "sweep.svg").write_text("\n".join(svg) + "\n")
    print("\n".join(rows_out))
    print(f"written {args.out / 'sweep.md'}, sweep.csv and sweep.svg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
