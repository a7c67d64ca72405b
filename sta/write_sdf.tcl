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

# every arc of every instance, in ps with two decimals
set_cmd_units -time ps
foreach inst [get_cells *] {
  set name [get_full_name $inst]
  foreach from [get_pins -of_objects $inst -filter "direction == input"] {
    foreach to [get_pins -of_objects $inst -filter "direction == output"] {
      puts "instance $name [get_property $inst ref_name] [get_property $from lib_pin_name] [get_property $to lib_pin_name]"
      report_edges -from $from -to $to
    }
  }
}
puts "arcs written"
