#!/bin/sh
# mode_logic through the stock ORFS flow, RTL to routed kit cells
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
build=${FLOW_BUILD:-$root/build}
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"

# ORFS reruns a stage only when its inputs change, and the design
# configuration is not one of them, so every run starts clean.
rm -rf "$work"
mkdir -p "$work" "$build"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi
echo "flow finished in $(( $(date +%s) - start )) s, log in $work/flow.log"

# mapped and routed netlists, and the routed one as JSON for the SPICE writer
results=$work/results/sky130hd/mode_logic/base
cp "$results/1_2_yosys.v" "$build/mode_logic_cells.v"
cp "$results/6_final.v" "$build/mode_logic_routed.v"
TMPDIR=/tmp yosys -q -l "$work/routed_json.log" -p "
    read_liberty -lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    read_verilog $build/mode_logic_routed.v
    hierarchy -check -top mode_logic
    check -assert
    write_json $build/mode_logic.json"
