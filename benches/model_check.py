#!/usr/bin/env python3
"""Model margin against the read-margin limit"""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import bearf_model  # noqa: E402
import model_blocks  # noqa: E402


def read_margin_limit():
    """The read_margin row's lower bound, in volts."""
    limits = tomllib.loads((ROOT / "signoff" / "bearf.limits.toml").read_text())
    rows = [row for row in limits["spec"] if row["name"] == "read_margin"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise ValueError("no read_margin row with a min in signoff/bearf.limits.toml")
    return rows[0]["min"] * 1e-3


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        limit = read_margin_limit()
        blocks = model_blocks.measure(header, netlist, run_dir / "model", copies=1)
        prediction = bearf_model.predict(blocks)
    except (KeyError, ValueError, model_blocks.BlockError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 2

    # Print both sides, then judge the smaller
    print(f"model_margin_high_mv = {prediction.margin_high * 1e3:.1f}")
    print(f"model_margin_low_mv = {prediction.margin_low * 1e3:.1f}")
    print(f"model_delay_ns = {blocks.delay * 1e9:.3f}", flush=True)
    if prediction.margin < limit:
        print(f"model_check: model margin of {prediction.margin * 1e3:.1f} mV on the {prediction.binding} side is "
              f"below the read-margin limit of {limit * 1e3:.0f} mV", file=sys.stderr)
        return 1
    print(f"model margin of {prediction.margin * 1e3:.1f} mV meets the read-margin limit of {limit * 1e3:.0f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
