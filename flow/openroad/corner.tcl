# The block's sign-off corner, as flow/openroad/block_sdc.py writes it from spec/scint.yaml: one "key value" line
# each (corner, liberty, rc, rc_file) into the array named by the caller. Sourced by block.tcl and sta.tcl.
proc read_block_corner {file arr} {
  upvar $arr corner
  set cf [open $file]
  foreach l [split [read $cf] "\n"] { if {[llength $l] == 2} { set corner([lindex $l 0]) [lindex $l 1] } }
  close $cf
  foreach k {corner liberty rc rc_file} {
    if {![info exists corner($k)]} { error "$file: no '$k' line (flow/openroad/block_sdc.py writes it)" }
  }
}
