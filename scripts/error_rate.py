#!/usr/bin/env python3
"""Error rate of a million reads on the model"""
import argparse
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model"), str(ROOT / "scripts")]
import bearf_model  # noqa: E402
import model_sweep  # noqa: E402

READS = 1_000_000
SEED = 20261224


def count_errors(d_high, d_low, mean, sigma, reads, seed):
    """Seeded reads of random data, each on an amplifier drawn from the offset spread.

    A stored 0 is read as 1 where the offset exceeds d_high, and a stored 1 as 0
    where the offset falls below -d_low.
    """
    if sigma <= 0 or reads <= 0:
        raise ValueError("the offset spread and the number of reads must be positive")
    generator = numpy.random.default_rng(seed)
    stored = generator.integers(0, 2, reads)
    offsets = generator.normal(mean, sigma, reads)
    errors_zero = int(numpy.count_nonzero((stored == 0) & (offsets > d_high)))
    errors_one = int(numpy.count_nonzero((stored == 1) & (offsets < -d_low)))
    return errors_zero, errors_one


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path,
                        default=ROOT / "build" / "signoff" / "bearf" / "netlists" / "bearf_column.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model" / "error_rate")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not args.netlist.is_file():
        print("error_rate: PDK_ROOT or the column netlist is missing", file=sys.stderr)
        return 2

    # Measure the blocks and count errors at every corner
    lines = ["| Corner | VDD V | Offset mean mV | Offset sigma mV | d_high mV | d_low mV | Reads | Errors on 0 | "
             "Errors on 1 | Model log10 rate |", "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in model_sweep.corners():
        print(f"measuring the blocks at {corner['name']}", flush=True)
        name, vdd, blocks = model_sweep.one_point(corner, corner["vdd"], args.netlist, args.out, pdk_root)
        prediction = bearf_model.predict(blocks)
        mean, sigma = bearf_model.offset_statistics(blocks.offsets)
        zero, one = count_errors(prediction.d_high, prediction.d_low, mean, sigma, READS, SEED)
        lines.append(f"| {name} | {vdd:.2f} | {mean * 1e3:.1f} | {sigma * 1e3:.1f} | {prediction.d_high * 1e3:.1f} | "
                     f"{prediction.d_low * 1e3:.1f} | {READS} | {zero} | {one} | {prediction.error_rate_log10:.1f} |")
        print(lines[-1], flush=True)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "error_rate.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
