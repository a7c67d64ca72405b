# Single-corner SDF and arc delays
# Environment: LIB (Liberty), NETLIST (Verilog), TOP (module), SDF (file written),
# INPUT_TRANSITION (ns, every input port), LOAD (pF, every output port). The arc delays go to
# standard output, each instance arc after an "instance" line.

foreach name {LIB NETLIST TOP SDF INPUT_TRANSITION LOAD} {
  if {![info exists ::env($name)]} {
    puts "Error: write_sdf.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set_input_transition $::env(INPUT_TRANSITION) [all_inputs]
set_load $::env(LOAD) [all_outputs]

# fill the typ field, which Icarus reads
write_sdf -include_typ -digits 4 -no_timestamp $::env(SDF)
puts "sdf written: $::env(SDF)"

source [file join [file dirname [info script]] arc_listing.tcl]
