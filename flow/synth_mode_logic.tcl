# Synthesis of mode_logic to sky130_fd_sc_hd cells (run with yosys -c)
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_slang rtl/mode_logic.sv --top mode_logic --keep-hierarchy
read_liberty -lib $liberty
hierarchy -check -top mode_logic
synth -top mode_logic

# Only x2 cells, because every output drives a switch gate rather than a
# single logic input, and x1 cells are slow into that load.
set dont_use {}
foreach size {0 1 3 4 6 8 12 16} {
    lappend dont_use -dont_use *_$size
}
abc -liberty $liberty {*}$dont_use

# Flatten without opt_merge, which would join the equal gates again.
setattr -mod -unset keep_hierarchy
flatten
hierarchy -top mode_logic
setattr -set keep 1 t:sky130_fd_sc_hd__*
opt_clean -purge
check -assert
stat

file mkdir build
write_json build/mode_logic.json
write_verilog -noattr build/mode_logic_cells.v
