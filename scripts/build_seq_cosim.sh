#!/usr/bin/env bash
# Build the sequencer image for d_cosim
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="$root/build/rtl"
mkdir -p "$out"

# Compile with bearf_seq as the only root, because the Icarus shim takes the
# first top-level module's ports as the d_cosim ports.
echo "compiling rtl/bearf_seq.sv into build/rtl/bearf_seq.vvp"
iverilog -g2012 -Wall -s bearf_seq -o "$out/bearf_seq.vvp" "$root/rtl/bearf_seq.sv"

echo "built build/rtl/bearf_seq.vvp"
