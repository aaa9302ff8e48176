# =====================================================================
# constraint.sdc   Sequencer clock, ports and derates
# =====================================================================

current_design scrampkey_seq

set period       20.0
set port_delay   4.0
set access_min   2.5
set macro_inputs [get_ports {Q[*]}]

# ---------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ---------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Q is read one clock after the WLCLK rise that launched it. The macro's
# access is 8 ns at the slow corner, and WLCLK leaves about 1 ns after
# the clock edge. Q cannot move before SAE, 2.51 ns after the WLCLK rise
# at sf_hot, so 2.5 ns is the macro's shortest access. START is held to
# the same early arrival, which the datasheet asks of the host.
set_input_delay  -clock clk -max $port_delay [get_ports START]
set_input_delay  -clock clk -min $access_min [get_ports START]

set_input_delay  -clock clk -max 10.0        $macro_inputs
set_input_delay  -clock clk -min $access_min $macro_inputs

set_output_delay -clock clk -max $port_delay [all_outputs]
set_output_delay -clock clk -min 0.0         [all_outputs]

# rst_n only clears the reset synchroniser, whose release is clocked, so
# its assertion is bounded to one period and has no hold check.
set_max_delay $period -from [get_ports rst_n]
set_false_path -hold  -from [get_ports rst_n]

# ---------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
