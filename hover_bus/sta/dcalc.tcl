read_liberty $env(HOVER_BUS_LIBERTY)
read_verilog $env(HOVER_BUS_VERILOG)
link_design $env(HOVER_BUS_TOP)

# ideal ports, lumped load, figures in ns and pF
set_cmd_units -time ns -capacitance pF
set_input_transition $env(HOVER_BUS_SLEW) [all_inputs]
set_load $env(HOVER_BUS_LOAD) [all_outputs]

puts "hover_bus_dcalc begin"
report_dcalc -$env(HOVER_BUS_MIN_MAX) -from $env(HOVER_BUS_FROM) -to $env(HOVER_BUS_TO) -digits 8
puts "hover_bus_dcalc end"
