# Design and constraints read

foreach name {LIB NETLIST TOP SDC} {
  if {![info exists ::env($name)]} {
    puts "Error: [file tail [info script]]: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# an empty SDC reads no constraints
if {$::env(SDC) ne ""} {
  read_sdc $::env(SDC)
}
