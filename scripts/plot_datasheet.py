#!/usr/bin/env python3
"""Datasheet plots"""
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_hot"]
SIZE = (6.4, 3.6)


class PlotError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise PlotError(f"no file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise PlotError(f"{path} holds no data")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        values = line.split()
        if len(values) != len(names):
            raise PlotError(f"garbled line in {path}: {line[:80]}")
        for name, value in zip(names, values):
            columns[name].append(float(value))
    return columns


def window(columns, start_ns, stop_ns):
    """Rows between two times, with time in ns."""
    times = [t * 1e9 for t in columns["time"]]
    keep = [index for index, t in enumerate(times) if start_ns <= t <= stop_ns]
    if len(keep) < 10:
        raise PlotError(f"fewer than 10 points between {start_ns} and {stop_ns} ns")
    return {name: [values[index] for index in keep] for name, values in columns.items()} | \
        {"ns": [times[index] for index in keep]}


def plot_read(spec):
    """CLK and two Q bits across the first three reads of checkerboard at tt."""
    plan = json.loads((ROOT / "benches" / "checkerboard.json").read_text())
    first = plan["reads"][0]["edge_ns"]
    columns = window(read_table(spec / "checkerboard" / "tt" / "q.txt"), first - 25.0, first + 55.0)
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=SIZE)
    for axis, name, label in zip(axes, ["v(clk)", "v(q0)", "v(q1)"], ["CLK", "Q0", "Q1"]):
        axis.plot(columns["ns"], columns[name], linewidth=1.0)
        axis.set_ylabel(f"{label} (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_title("Last write and first reads of checkerboard, tt (1.8 V, 25 C)")
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(DOC / "bearf_read_cycle.png", dpi=110)
    plt.close(figure)


def plot_wakeup(spec):
    """SLEEP, READY and Q1 around retention at ss_cold."""
    plan = json.loads((ROOT / "benches" / "wakeup.json").read_text())
    last = plan["wake_reads"][-1]["sample_ns"]
    columns = window(read_table(spec / "wakeup" / "ss_cold" / "q.txt"), 100.0, last)
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 4.4))
    for axis, name, label in zip(axes, ["v(clk)", "v(sleep)", "v(ready)", "v(q1)"], ["CLK", "SLEEP", "READY", "Q1"]):
        axis.plot(columns["ns"], columns[name], linewidth=0.8)
        axis.set_ylabel(f"{label} (V)")
        axis.grid(True, linewidth=0.3)
    axes[1].axvline(plan["sleep_fall_ns"], color="grey", linewidth=0.6)
    axes[0].set_title("Retention entry and wake-up, ss_cold (1.62 V, 0 C)")
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(DOC / "bearf_wakeup.png", dpi=110)
    plt.close(figure)


def read_curve(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 20 or any(len(row) != 2 for row in rows):
        raise PlotError(f"{path} is not a butterfly sweep")
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def plot_butterfly(spec):
    """Butterfly of the nominal cell at 1.2 V, sample 1 at tt and sf_hot."""
    figure, axis = plt.subplots(figsize=(4.2, 4.0))
    for corner, style in [("tt", "-"), ("sf_hot", "--")]:
        run = spec / "hold_snm" / f"{corner}_sample_1"
        q, qb = read_curve(run / "snm_q.dat")
        qb_forced, q_read = read_curve(run / "snm_qb.dat")
        axis.plot(q, qb, style, color="C0", linewidth=1.0, label=f"{corner}, Q forced")
        axis.plot(q_read, qb_forced, style, color="C1", linewidth=1.0, label=f"{corner}, QB forced")
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_title("Hold butterfly at VDDA = 1.2 V, sample 1")
    axis.set_aspect("equal")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "bearf_butterfly.png", dpi=110)
    plt.close(figure)


def margins(spec, corner):
    values = []
    for log in sorted((spec / "column_read").glob(f"{corner}_sample_*/command.log")):
        found = re.search(r"^margin_mv = (\S+)$", log.read_text(), re.M)
        if not found:
            raise PlotError(f"no margin_mv in {log}")
        values.append(float(found.group(1)))
    if len(values) != 20:
        raise PlotError(f"{len(values)} column_read samples at {corner}, 20 expected")
    return values


def plot_margins(spec):
    """Read margin of every column_read sample, by corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    for position, corner in enumerate(CORNERS):
        values = margins(spec, corner)
        axis.plot([position] * len(values), values, "o", markersize=3, alpha=0.6)
    axis.axhline(100, color="red", linewidth=0.8)
    axis.text(len(CORNERS) - 0.5, 104, "limit, mean - 3 sigma", color="red", fontsize=7, ha="right")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("margin (mV)")
    axis.set_ylim(0, None)
    axis.set_title("Read margin of 20 mismatch samples at each corner, extracted column")
    axis.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "bearf_read_margin.png", dpi=110)
    plt.close(figure)


def read_sweep(path):
    """Rows of the model sweep's values, as dictionaries of numbers."""
    if not path.is_file():
        raise PlotError(f"no file {path}")
    lines = path.read_text().splitlines()
    names = lines[0].split(",")
    rows = []
    for line in lines[1:]:
        values = line.split(",")
        if len(values) != len(names):
            raise PlotError(f"garbled line in {path}: {line[:80]}")
        rows.append({name: value if name == "corner" else float(value) for name, value in zip(names, values)})
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def plot_model(sweep):
    """Model margin less 3 sigma against supply and rows."""
    rows = read_sweep(sweep)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.6, 3.4))
    for corner in CORNERS:
        by_supply = sorted((row["vdd"], row["margin_3sigma_mv"]) for row in rows
                           if row["corner"] == corner and row["rows"] == 16)
        by_rows = sorted((row["rows"], row["margin_3sigma_mv"]) for row in rows
                         if row["corner"] == corner and abs(row["vdd"] - 1.80) < 1e-6)
        if not by_supply or not by_rows:
            raise PlotError(f"the sweep has no {corner} rows")
        left.plot(*zip(*by_supply), "o-", markersize=3, label=corner)
        right.plot(*zip(*by_rows), "o-", markersize=3, label=corner)
    for axis in (left, right):
        axis.axhline(100, color="red", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    left.set_xlabel("VDD (V), 16 rows")
    left.set_ylabel("margin less 3 sigma (mV)")
    right.set_xscale("log")
    right.set_xticks([16, 64, 256, 1024], ["16", "64", "256", "1024"])
    right.set_xlabel("rows, VDD 1.80 V")
    right.legend(fontsize=7)
    figure.suptitle("Read margin of the model, mean offset less 3 sigma", fontsize=10)
    figure.tight_layout()
    figure.savefig(DOC / "bearf_model_margin.png", dpi=110)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_datasheet.py SPEC_FOLDER SWEEP_CSV  (build/signoff/bearf/spec of a whole run and "
              "build/model/sweep/sweep.csv)", file=sys.stderr)
        return 2
    spec = Path(argv[1])
    try:
        for step in (plot_read, plot_wakeup, plot_butterfly, plot_margins):
            print(f"drawing {step.__doc__.splitlines()[0]}")
            step(spec)
        print(f"drawing {plot_model.__doc__}")
        plot_model(Path(argv[2]))
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
