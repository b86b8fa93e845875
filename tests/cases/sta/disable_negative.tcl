read_liberty $env(HOVER_BUS_LIBERTY)
read_liberty [file join [file dirname [info script]] case2_copy.lib]
read_verilog [file join [file dirname [info script]] disable_negative.v]
link_design disable_negative

create_clock -name clk -period 10
set_input_delay 1 -clock clk [all_inputs]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition $env(HOVER_BUS_SLEW) [all_inputs]
set_load 0.005 [all_outputs]

report_dcalc -min -from driver/TE_B -to driver/Z -digits 4
report_checks -path_delay min -from [get_ports te_b] -to [get_ports y] -fields {slew cap} -digits 4
report_checks -path_delay max -from [get_ports te_b] -to [get_ports y] -fields {slew cap} -digits 4
