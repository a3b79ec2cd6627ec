#!/usr/bin/env python3
"""Bench CPU table

Reads ngspice's `rusage all` report from every run log under a sign-off's
spec folder and writes the CPU table of doc/cpu_time.rst.
"""
import re
import statistics
import sys
from pathlib import Path

KEYS = {
    "iterations": r"Total iterations",
    "points": r"Transient timepoints",
    "load_s": r"Transient load time",
    "analysis_s": r"Total analysis time \(seconds\)",
}
LOGS = ["run.log", "column_read.log"]


class TableError(Exception):
    pass


def parse_rusage(text):
    """Totals of one ngspice run, summed over every rusage report in its log."""
    totals = {}
    for key, label in KEYS.items():
        values = re.findall(rf"^{label}\s*=\s*(\S+)\s*$", text, re.M)
        if not values:
            raise TableError(f"no '{label}' line")
        try:
            totals[key] = sum(float(value) for value in values)
        except ValueError:
            raise TableError(f"garbled '{label}' line") from None
    return totals


def collect(spec_dir):
    """Run totals keyed by (bench, corner), one entry per run folder."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise TableError(f"no folder {spec_dir}")
    runs = {}
    for log in sorted(path for name in LOGS for path in spec_dir.rglob(name)):
        parts = log.parent.relative_to(spec_dir).parts
        if len(parts) < 2:
            continue
        text = log.read_text(errors="replace")
        if "Total analysis time" not in text:
            continue
        try:
            totals = parse_rusage(text)
        except TableError as error:
            raise TableError(f"{log}: {error}") from None
        runs.setdefault((parts[0], parts[1]), []).append(totals)
    if not runs:
        raise TableError(f"no rusage report under {spec_dir}")
    return runs


def rst_table(runs, title):
    """An RST list table: one row per bench and corner, the median run where there are samples."""
    lines = [".. list-table:: " + title, "   :header-rows: 1", "",
             "   * - Bench", "     - Corner", "     - Runs", "     - Iterations",
             "     - Time points", "     - Device load", "     - Analysis", "     - All runs"]
    for (bench, corner), entries in sorted(runs.items()):
        median = {key: statistics.median(entry[key] for entry in entries) for key in KEYS}
        total = sum(entry["analysis_s"] for entry in entries)
        lines += [f"   * - {bench}", f"     - {corner}", f"     - {len(entries)}",
                  f"     - {median['iterations']:.0f}", f"     - {median['points']:.0f}",
                  f"     - {median['load_s']:.0f} s", f"     - {median['analysis_s']:.0f} s",
                  f"     - {total / 60:.1f} min"]
    grand = sum(entry["analysis_s"] for entries in runs.values() for entry in entries)
    lines += ["", f"The runs above spent {grand / 60:.1f} CPU-minutes in ngspice's analyses."]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: cpu_table.py SPEC_FOLDER TITLE", file=sys.stderr)
        return 2
    try:
        print(f"reading run logs under {argv[1]}", file=sys.stderr)
        print(rst_table(collect(argv[1]), argv[2]), end="")
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
