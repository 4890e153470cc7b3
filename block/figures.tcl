# ------------------------------------------------------------------------------
# figures.tcl  area, worst path and power of a routed block
# ------------------------------------------------------------------------------

# Run by openroad -exit with RESULTS (the flow's results folder), LIBS and OUT
# in the environment. Each figure is written as one `name = value` line.

proc fail { message } {
  puts stderr "figures: $message"
  exit 1
}

foreach name { RESULTS ROUTE_LOG LIBS OUT WADSUM_CELLS } {
  if { ![info exists ::env($name)] } { fail "$name is not set" }
}
foreach file { 6_final.odb 6_final.sdc 6_final.spef } {
  if { ![file exists $::env(RESULTS)/$file] } { fail "$::env(RESULTS)/$file is missing" }
}

# ==============================================================================
# Design
# ==============================================================================

read_db $::env(RESULTS)/6_final.odb
foreach lib $::env(LIBS) { read_liberty $lib }
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

set block [ord::get_db_block]
set dbu [expr {double([$block getDbUnitsPerMicron])}]
set figures {}

proc figure { name value } {
  lappend ::figures "$name = $value"
}

# ==============================================================================
# Area
# ==============================================================================

# Fill cells are left out, so the figure is the logic the netlist needs.
set cell_area 0.0
set instances 0
set wadsum_count [dict create]
foreach cell [split $::env(WADSUM_CELLS)] { dict set wadsum_count $cell 0 }
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] == "CORE_SPACER" } { continue }
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $dbu / $dbu}]
  incr instances
  if { [dict exists $wadsum_count [$master getName]] } {
    dict incr wadsum_count [$master getName]
  }
}
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / $dbu / $dbu}]

figure cell_area_um2 [format %.2f $cell_area]
figure core_area_um2 [format %.2f $core_area]
figure instances $instances
dict for {cell count} $wadsum_count { figure "count.$cell" $count }

# ==============================================================================
# Routing
# ==============================================================================

# The detailed router's own totals, from the last summary in its log
set log [open $::env(ROUTE_LOG)]
set text [read $log]
close $log
set lengths [regexp -all -inline {Total wire length = ([0-9.]+) um\.} $text]
set vias [regexp -all -inline {Total number of vias = ([0-9]+)\.} $text]
if { [llength $lengths] == 0 || [llength $vias] == 0 } { fail "no routing summary in $::env(ROUTE_LOG)" }
figure wire_length_um [lindex $lengths end]
figure vias [lindex $vias end]

# ==============================================================================
# Worst paths
# ==============================================================================

# A path's points start at the launching register's Q pin, so its delay is
# taken from the arrival at that register's clock pin, which leaves the clock
# tree's insertion delay out and keeps clock-to-Q in. A path from a port starts
# at its input delay. Times come in the Liberty unit.
if { abs([sta::unit_scale time] - 1e-9) > 1e-15 } { fail "time unit is not 1 ns" }

# Every property of the path is read before other queries, which can free it.
proc path_figures { name path } {
  set points [get_property $path points]
  set slack [get_property $path slack]
  set inst [[get_property $path startpoint] instance]
  set start [get_property [lindex $points 0] arrival]
  set end [get_property [lindex $points end] arrival]
  set cells {}
  foreach point $points {
    set owner [[get_property $point pin] instance]
    if { $owner != "NULL" } { lappend cells [get_property $owner ref_name] }
  }
  if { $inst != "NULL" } {
    set clocks [get_pins -of_objects $inst -filter "is_register_clock == 1"]
    if { [llength $clocks] != 1 } { fail "$name starts at [get_full_name $inst], which has no single clock pin" }
    set start [get_property [lindex $clocks 0] arrival_max_rise]
  }
  figure ${name}_ns [format %.4f [expr {$end - $start}]]
  figure ${name}_slack_ns [format %.4f $slack]
  figure ${name}_cells [join [lsort -unique $cells] " "]
}

figure clock_period_ns [format %.4f [get_property [lindex [all_clocks] 0] period]]

set paths [find_timing_paths -path_delay max -group_path_count 1 \
             -from [all_registers -clock_pins] -to [all_registers -data_pins]]
if { [llength $paths] == 0 } { fail "no register-to-register path" }
path_figures worst_path [lindex $paths 0]

set wadsum_outputs {}
foreach inst [get_cells *] {
  if { [dict exists $wadsum_count [get_property $inst ref_name]] } {
    foreach pin [get_pins -of_objects $inst] {
      if { [get_property $pin direction] == "output" } { lappend wadsum_outputs $pin }
    }
  }
}
if { [llength $wadsum_outputs] > 0 } {
  set paths [find_timing_paths -path_delay max -group_path_count 1 -through $wadsum_outputs]
  if { [llength $paths] == 0 } { fail "no timed path through a wadsum cell" }
  path_figures wadsum_path [lindex $paths 0]
}

# ==============================================================================
# Power
# ==============================================================================

# Every data input toggles on half of the clock cycles, as random operands do.
set_power_activity -input -activity 0.5
set power [sta::design_power [sta::cmd_scene]]
figure power_total_uw [format %.3f [expr {[lindex $power 3] * 1e6}]]
figure power_combinational_uw [format %.3f [expr {[lindex $power 11] * 1e6}]]

set out [open $::env(OUT) w]
puts $out [join $figures "\n"]
close $out
