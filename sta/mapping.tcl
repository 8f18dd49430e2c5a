proc niscale_fail {message} {
  puts "niscale error [string map {"\n" " "} $message]"
  exit 1
}

# READ
if {[catch {read_liberty $library} message]} { niscale_fail "read_liberty: $message" }
if {[catch {read_verilog $netlist} message]} { niscale_fail "read_verilog: $message" }
if {[catch {link_design $top} message]} { niscale_fail "link_design: $message" }

# CELLS AND PATHS
foreach cell [get_cells *] {
  puts "niscale cell [get_full_name $cell] [get_property [get_lib_cells -of_objects $cell] name]"
}
foreach port [get_ports -filter "direction == output"] {
  puts "niscale output [get_full_name $port] [llength [find_timing_paths -unconstrained -to $port]]"
}
puts "niscale done"
