# ORFS design configuration for mode_logic on sky130hd
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mode_logic
export DESIGN_NICKNAME = mode_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/mode_logic.sv
export SDC_FILE = $(FLOW_DIR)/mode_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Each mode_gate stays a module through mapping, so that DET_EN and SEL_DET,
# equal functions, keep a cell each. Every output drives its own switch.
export SYNTH_HIERARCHICAL = 1

# x2 cells only, as every output drives a switch gate. Physical cells
# (tap, fill, decap) are placed by name and are not affected.
export DONT_USE_CELLS += $(foreach size,0 1 3 4 6 8 12 16,sky130_fd_sc_hd__*_$(size))

# No port buffers. repair_design still buffers an output whose gate can't
# drive the SDC's load within the slow corner's capacitance limit.
export DONT_BUFFER_PORTS = 1

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# The platform's met5 straps need a core about 29 um tall (PDN-0185), so
# the core is far larger than the ten cells.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# per-corner slack and unrouted nets for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
