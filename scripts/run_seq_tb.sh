#!/usr/bin/env bash
# Run a sequencer testbench in Icarus
set -uo pipefail

usage() {
    echo "usage: scripts/run_seq_tb.sh bearf_seq_tb|bearf_seq_reset_tb [folder]" >&2
    exit 2
}

[ $# -ge 1 ] && [ $# -le 2 ] || usage
bench="$1"
case "$bench" in
    bearf_seq_tb) figure="failures" ;;
    bearf_seq_reset_tb) figure="unknown_outputs" ;;
    *) usage ;;
esac

folder="${2:-${SIGNOFF_DIR:-}}"
if [ -z "$folder" ]; then
    echo "run_seq_tb: no folder given and SIGNOFF_DIR is not set" >&2
    exit 2
fi
root="$(cd "$(dirname "$0")/.." && pwd)"
mkdir -p "$folder" || exit 1

# Compile
echo "compiling tb/$bench.sv with rtl/bearf_seq.sv"
if ! iverilog -g2012 -Wall -s "$bench" -o "$folder/$bench.vvp" \
        "$root/rtl/bearf_seq.sv" "$root/tb/$bench.sv" > "$folder/compile.log" 2>&1; then
    cat "$folder/compile.log" >&2
    echo "run_seq_tb: compilation failed" >&2
    exit 1
fi

# Simulate, showing progress as it runs
echo "running $bench"
vvp -n "$folder/$bench.vvp" 2>&1 | tee "$folder/$bench.log"
status=${PIPESTATUS[0]}
if [ "$status" -ne 0 ]; then
    echo "run_seq_tb: simulation exited with status $status" >&2
    exit 1
fi

# Require exactly one figure line
count=$(grep -cE "^$figure = [0-9]+$" "$folder/$bench.log")
if [ "$count" -ne 1 ]; then
    echo "run_seq_tb: expected one line '$figure = N' from $bench, found $count" >&2
    exit 1
fi
