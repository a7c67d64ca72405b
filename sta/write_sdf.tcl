# Single-corner SDF and arc delays

foreach name {SDF DEFAULTS CONDITIONS} {
  if {![info exists ::env($name)]} {
    puts "Error: write_sdf.tcl: $name is not set"
    exit 1
  }
}
source [file join [file dirname [info script]] read_design.tcl]

# the conditions the SDC leaves unset, then all of them written again
read_sdc $::env(DEFAULTS)
write_sdc -no_timestamp -digits 6 $::env(CONDITIONS)

# fill the typ field, which Icarus reads
write_sdf -include_typ -digits 4 -no_timestamp $::env(SDF)
puts "sdf written: $::env(SDF)"

source [file join [file dirname [info script]] arc_listing.tcl]
