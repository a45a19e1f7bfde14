# addcfc_ctrl: timing constraints (flow/run.sh, flow/sta.tcl, flow/logic_power.sh).
# The controller runs from one 10 MHz clock and acts on both of its edges: every register
# path is a half-cycle path (50 ns). Times in ns, loads in pF.
current_design addcfc_ctrl

create_clock -name clk -period 100.0 [get_ports clk]
# Least: hold, setup.
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set inputs  [get_ports {rst_n range cmp ovr tw[*]}]
set async   [get_ports {range cmp ovr}]

# Inputs: each driven by a buffer of drive 4 (Liberty's fanout limit of 8 applies to ports too).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_input_delay -clock clk -max 10.0 $inputs
set_input_delay -clock clk -min 0.0  $inputs

# RANGE, CMP and OVR are asynchronous levels (the range pin and the two comparators), each
# taken by a two-flop synchroniser: their setup bound stays (10 ns of the 50 ns half cycle
# after the input delay), and no hold check applies to an asynchronous input.
set_false_path -hold -from $async

# Outputs: the switch drivers (phi*), the window strobe and the readout, 10 fF each.
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]

set_max_fanout 8 [current_design]
