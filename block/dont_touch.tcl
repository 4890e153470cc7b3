# ------------------------------------------------------------------------------
# dont_touch.tcl  keep wadsum instances from the resizer
# ------------------------------------------------------------------------------

# global_connect skips instances marked dont_touch, so their supply pins are
# joined here first, with the platform's own rule.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set wadsum_cells [split $::env(WADSUM_CELLS)]
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [lsearch -exact $wadsum_cells [[$inst getMaster] getName]] >= 0 } {
    $inst setDoNotTouch 1
    incr kept
  }
}
puts "dont_touch on $kept wadsum instances"
