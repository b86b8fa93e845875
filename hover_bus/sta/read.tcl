read_liberty $env(HOVER_BUS_LIBERTY)

foreach library [get_libs *] {
  set name [get_name $library]
  puts "hover_bus_read [llength [get_lib_cells $name/*]] $name"
}
