# OpenSTA 3.1.0 takes a disable arc's zero transition into the min slew of Z, so the receiver's min delay comes out short
# case2_copy.lib carries the enable arc's transition on the disable arc instead

read_liberty $env(HOVER_BUS_LIBERTY)
read_verilog [file join [file dirname [info script]] case2.v]
link_design case2

create_clock -name clk -period 10
set_input_delay 0 -clock clk [all_inputs]
set_output_delay 0 -clock clk [get_ports y]
set_input_transition 0.1 [all_inputs]
set_load 0.025 [all_outputs]

report_slews -digits 4 [get_pins driver/Z]
report_dcalc -min -from driver/A -to driver/Z -digits 4
report_dcalc -min -from receiver/A -to receiver/X -digits 4
report_checks -path_delay min -from [get_ports a] -to [get_ports y] -fields {slew cap} -digits 4
report_checks -path_delay max -from [get_ports a] -to [get_ports y] -fields {slew cap} -digits 4
