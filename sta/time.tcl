# Timed path of the chain

proc require {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
  return $::env($name)
}

proc optional {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc step {name} {
  puts "@step $name"
}

set folder [file dirname [file normalize [info script]]]
set liberty [require CHAIN_LIBERTY]
set sdf [require CHAIN_SDF]
set annotation [require CHAIN_READ]
set verilog [optional CHAIN_VERILOG [file join $folder chain.v]]
set spef [optional CHAIN_SPEF [file join $folder chain.spef]]
if {$annotation ne "spef" && $annotation ne "sdf"} {
  puts "Error: CHAIN_READ must be spef or sdf, not $annotation"
  exit 1
}

# Read the library and the chain
step read_liberty
read_liberty $liberty
step read_verilog
read_verilog $verilog
step link_design
link_design chain
step constraints
read_sdc [file join $folder chain.sdc]

# Annotate the wires, or the delays written by an earlier run
if {$annotation eq "spef"} {
  step read_spef
  read_spef $spef
  report_parasitic_annotation -report_unannotated
  step report_net
  foreach net [get_nets *] {
    report_net -digits 6 [get_full_name $net]
  }
} else {
  step read_sdf
  read_sdf $sdf
  report_annotated_delay -report_unannotated
}

# Report the path for both launch edges
step report_rise
report_checks -rise_from [get_ports in] -to [get_ports out] -format full -digits 4 \
  -fields {cap slew}
step report_fall
report_checks -fall_from [get_ports in] -to [get_ports out] -format full -digits 4 \
  -fields {cap slew}

# Write the annotated delays for the next run
if {$annotation eq "spef"} {
  step write_sdf
  write_sdf -digits 6 $sdf
}
step done
