# Timed paths

proc paths_fail {msg} {
  puts "Error: timed_paths.tcl: $msg"
  exit 1
}

# every variable comes from src/timed_paths.rs
foreach var {LIB NETLIST TOP INPUT OUTPUT INPUT_TRANSITION LOAD CASE} {
  if {![info exists ::env($var)]} {
    paths_fail "environment variable $var is not set"
  }
}
foreach var {INPUT_TRANSITION LOAD} {
  if {![string is double -strict $::env($var)] || $::env($var) <= 0} {
    paths_fail "$var '$::env($var)' is not a positive number"
  }
}
if {[llength $::env(CASE)] % 2 != 0} {
  paths_fail "CASE '$::env(CASE)' is not a list of port and value pairs"
}

read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set_cmd_units -time ns -capacitance pF

# no wire load and no parasitics: each net carries its pins' capacitance only
set_load $::env(LOAD) [all_outputs]
set_input_transition $::env(INPUT_TRANSITION) [get_ports $::env(INPUT)]

# hold the side inputs, so that only the arcs whose when holds are timed
foreach {port value} $::env(CASE) {
  set_case_analysis $value [get_ports $port]
}

foreach edge {rise fall} {
  puts "timed path $edge"
  report_checks -${edge}_from [get_ports $::env(INPUT)] -to [get_ports $::env(OUTPUT)] \
    -unconstrained -format full -fields {slew cap input_pins} -digits 6
}
