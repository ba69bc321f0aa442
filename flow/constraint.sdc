# Sequencer timing constraints

current_design espalto_seq

# tick, the gated 200 kHz chopper clock
create_clock -name tick -period 5000 [get_ports tick]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_2 -pin X [get_ports tick]

# inputs, a fifth of the period late
set inputs [get_ports {pd rst_n tm_strobe}]
set_input_delay -clock tick -max 1000 $inputs
set_input_delay -clock tick -min 0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# outputs within half a period
# The clock generator's gate latches open when clk falls, half a period after the tick
# edge that moves the enables, so the enables must settle by then.
set outputs [get_ports {chop_en rrl_en atest_en}]
set_output_delay -clock tick 2500 $outputs
set_load 0.05 $outputs

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
