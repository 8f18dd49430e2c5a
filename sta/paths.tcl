source [file join [file dirname [info script]] read.tcl]

# CONSTRAINTS
set_input_transition $transition [get_ports $input]
foreach load $loads {
  set_load [lindex $load 1] [get_nets [lindex $load 0]]
}

# NET LOADS AS TIMED
set scene [sta::cmd_scene]
foreach net [get_nets *] {
  puts "niscale net [get_full_name $net] [$net capacitance $scene max] [$net wire_capacitance $scene max]\
    [$net pin_capacitance $scene max]"
}

# PATHS
foreach edge {rise fall} {
  set ends [find_timing_paths -unconstrained -${edge}_from [get_ports $input] -to [get_ports $output]]
  if {[llength $ends] != 1} { niscale_fail "$edge: [llength $ends] paths from $input to $output" }
  set end [lindex $ends 0]
  set path [$end path]
  set start [$path start_path]
  set pins [lreverse [lmap pin [$path pins] {get_full_name $pin}]]
  puts "niscale path $edge [$start edge] [$path edge] [$start arrival] [$path arrival] $pins"
}
puts "niscale done"
