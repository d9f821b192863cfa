# Sequencer constraints, 1 MHz

current_design sequencer

set clk_period 1000
set io_max_share 0.2
set io_min_share 0.05

create_clock -name clk -period $clk_period [get_ports clk]

# comparator clock
# comp_clk is the inverted clock through the latch gate, for the comparator outside. It is a
# generated clock on its port, so OpenSTA times it as a clock, not as data against an output
# delay. OpenSTA times the awake term at the output gate as a clock-gating check, and the
# gate latch closes on the edge that raises comp_clk, so its borrow limit keeps the enable
# steady from there. -combinational keeps the latch out of the clock's latency.
create_generated_clock -name comp_clk -source [get_ports clk] -combinational -invert \
  [get_ports comp_clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set data_inputs [get_ports {rst_n enable phase_a_req phase_b_req code_in*}]
set data_outputs [get_ports {pd phase_a phase_b code? ready flag_out}]

set_input_delay -max [expr {$clk_period * $io_max_share}] -clock clk $data_inputs
set_input_delay -min [expr {$clk_period * $io_min_share}] -clock clk $data_inputs
set_output_delay -max [expr {$clk_period * $io_max_share}] -clock clk $data_outputs
set_output_delay -min [expr {$clk_period * $io_min_share}] -clock clk $data_outputs

# The comparator's latch sets flag after the falling clock edge, so its input delay counts
# from that edge.
set_input_delay -max [expr {$clk_period * $io_max_share}] -clock clk -clock_fall [get_ports flag]
set_input_delay -min [expr {$clk_period * $io_min_share}] -clock clk -clock_fall [get_ports flag]

# phase_on comes back from the bridge after the rising edge that moved the phases. A guard
# expiry can clear it at any time, which only clears flag_out through its gate.
set_input_delay -max [expr {$clk_period * $io_max_share}] -clock clk [get_ports phase_on]
set_input_delay -min [expr {$clk_period * $io_min_share}] -clock clk [get_ports phase_on]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
