set period 390.625
set host_inputs [get_ports {a_col[*] rst_n}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
# The outputs drive buf_2 inputs inside the macro, and READY goes back to the host.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Slews stop at the top of the Liberty tables (1.5 ns), so that no corner is timed by extrapolation.
set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]

# HOST INPUTS
# The host launches A_COL and the release of RST_N from the rising edge and may be slow at 1.4 V, so it gets half
# the period. It may also change them right at the edge, so hold gets no credit from its clock to output. RST_N
# asserts asynchronously, but its release comes from a host clock edge and keeps recovery and removal.
set_input_delay -clock clk -max [expr {0.5 * $period}] $host_inputs
set_input_delay -clock clk -min 0 $host_inputs

# MODE
# MODE has no clock, because writes run without one and the host may stop the clock as it leaves read. It reaches
# the flops only as the read clear, a reset whose release is synchronised: at the release only the first
# synchroniser stage can change, because every other flop waits for the second stage. MODE therefore gets no input
# delay and no recovery or removal check. A 5 ns max delay from the pin to the clear pins bounds the assertion
# instead, so that the outputs fall within a few ns of the MODE edge.
set_max_delay 5 -ignore_clock_latency -from [get_ports {mode[*]}] -to [all_registers -async_pins]

# MACRO CONTROLS
# A late output shifts every read phase alike and costs no access time, so the outputs get 5 % of the period
# (19.5 ns) from the clock edge at the port. The macro and the host have no hold requirement on them.
set_output_delay -clock clk -max [expr {0.95 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
