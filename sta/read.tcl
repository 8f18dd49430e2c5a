proc niscale_fail {message} {
  puts "niscale error [string map {"\n" " "} $message]"
  exit 1
}

# READ
if {[catch {read_liberty $library} message]} { niscale_fail "read_liberty: $message" }
if {[catch {read_verilog $netlist} message]} { niscale_fail "read_verilog: $message" }
if {[catch {link_design $top} message]} { niscale_fail "link_design: $message" }
