# SDC read back and ports

if {![info exists ::env(SDC_READ)]} {
  puts "Error: read_sdc.tcl: SDC_READ is not set"
  exit 1
}
source [file join [file dirname [info script]] read_design.tcl]
write_sdc -no_timestamp -digits 6 $::env(SDC_READ)

foreach port [all_inputs] {
  puts "input [get_full_name $port]"
}
foreach port [all_outputs] {
  puts "output [get_full_name $port]"
}
puts "ports written"
