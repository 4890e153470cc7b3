# ------------------------------------------------------------------------------
# dont_touch.tcl  keep cells placed by name from the resizer
# ------------------------------------------------------------------------------

# global_connect skips instances marked dont_touch, so their supply pins are
# joined here first, with the platform's own rule.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# WADSUM_NAMED holds the RTL instance paths whose cells are placed by name.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach prefix [split $::env(WADSUM_NAMED)] {
    if { [string first "$prefix." [$inst getName]] == 0 } {
      $inst setDoNotTouch 1
      incr kept
      break
    }
  }
}
if { $kept == 0 } {
  error "dont_touch: no instance under $::env(WADSUM_NAMED)"
}
puts "dont_touch on $kept instances placed by name"
