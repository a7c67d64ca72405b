# Single-corner SDF
# Environment: LIB (Liberty), NETLIST (Verilog), TOP (module), SDF (file written).

foreach name {LIB NETLIST TOP SDF} {
  if {![info exists ::env($name)]} {
    puts "Error: write_sdf.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# fill the typ field, which Icarus reads
write_sdf -include_typ $::env(SDF)
puts "sdf written: $::env(SDF)"
