# =============================================================================
# flow/dowchop_seq.sdc
# Sequencer constraints: 32 MHz clock, ports, derate
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set period 31.25

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Drive and load
# -----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.020 [all_outputs]

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

# Port delays count from CLK at the port, not from the mean of the tree,
# because the phase generator and the latch take CLK there.
set tester_inputs [get_ports {rst_n test phase}]

set_input_delay -clock clk -max 6.25 $tester_inputs
set_input_delay -clock clk -min 0.0  $tester_inputs

# RST_N, TEST and PHASE are asynchronous and each enters a two-register
# synchroniser, so only their setup bound is kept.
set_false_path -hold -from $tester_inputs

# DEC follows the falling edge by at most the 3 ns strobe-to-DEC limit plus
# the delay of the phase generator's strobe driver.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports dec]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

# The phase generator gates REQA, REQB, CHOPR, POLA and POLB with the low
# clock half and REQS with the high half. Each must settle 2 ns before its
# half opens, and must not move before the half closes.
set low_half_requests  [get_ports {req_a req_b chop pol_a pol_b}]
set high_half_requests [get_ports req_s]

set_output_delay -clock clk -clock_fall -max 2.0 $low_half_requests
set_output_delay -clock clk -min 0.0 -add_delay  $low_half_requests

set_output_delay -clock clk -max 2.0 $high_half_requests
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $high_half_requests

set receiver_outputs [get_ports {sym sym_valid}]

set_output_delay -clock clk -max 6.25 $receiver_outputs
set_output_delay -clock clk -min 0.0  $receiver_outputs

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
