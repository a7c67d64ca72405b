# SDC read back and ports
# Environment: LIB (Liberty), NETLIST (Verilog), TOP (module), SDC (file read, or empty for
# none), SDC_READ (the constraints as OpenSTA holds them, written again). The ports go to
# standard output, one "input" or "output" line each.

foreach name {LIB NETLIST TOP SDC SDC_READ} {
  if {![info exists ::env($name)]} {
    puts "Error: read_sdc.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
if {$::env(SDC) ne ""} {
  read_sdc $::env(SDC)
}
write_sdc -no_timestamp -digits 6 $::env(SDC_READ)

foreach port [all_inputs] {
  puts "input [get_full_name $port]"
}
foreach port [all_outputs] {
  puts "output [get_full_name $port]"
}
puts "ports written"
