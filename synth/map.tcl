# Sample mapping onto a written library

yosys -import

set here [file dirname [file normalize [info script]]]
set liberty $::env(MAP_LIBERTY)
set out_dir $::env(MAP_OUT)
if {[info exists ::env(MAP_PENDING)] && $::env(MAP_PENDING) ne ""} {
  set pending $::env(MAP_PENDING)
} else {
  set pending [file join [file dirname $here] signoff pending]
}

# Outputs of the sample and the cells that each needs
# abc stops on a library without an inverter, so every output that abc maps needs
# clkinvkapwr_8 as well.
set stages {
  data_n        {sky130_fd_sc_hd__lpflow_clkinvkapwr_8}
  side_buffered {sky130_fd_sc_hd__lpflow_clkbufkapwr_2}
  clamped_low   {sky130_fd_sc_hd__lpflow_isobufsrc_4 sky130_fd_sc_hd__lpflow_clkinvkapwr_8}
  clamped_high  {sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_8}
  held          {sky130_fd_sc_hd__lpflow_inputisolatch_1}
}

proc read_text {path what} {
  if {![file isfile $path]} {
    error "$path: no $what"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# Read the configuration and the cells of the library
set text [read_text $liberty library]
if {![regexp {(?n)^\s*library\s*\(\s*"?egcapwatch__([^"\s)]+)"?\s*\)} $text -> config]} {
  error "$liberty: the library is not named egcapwatch__CONFIG"
}
set cells {}
foreach {match cell} [regexp -all -inline {(?n)^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{} $text] {
  lappend cells $cell
}
if {[llength $cells] == 0} {
  error "$liberty: no cell group"
}

# Read the keys of the pending list
set keys {}
set number 0
foreach line [split [read_text $pending "pending list"] "\n"] {
  incr number
  if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
    continue
  }
  if {![regexp {^(\S+)\s+\S} $line -> key]} {
    error "$pending line $number is not a key and a reason: $line"
  }
  lappend keys $key
}

# Keep the outputs whose cells the library holds
# A left-out cell must stand on the pending list, so that the miss is named here and not
# by a Yosys pass that finds no cell for it.
set kept {}
set dropped {}
set unlisted {}
foreach {output needed} $stages {
  set missing {}
  foreach cell $needed {
    if {$cell ni $cells} {
      lappend missing $cell
    }
  }
  if {[llength $missing] == 0} {
    lappend kept $output
    continue
  }
  lappend dropped $output
  foreach cell $missing {
    set key "egcapwatch:liberty:$cell/$config/present"
    if {$key in $keys} {
      puts "Left out: $cell ($key), output $output dropped"
    } elseif {"$cell is not in $liberty and $pending has no row $key" ni $unlisted} {
      lappend unlisted "$cell is not in $liberty and $pending has no row $key"
    }
  }
}
if {[llength $unlisted] > 0} {
  error [join $unlisted "\n"]
}
if {[llength $kept] == 0} {
  error "$liberty holds no cell of the sample"
}

# Read the design and the cells
logger -expect warning {Latch inferred for signal .*held} 1
read_verilog -sv $here/isolation_sample.sv
read_liberty -lib $liberty

# Drop the outputs of the left-out cells
# The latch of held is still inferred, and the warning expected, before opt_clean removes it.
foreach output $dropped {
  delete -port isolation_sample/w:$output
}

# Synthesise to generic gates
synth -top isolation_sample -flatten

# Map the latch, then the logic
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# Buffer the feedthrough
# abc drops a plain buffer, so the port-to-port connection gets clkbufkapwr_2.
# The level shifter has the same function (X = A) but belongs at a supply
# crossing, and abc never picks a buffer here without -D.
if {"side_buffered" in $kept} {
  insbuf -buf sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A X
}

# Written libraries have no tie cells, so the sample drives no constant and
# hilomap is not run.
check -assert
stat -liberty $liberty

# Write the mapped netlist
write_json $out_dir/isolation_sample.json
write_verilog -noattr $out_dir/isolation_sample.v
