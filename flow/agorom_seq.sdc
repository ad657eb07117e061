# ----------------------------------------------------------------------------
# agorom_seq.sdc  timing constraints of the sequencer
# ----------------------------------------------------------------------------

current_design agorom_seq

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period      20.0
set half_period [expr {$period / 2}]

create_clock -name clk -period $period -waveform [list 0 $half_period] [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# bench clock edges
set_input_transition 0.2 [get_ports CLK]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports PD]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports PG]

# Output loads (estimates): A and RDEN reach the decoder or the timing
# block and a host cell, SLEEP the gates of 16 isolation cells and the header
set_load 0.01 [all_outputs]
set_load 0.1  [get_ports SLEEP]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

# PD resets the flops and closes the clock gate at any time, and PG enters
# a two-flop synchroniser. Each gets a clock only so that its paths are
# timed, then a bound on its wires replaces the clocked check and its hold
# check is cut.
set async_bound  2.0
set async_inputs [get_ports {PD PG}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# A[3:0] and RDEN leave at CLK's fall and must settle core_setup before the
# next rise, where the decoder and the timing block take them. They must not
# move before the fall itself. Both checks count from the fall, so the next
# rise lies half a period before the following fall.
set core_setup 2.0
set core_ports [get_ports {A[*] RDEN}]
set_output_delay -clock clk -clock_fall -max [expr {$half_period + $core_setup}] $core_ports
set_output_delay -clock clk -clock_fall -min 0.0 $core_ports

# The host samples QV and READY at CLK's fall, a period after they leave.
set host_setup 2.0
set host_ports [get_ports {QV READY}]
set_output_delay -clock clk -clock_fall -max $host_setup $host_ports
set_output_delay -clock clk -clock_fall -min 0.0 $host_ports

# SLEEP follows PD through buffers only. Its output delay just ends PD's bound.
set_output_delay -clock clk 0.0 [get_ports SLEEP]

# OpenSTA takes a port's output delay off any bound that ends there, so PD's
# bound to QV and READY carries the host's setup on top.
set_max_delay [expr {$async_bound + $host_setup}] -ignore_clock_latency \
    -from [get_ports PD] -to $host_ports
