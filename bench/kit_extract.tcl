# Run by bench/kit_extract.sh from inside build/kit_paths/extract.

set cells {sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_buf_1 sg13g2_buf_4}
set gds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# READ
gds readonly true
gds read $gds

# EXTRACT
extract style ngspice()
extract do capacitance
extract do coupling
extract no resistance
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge none
ext2spice extresist off
ext2spice subcircuit top on
ext2spice hierarchy off

foreach cell $cells {
  load $cell
  select top cell
  set port [port first]
  set ports {}
  while {$port != -1} {
    lappend ports [port $port name]
    set port [port $port next]
  }
  puts "kit_extract ports $cell $ports"
  extract all
  ext2spice -o $cell.spice
  puts "kit_extract done $cell"
}
quit -noprompt
