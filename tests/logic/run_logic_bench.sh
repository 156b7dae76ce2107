#!/bin/sh
# mode_logic testbench on the RTL, the mapped cells and the routed cells
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

run() {
    name=$1
    shift
    : > "$work/$name.log"
    iverilog -g2012 -o "$work/$name.vvp" "$@" tests/logic/mode_logic_tb.sv \
        && vvp -n "$work/$name.vvp" > "$work/$name.log"
    grep -v '^failures = ' "$work/$name.log" | sed "s/^/$name: /"

    # a run that printed no count failed to build or to finish
    count=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$work/$name.log")
    echo "${count:-1}" > "$work/$name.count"
}

# The routed netlist leaves out tap and fill cells, which have no logic.
run rtl rtl/mode_logic.sv
run cells -DFUNCTIONAL -DUNIT_DELAY=#1 "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
    build/mode_logic_cells.v
run routed -DFUNCTIONAL -DUNIT_DELAY=#1 "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
    build/mode_logic_routed.v

# A failed check is a count, so it reaches the row. Only a run that did
# not build or finish exits non-zero.
status=0
total=0
for name in rtl cells routed; do
    count=$(cat "$work/$name.count")
    echo "failures_$name = $count"
    total=$((total + count))
    grep -q '^failures = ' "$work/$name.log" || status=1
done
echo "failures = $total"
exit $status
