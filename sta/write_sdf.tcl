# Single-corner SDF and arc delays
# Environment: LIB (Liberty), NETLIST (Verilog), TOP (module), SDF (file written), SDC (the
# design's constraints, or empty for none), DEFAULTS (the conditions the SDC leaves unset),
# CONDITIONS (the constraints used, written again). The arc delays go to standard output, each
# instance arc after an "instance" line.

foreach name {LIB NETLIST TOP SDF SDC DEFAULTS CONDITIONS} {
  if {![info exists ::env($name)]} {
    puts "Error: write_sdf.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
if {$::env(SDC) ne ""} {
  read_sdc $::env(SDC)
}
read_sdc $::env(DEFAULTS)
write_sdc -no_timestamp -digits 6 $::env(CONDITIONS)

# fill the typ field, which Icarus reads
write_sdf -include_typ -digits 4 -no_timestamp $::env(SDF)
puts "sdf written: $::env(SDF)"

source [file join [file dirname [info script]] arc_listing.tcl]
