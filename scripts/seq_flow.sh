#!/usr/bin/env bash
# Sequencer through the OpenROAD flow
set -uo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="$root/build/seq_flow"
lib="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib"
fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

# Print the figures from the final metrics, the route metrics and the power report
figures() {
    python3 - "$@" <<'END_PYTHON' || exit 1
import json
import re
import sys

final_metrics, route_metrics, power_report = sys.argv[1:]
CLOCK_HZ = 50e6
SUPPLY_V = 1.95


def fail(message):
    sys.exit(f"seq_flow: {message}")


def metric(path, key):
    try:
        return float(json.load(open(path))[key])
    except (OSError, ValueError, KeyError) as error:
        fail(f"no {key} in {path}: {error}")


setup = metric(final_metrics, "finish__timing__setup__ws")
hold = metric(final_metrics, "finish__timing__hold__ws")
violations = metric(route_metrics, "detailedroute__route__drc_errors")

# Add the charge of the clock input net, which no cell of the block drives
try:
    text = open(power_report).read()
except OSError as error:
    fail(f"no retention power report: {error}")
number = r"\d+\.\d+(?:[eE][-+]?\d+)?"
total = re.findall(rf"^Total\s+{number}\s+{number}\s+{number}\s+({number})\s", text, re.M)
capacitance = re.findall(r"^ Total capacitance: (\S+)", text, re.M)
if len(total) != 1 or len(capacitance) != 1 or not re.findall(number, capacitance[0]):
    fail("the retention power report has no total power or no clock net capacitance")
cells_w = float(total[0])
clock_net_w = max(map(float, re.findall(number, capacitance[0]))) * 1e-12 * SUPPLY_V**2 * CLOCK_HZ
print(f"retention power: {cells_w * 1e6:.3f} uW in cells, {clock_net_w * 1e6:.3f} uW on the clock input net")

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"route_violations = {violations:.0f}")
print(f"retention_power_uw = {(cells_w + clock_net_w) * 1e6:.3f}")
END_PYTHON
}

# Take the figures from an earlier run's files alone
if [ "${1:-}" = "--figures" ]; then
    [ $# -eq 2 ] || fail "usage: scripts/seq_flow.sh [--figures FOLDER]"
    figures "$2/6_report.json" "$2/5_2_route.json" "$2/retention_power.rpt"
    exit 0
fi

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"

# Start from an empty run folder
rm -rf "$out"
mkdir -p "$out" || fail "can't make $out"
start=$(date +%s)

# Write the flow configuration
# The slow corner is cold because the cells are slower cold at low supply, and
# the fast corner is cold at high supply, where hold is shortest.
cat > "$out/config.mk" <<EOF
export DESIGN_NAME = bearf_seq
export DESIGN_NICKNAME = bearf_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $root/rtl/bearf_seq.sv
export SDC_FILE = $out/bearf_seq.sdc
export CORNERS = slow fast
export SLOW_LIB_FILES = $lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export DIE_AREA = 0 0 46 46
export CORE_AREA = 3 3 43 43
export PLACE_DENSITY = 0.6
export NUM_CORES = 2
EOF

# Write the constraints
cat > "$out/bearf_seq.sdc" <<'EOF'
current_design bearf_seq

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Bound the asynchronous inputs without a hold check
# sleep feeds the synchroniser and the clock gate, and rst_n clears every
# register at once, so neither has a clock of its own.
set_input_delay 0.0 -clock clk [get_ports {sleep rst_n}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {sleep rst_n}]
set_false_path -hold -from [get_ports {sleep rst_n}]

# Settle the outputs within 5 ns of the falling edge that launches them
set_output_delay 5.0 -max -clock clk [all_outputs]
set_output_delay 0.0 -min -clock clk [all_outputs]
EOF

# Run the flow stage by stage
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$out/config.mk" WORK_HOME="$out" \
            "$stage" > "$out/$stage.log" 2>&1); then
        tail -20 "$out/$stage.log" >&2
        fail "stage $stage failed, see build/seq_flow/$stage.log"
    fi
done

results="$out/results/sky130hd/bearf_seq/base"
reports="$out/reports/sky130hd/bearf_seq/base"
logs="$out/logs/sky130hd/bearf_seq/base"
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$results/6_final.v" \
        "$logs/6_report.json" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "missing ${file#$root/}"
done


# Report power in retention at the fast hot corner
# The state register holds RETAINED with sleep high, so the gate is closed.
# OpenSTA keeps a clock's activity through the gate whatever the case analysis,
# so every pin behind the gate is given no activity. Only the gate's latch and
# the clock net ahead of it switch then.
echo "flow: retention power"
gate=$(grep -oE 'sky130_fd_sc_hd__dlclkp_[0-9]+ +[^ ]+' "$results/6_final.v" | awk '{print $2}')
[ "$(echo "$gate" | grep -c .)" -eq 1 ] || fail "expected one clock-gating cell in the routed netlist"
cat > "$out/retention_power.tcl" <<END_TCL
read_liberty $lib/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_case_analysis 1 [get_ports sleep]
set_case_analysis 1 [get_ports rst_n]
set_case_analysis 0 [get_pins $gate/GATE]
set_power_activity -input -activity 0.0
foreach pin [get_fanout -from [get_pins $gate/GCLK] -pin_levels 100] {
  set_power_activity -pins \$pin -activity 0.0
}
report_power
report_power -instances [get_cells $gate]
report_net -digits 5 clk
exit
END_TCL
openroad -no_init -exit "$out/retention_power.tcl" > "$reports/retention_power.rpt" 2>&1 \
    || fail "power report failed, see ${reports#$root/}/retention_power.rpt"

figures "$logs/6_report.json" "$logs/5_2_route.json" "$reports/retention_power.rpt"

echo "flow: done in $(( $(date +%s) - start )) s"
