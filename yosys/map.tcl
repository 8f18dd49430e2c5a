set here [file dirname [info script]]
set library $::env(NISCALE_LIBERTY)
set mapped $::env(NISCALE_MAPPED)
set top niscale_design
set design $here/design.v
if {[info exists ::env(NISCALE_DESIGN)]} { set design $::env(NISCALE_DESIGN) }

# SYNTHESIS
yosys read_liberty -lib $library
yosys read_verilog $design
yosys synth -top $top -flatten
yosys insbuf

# MAPPING
# ABC refuses a library of only inverters and buffers, so the two gate types are mapped with techmap.v.
set defines {}
foreach name {NISCALE_INVERTER NISCALE_BUFFER} {
  if {[info exists ::env($name)]} { lappend defines -D $name=$::env($name) }
}
yosys techmap {*}$defines -map $here/techmap.v
yosys opt_clean
yosys hierarchy -check -top $top
yosys check -assert
yosys select -assert-none t:\$_*
yosys stat
yosys write_verilog -noattr -noexpr $mapped

# EQUIVALENCE
# The cells are read again with their functions, so the mapped netlist can be proven against the design.
yosys design -reset
yosys read_verilog $design
yosys proc
yosys rename $top gold
yosys read_liberty $library
yosys read_verilog $mapped
yosys rename $top gate
yosys miter -equiv -flatten -make_outputs gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove trigger 0 miter
