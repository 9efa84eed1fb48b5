# ----------------------------------------------------------------------
# constraint.sdc    timing constraints of the sequencer
# ----------------------------------------------------------------------

current_design sequencer

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------

# 20 MHz from the tester
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------

set tester_inputs   [get_ports {start trim[*]}]
set tester_outputs  [get_ports {busy done result[*]}]
set channel_outputs [get_ports {code[*] strobe half}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# DAC code and half inverters and the injector's gates, with their wires
set_load 0.010 $channel_outputs
set_load 0.020 $tester_outputs

# ----------------------------------------------------------------------
# Tester pins
# ----------------------------------------------------------------------

# launched and sampled on the tester's copy of clk
set_input_delay  -clock clk -max 10.0 $tester_inputs
set_input_delay  -clock clk -min  1.0 $tester_inputs
set_output_delay -clock clk -max 10.0 $tester_outputs
set_output_delay -clock clk -min  0.0 $tester_outputs

# ----------------------------------------------------------------------
# Channel pins
# ----------------------------------------------------------------------

# The DAC and the injector settle over microseconds. The budget only
# keeps code, strobe and half edges close to the clock edge.
set_output_delay -clock clk -max 10.0 $channel_outputs
set_output_delay -clock clk -min  0.0 $channel_outputs

# level and hit are asynchronous and meet clk only in the two-flop
# synchronisers: the bound keeps the wire to the first stage short, and
# no hold check applies.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {level hit}]
set_false_path -hold -from [get_ports {level hit}]

# ----------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------

# rst_n is asynchronous. Its release needs no removal check, since with
# start low every register's reset value is also its next state (the
# synchronisers aside), so only the recovery side is bounded.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
