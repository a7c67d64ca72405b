# Driver delays into cell inputs

proc load_fail {msg} {
  puts "Error: load_by_cell_input.tcl: $msg"
  exit 1
}

# LIB, NETLIST and CASES come from src/load.rs
foreach var {LIB NETLIST CASES} {
  if {![info exists ::env($var)]} {
    load_fail "environment variable $var is not set"
  }
}

read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design top
set_cmd_units -time ns -capacitance pF

set f [open $::env(CASES)]
set lines [split [string trim [read $f]] "\n"]
close $f
if {[llength $lines] == 0} {
  load_fail "$::env(CASES) lists no case"
}

foreach line $lines {
  if {[llength $line] != 6} {
    load_fail "garbled case line '$line'"
  }
  lassign $line name port slew inst pin out
  if {![string is double -strict $slew] || $slew <= 0} {
    load_fail "case $name: input transition '$slew' is not a positive number of ns"
  }

  # no wire load and no parasitics: the net carries pin capacitance only
  set_input_transition $slew [get_ports $port]
  # with_output_to_variable runs its body in a scope of its own: substitute the names first
  set ret [with_output_to_variable text "report_dcalc -from \[get_pins $inst/$pin\] -to \[get_pins $inst/$out\] -digits 6"]
  if {[regexp {Warning|Error} "$text$ret"]} {
    load_fail "case $name: report_dcalc $inst/$pin -> $inst/$out said:\n$text$ret"
  }

  # one block an edge, headed "B ^ -> Y v", then total_output_net_capacitance and Delay
  set edge ""
  array unset delay
  array unset load
  foreach l [split $text "\n"] {
    if {[regexp {^\s*\S+\s+([\^v])\s+->\s+\S+\s+([\^v])\s*$} $l -> in_edge out_edge]} {
      set edge [expr {$out_edge eq "^" ? "rise" : "fall"}]
    } elseif {$edge ne "" && [regexp {total_output_net_capacitance\s*=\s*(\S+)} $l -> cap]} {
      set load($edge) $cap
    } elseif {$edge ne "" && [regexp {^\s*Delay\s*=\s*(\S+)\s*$} $l -> d]} {
      set delay($edge) $d
    }
  }
  foreach edge {rise fall} {
    if {![info exists delay($edge)] || ![info exists load($edge)]} {
      load_fail "case $name: report_dcalc $inst/$pin -> $inst/$out gave no $edge delay:\n$text$ret"
    }
    puts "case $name $edge delay = $delay($edge) load = $load($edge)"
  }
}
