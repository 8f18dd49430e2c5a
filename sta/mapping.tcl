source [file join [file dirname [info script]] read.tcl]

# CELLS AND PATHS
foreach cell [get_cells *] {
  puts "niscale cell [get_full_name $cell] [get_property [get_lib_cells -of_objects $cell] name]"
}
foreach port [get_ports -filter "direction == output"] {
  puts "niscale output [get_full_name $port] [llength [find_timing_paths -unconstrained -to $port]]"
}
puts "niscale done"
