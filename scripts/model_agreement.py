#!/usr/bin/env python3
"""Model agreement with column_read"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import bearf_model  # noqa: E402
import model_blocks  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_hot"]
LIMIT_PCT = 15.0


def transistor_figures(log_text):
    """Figures that column_read printed for one sample, in volts."""
    figures = {}
    for name in ("d_high_mv", "d_low_mv", "latch_one_mv", "shift_high_mv", "shift_low_mv", "margin_mv"):
        found = re.findall(rf"^{name} = ({model_blocks.NUMBER})$", log_text, re.M)
        if len(found) > 1:
            raise ValueError(f"{len(found)} lines of {name}")
        if found:
            figures[name[:-3]] = float(found[0]) / 1e3
    for name in ("d_high", "shift_high", "margin"):
        if name not in figures:
            raise ValueError(f"column_read printed no {name}_mv")
    return figures


def one_sample(run_dir, work_root):
    """Block quantities, the model's margins and the transistors' figures of one sample."""
    work_dir = work_root / run_dir.name
    blocks = model_blocks.measure(run_dir / "header.spice", run_dir / "cells.spice", work_dir)
    prediction = bearf_model.predict(blocks)
    transistor = transistor_figures((run_dir / "command.log").read_text())
    return run_dir.name, blocks, prediction, transistor


def report(results):
    """Agreement table, per sample and side."""
    lines = [
        "| Sample | Kick mV | Delay ns | Clamp mV | Offset mV | C16 fF | Model high mV | Transistor high mV | "
        "High % | Model low mV | Transistor low mV | Model margin mV | Transistor margin mV | Agreement % | CPU s |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    worst = 0.0
    for name, blocks, prediction, transistor in results:
        kick = blocks.kick_precharge + blocks.kick_read_line + blocks.kick_sense_enable
        high_pct = bearf_model.agreement_pct(prediction.margin_high, transistor["shift_high"])
        agreement = bearf_model.agreement_pct(prediction.margin, transistor["margin"])
        worst = max(worst, agreement)
        low = transistor.get("shift_low")
        low_text = f"{low * 1e3:.1f}" if low is not None else f"> {transistor['shift_high'] * 1e3:.1f}"
        lines.append(
            f"| {name} | {kick * 1e3:.1f} | {blocks.delay * 1e9:.3f} | {blocks.clamp * 1e3:.0f} | "
            f"{blocks.offset * 1e3:.1f} | {blocks.column_cap[-1] * 1e15:.1f} | "
            f"{prediction.margin_high * 1e3:.1f} | {transistor['shift_high'] * 1e3:.1f} | {high_pct:.1f} | "
            f"{prediction.margin_low * 1e3:.1f} | {low_text} | {prediction.margin * 1e3:.1f} | "
            f"{transistor['margin'] * 1e3:.1f} | {agreement:.1f} | {blocks.cpu_seconds:.1f} |")
    return lines, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="column_read's run folders, CORNER_sample_N")
    parser.add_argument("--samples", type=int, default=4)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model" / "agreement")
    args = parser.parse_args()

    # Find the run folders
    run_dirs = []
    for corner in CORNERS:
        for sample in range(1, args.samples + 1):
            run_dir = args.runs / f"{corner}_sample_{sample}"
            if not (run_dir / "command.log").is_file():
                print(f"model_agreement: no column_read run in {run_dir}", file=sys.stderr)
                return 1
            run_dirs.append(run_dir)

    # Run the blocks, at most two ngspice runs at once
    print(f"running the model blocks for {len(run_dirs)} samples")
    args.out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(one_sample, run_dir, args.out) for run_dir in run_dirs]
        results, failures = [], []
        for run_dir, future in zip(run_dirs, futures):
            try:
                result = future.result()
            except (model_blocks.BlockError, ValueError) as error:
                print(f"model_agreement: {run_dir.name}: {error}", file=sys.stderr)
                failures.append(run_dir.name)
                continue
            print(f"{result[0]}: model {result[2].margin * 1e3:.1f} mV, transistors {result[3]['margin'] * 1e3:.1f} mV")
            results.append(result)

    # Write the table
    lines, worst = report(results)
    table = args.out / "agreement.md"
    table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"worst agreement_pct = {worst:.1f} (limit {LIMIT_PCT:.0f})")
    if failures:
        print(f"no model figure for {len(failures)} samples: {' '.join(failures)}")
    print(f"written {table}")
    return 0 if worst <= LIMIT_PCT and not failures else 1


if __name__ == "__main__":
    sys.exit(main())
