# vicorner: OpenSTA delay of one driver loaded by cell inputs only (used by
# tests/load_by_cell_input.rs).
#
# Run as: sta -no_init -no_splash -exit sta/dcalc_load.tcl
# Inputs (environment):
#   LIB      Liberty file (time in ns, capacitance in pF)
#   NETLIST  Verilog netlist of module top: sg13g2_nand3b_1 u1 driving net n, loaded by cell
#            inputs only (tests/fixtures/load/nand3b_four_buf8.v)
#   SLEW_NS  input transition in ns set on the ports b, an and c
# Output lines (ns, pF):
#   dcalc rise = <ns>     cell_rise of the arc u1/B -> u1/Y (B falls, Y rises)
#   dcalc fall = <ns>     cell_fall of the arc u1/B -> u1/Y (B rises, Y falls)
#   load pf rise = <pF>   total_output_net_capacitance used for the Y rise delay
#   load pf fall = <pF>   total_output_net_capacitance used for the Y fall delay
#   wire pf = <pF>        wire capacitance of net n (no wire load, no parasitics: 0)
# Any problem is printed as a line starting with "Error:" and ends the script with exit 1.

proc dcalc_load_fail {msg} {
  puts "Error: dcalc_load.tcl: $msg"
  exit 1
}

foreach var {LIB NETLIST SLEW_NS} {
  if {![info exists ::env($var)]} {
    dcalc_load_fail "environment variable $var is not set"
  }
}
set lib $::env(LIB)
set netlist $::env(NETLIST)
set slew_ns $::env(SLEW_NS)
if {![string is double -strict $slew_ns] || $slew_ns <= 0} {
  dcalc_load_fail "SLEW_NS '$slew_ns' is not a positive number of ns"
}

read_liberty $lib
read_verilog $netlist
link_design top
set_cmd_units -time ns -capacitance pF

# No wire load model and no parasitics are read: net n carries pin capacitance only.
set_input_transition $slew_ns [get_ports {b an c}]

with_output_to_variable dcalc_text {
  report_dcalc -from [get_pins u1/B] -to [get_pins u1/Y] -digits 6
}

# report_dcalc prints one block per transition, headed "B ^ -> Y v" or "B v -> Y ^"; each
# block names total_output_net_capacitance and then "Delay = <value>".
set out_edge ""
foreach line [split $dcalc_text "\n"] {
  if {[regexp {^\s*B\s+([\^v])\s+->\s+Y\s+([\^v])\s*$} $line -> in_edge edge]} {
    set out_edge [expr {$edge eq "^" ? "rise" : "fall"}]
  } elseif {$out_edge ne "" && [regexp {total_output_net_capacitance\s*=\s*(\S+)} $line -> cap]} {
    set load($out_edge) $cap
  } elseif {$out_edge ne "" && [regexp {^\s*Delay\s*=\s*(\S+)\s*$} $line -> delay]} {
    set dcalc($out_edge) $delay
  }
}
foreach edge {rise fall} {
  if {![info exists dcalc($edge)] || ![info exists load($edge)]} {
    dcalc_load_fail "report_dcalc u1/B -> u1/Y gave no Y $edge delay:\n$dcalc_text"
  }
}

with_output_to_variable net_text {
  report_net -digits 6 n
}
if {![regexp {Wire capacitance:\s*(\S+)} $net_text -> wire]} {
  dcalc_load_fail "report_net n gave no wire capacitance:\n$net_text"
}
if {$wire != 0} {
  dcalc_load_fail "net n has wire capacitance $wire pF; expected pin capacitance only"
}

puts "dcalc rise = $dcalc(rise)"
puts "dcalc fall = $dcalc(fall)"
puts "load pf rise = $load(rise)"
puts "load pf fall = $load(fall)"
puts "wire pf = $wire"
