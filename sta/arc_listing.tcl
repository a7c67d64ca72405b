# Arc delays of every instance
# Prints an "instance" line for each input and output pin pair of every cell instance at any
# level of the hierarchy, then report_edges of that pair in ps with two decimals, then
# "arcs written".

set_cmd_units -time ps
foreach inst [get_cells -hierarchical *] {
  if {[get_property $inst is_hierarchical]} {
    continue
  }
  set name [get_full_name $inst]
  foreach from [get_pins -of_objects $inst -filter "direction == input"] {
    foreach to [get_pins -of_objects $inst -filter "direction == output"] {
      puts "instance $name [get_property $inst ref_name] [get_property $from lib_pin_name] [get_property $to lib_pin_name]"
      report_edges -from $from -to $to
    }
  }
}
puts "arcs written"
