#!/usr/bin/env bash
# Sequencer synthesis to kit cells
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-$root/build/seq_gates}"
lib="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
[ -s "$lib" ] || { echo "synth_seq: no Liberty at $lib" >&2; exit 1; }
mkdir -p "$out"

# Write the Yosys script
# read_verilog defines SYNTHESIS, so the clock gate is the kit's dlclkp_1.
# read_slang refuses the instance name "cell", a keyword of SystemVerilog
# configurations. The lpflow and probe cells are kept out as in the flow.
cat > "$out/synth.ys" <<EOF
read_liberty -lib $lib
read_verilog -sv $root/rtl/bearf_seq.sv
hierarchy -check -top bearf_seq
synth -top bearf_seq -flatten
dfflibmap -liberty $lib -dont_use *lpflow* -dont_use *probe*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $lib
check -assert
write_verilog -noattr $out/bearf_seq.v
write_json $out/bearf_seq.json
EOF

# Map the RTL
echo "synthesising rtl/bearf_seq.sv to sky130_fd_sc_hd cells"
if ! yosys -q -l "$out/synth.log" "$out/synth.ys" > /dev/null; then
    tail -20 "$out/synth.log" >&2
    echo "synth_seq: Yosys failed, see $out/synth.log" >&2
    exit 1
fi
echo "wrote $out/bearf_seq.json"
