# SDF read back
# Environment: LIB (Liberty), NETLIST (Verilog), TOP (module), SDF (file read).

foreach name {LIB NETLIST TOP SDF} {
  if {![info exists ::env($name)]} {
    puts "Error: read_sdf.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdf $::env(SDF)
puts "sdf read: $::env(SDF)"

# the annotated delays, min analysis before max
source [file join [file dirname [info script]] arc_listing.tcl]
