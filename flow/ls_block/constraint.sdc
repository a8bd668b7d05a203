# the channels are combinational, so a virtual clock bounds them
set clk_period 200
create_clock -name clk -period $clk_period

set_input_delay 0 -clock clk [all_inputs]
set_output_delay 0 -clock clk [all_outputs]

# the front end drives the VDDL-level inputs through a near-threshold inverter
set_input_transition 10 [get_ports {in_a in_b in_c in_d}]
set_input_transition 0.2 [get_ports iso]
set_load 0.005 [all_outputs]
