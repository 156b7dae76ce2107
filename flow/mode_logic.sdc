# mode_logic timing: combinational paths against a virtual clock
current_design mode_logic

# EN, TEST_EN and BAND come from the host's control register and change at most
# once a control-clock cycle, and 10 ns covers a 100 MHz control bus. The
# host's register and pad take 30% of the cycle on the way in, and the
# switches settling take another 30% on the way out.
set period 10.0
set io_delay 3.0
create_clock -name control_clock -period $period

set mode_inputs [get_ports {EN TEST_EN BAND}]
set mode_outputs [get_ports {BIAS_EN BIAS_EN_B DET_EN DET_EN_B SEL_DET SEL_DET_B SEL_MON SEL_MON_B BANK_IN BANK_TAIL}]

set_input_delay -max $io_delay -clock control_clock $mode_inputs
set_input_delay -min 0 -clock control_clock $mode_inputs
set_output_delay -max $io_delay -clock control_clock $mode_outputs
set_output_delay -min 0 -clock control_clock $mode_outputs

# The heaviest switch load, BIAS_EN_B on the two 0.5/8 um startup pfets,
# is about 75 fF. 100 fF on every output covers it with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $mode_inputs
set_load 0.1 $mode_outputs

# 5% on every delay for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
