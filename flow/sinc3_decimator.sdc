# ============================================================================
# sinc3_decimator.sdc -- timing constraints of the sinc3 decimator
# ============================================================================
current_design sinc3_decimator

# ---------------------------------------------------------------- clock
set period 3906.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- inputs
# The modulator's latch changes bit after the falling edge, once the
# comparator has decided (within 50 ns), so bit is timed from that edge.
set_input_delay -clock clk -clock_fall -max 100 [get_ports bit]
set_input_delay -clock clk -clock_fall -min 0   [get_ports bit]
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0                      [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {bit rst_n}]

# ---------------------------------------------------------------- outputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {data[*] valid}]
set_output_delay -clock clk -min 0                      [get_ports {data[*] valid}]
set_load 0.01 [get_ports {data[*] valid}]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
