# ------------------------------------------------------------------------------
# constraint.sdc        timing constraints of the power-down sequencer
# ------------------------------------------------------------------------------

current_design sram_seq

# ==== Clock ===================================================================
create_clock -name CLK -period 10.0 [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ==== Derates =================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==== Drivers and loads =======================================================
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# CLAMP holds 64 wordline clamps, the clock-gating latch and 32 SR latches
# with their line, and ISO holds 32 isolation gates across the columns.
set_load 0.250 [get_ports CLAMP]
set_load 0.100 [get_ports ISO]

# ==== Port budgets ============================================================
# PD comes from a register of the controller on the same clock, and every
# output is sampled by the periphery or the controller at the next edge.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

set_input_delay  {*}$outside -max 3.0 [get_ports PD]
set_input_delay  {*}$outside -min 0.2 [get_ports PD]
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ==== Reset ===================================================================
# RST_N is asynchronous and its release passes two synchroniser stages, so it
# keeps only a bound on the assertion path and no removal check.
set_input_delay {*}$outside 0.0 [get_ports RST_N]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
