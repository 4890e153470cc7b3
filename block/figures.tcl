# ------------------------------------------------------------------------------
# figures.tcl  area, worst path and power of a routed block
# ------------------------------------------------------------------------------

# Run by openroad -exit with RESULTS, ROUTE_LOG, LIBS, WADSUM_CELLS, VCD and OUT
# in the environment. Each figure is written as one `name = value` line.

proc fail { message } {
  puts stderr "figures: $message"
  exit 1
}

foreach name { RESULTS ROUTE_LOG LIBS OUT WADSUM_CELLS VCD } {
  if { ![info exists ::env($name)] } { fail "$name is not set" }
}
foreach file { clock_period.txt 1_2_yosys.v 6_final.odb 6_final.sdc 6_final.spef } {
  if { ![file exists $::env(RESULTS)/$file] } { fail "$::env(RESULTS)/$file is missing" }
}
if { ![file exists $::env(VCD)] } { fail "$::env(VCD) is missing" }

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
set register_area 0.0
set instances 0
set wadsum_count [dict create]
foreach cell [split $::env(WADSUM_CELLS)] { dict set wadsum_count $cell 0 }
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] == "CORE_SPACER" } { continue }
  set area [expr {[$master getWidth] * [$master getHeight] / $dbu / $dbu}]
  set cell_area [expr {$cell_area + $area}]
  if { [$master isSequential] } { set register_area [expr {$register_area + $area}] }
  incr instances
  if { [dict exists $wadsum_count [$master getName]] } {
    dict incr wadsum_count [$master getName]
  }
}
# Buffers on signal nets were added by the flow: port buffers at floorplan and
# the resizer's repairs. Clock tree buffers drive clock nets and are left out.
set buffer_area 0.0
set buffers 0
foreach inst [$block getInsts] {
  set cell [get_lib_cells -quiet */[[$inst getMaster] getName]]
  if { $cell == "" || ![get_property [lindex $cell 0] is_buffer] } { continue }
  set clocked 0
  foreach term [$inst getITerms] {
    if { [$term isOutputSignal] && [$term getNet] != "NULL" && [[$term getNet] getSigType] == "CLOCK" } {
      set clocked 1
    }
  }
  if { $clocked } { continue }
  set master [$inst getMaster]
  set buffer_area [expr {$buffer_area + [$master getWidth] * [$master getHeight] / $dbu / $dbu}]
  incr buffers
}

# Cells of the synthesised netlist that the resizer replaced by another size
set netlist [open $::env(RESULTS)/1_2_yosys.v]
set synthesised [regexp -all -inline -line {^\s+(\w+)\s+\\?(\S+)\s+\($} [read $netlist]]
close $netlist
# The database escapes the brackets of register names that Yosys writes plain.
set synthesised_count 0
set resized 0
set removed 0
foreach {line master name} $synthesised {
  incr synthesised_count
  set inst [$block findInst [string map {[ \\[ ] \\]} $name]]
  if { $inst == "NULL" } {
    incr removed
  } elseif { [[$inst getMaster] getName] != $master } {
    incr resized
  }
}
if { $synthesised_count == 0 } { fail "no instance in $::env(RESULTS)/1_2_yosys.v" }

set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / $dbu / $dbu}]

figure cell_area_um2 [format %.2f $cell_area]
figure logic_area_um2 [format %.2f [expr {$cell_area - $register_area}]]
figure core_area_um2 [format %.2f $core_area]
figure instances $instances
figure synthesised_instances $synthesised_count
figure resized $resized
figure removed $removed
figure buffers $buffers
figure buffer_area_um2 [format %.2f $buffer_area]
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
# Register-to-register paths
# ==============================================================================

# A path's points start at the launching register's Q pin, so its delay is
# taken from the arrival at that register's clock pin, which leaves the clock
# tree's insertion delay out and keeps clock to Q in. A path from a port starts
# at its input delay. Times come in the Liberty unit.
if { abs([sta::unit_scale time] - 1e-9) > 1e-15 } { fail "time unit is not 1 ns" }

# Every property of a path is read before other queries, which can free it.
proc path_ends { paths } {
  set ends {}
  foreach path $paths {
    set points [get_property $path points]
    lappend ends [list [[get_property $path startpoint] instance] \
                    [get_property [lindex $points 0] arrival] \
                    [get_property [lindex $points end] arrival] \
                    [lmap point $points { [get_property $point pin] instance }]]
  }
  return $ends
}

proc path_delay { end } {
  lassign $end inst start arrival
  if { $inst != "NULL" } {
    set clocks [get_pins -of_objects $inst -filter "is_register_clock == 1"]
    if { [llength $clocks] != 1 } { fail "a path starts at [get_full_name $inst], which has no single clock pin" }
    set start [get_property [lindex $clocks 0] arrival_max_rise]
  }
  return [format %.4f [expr {$arrival - $start}]]
}

proc path_cells { end } {
  set cells {}
  foreach inst [lindex $end 3] {
    if { $inst != "NULL" } { lappend cells [get_property $inst ref_name] }
  }
  return [join [lsort -unique $cells] " "]
}

# The path of least slack sets the minimum period. Its stages are written one
# per cell output, each with the time from the previous output, wire included.
set path [lindex [find_timing_paths -path_delay max -group_path_count 1 -sort_by_slack] 0]
if { $path == "" } { fail "no timed path" }
set period [get_property [lindex [all_clocks] 0] period]
set slack [get_property $path slack]
set from [expr {[[get_property $path startpoint] instance] == "NULL" ? "input" : "register"}]
set to [expr {[[get_property $path endpoint] instance] == "NULL" ? "output" : "register"}]
figure path_ends "$from $to"
figure clock_period_ns [format %.4f $period]

# The clock that synthesis gave ABC, which the SDC does not show
set stream [open $::env(RESULTS)/clock_period.txt]
set abc_clock [string trim [read $stream]]
close $stream
if { ![string is double -strict $abc_clock] } { fail "clock_period.txt holds no number" }
figure abc_clock_ps $abc_clock
figure worst_slack_ns [format %.4f $slack]
figure min_period_ns [format %.4f [expr {$period - $slack}]]

set stage 0
set previous ""
foreach point [get_property $path points] {
  set pin [get_property $point pin]
  set arrival [get_property $point arrival]
  if { $previous == "" } {
    set inst [$pin instance]
    if { $inst != "NULL" } {
      set clocks [get_pins -of_objects $inst -filter "is_register_clock == 1"]
      set previous [get_property [lindex $clocks 0] arrival_max_rise]
    } else {
      set previous $arrival
      continue
    }
  }
  if { [get_property $pin direction] != "output" } { continue }
  incr stage
  figure [format "stage.%02d" $stage] \
    "[get_property [$pin instance] ref_name] [format %.4f [expr {$arrival - $previous}]]"
  set previous $arrival
}
if { $stage == 0 } { fail "the path of least slack has no stage" }

# One path to each register, so the report can take the longest delay rather
# than the least slack, which clock skew would decide.
set ends [path_ends [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1 \
                       -from [all_registers -clock_pins] -to [all_registers -data_pins]]]
if { [llength $ends] == 0 } { fail "no register-to-register path" }
figure register_paths_ns [join [lmap end $ends { path_delay $end }] " "]

set wadsum_outputs {}
foreach inst [get_cells *] {
  if { [dict exists $wadsum_count [get_property $inst ref_name]] } {
    foreach pin [get_pins -of_objects $inst] {
      if { [get_property $pin direction] == "output" } { lappend wadsum_outputs $pin }
    }
  }
}
if { [llength $wadsum_outputs] > 0 } {
  set ends [path_ends [find_timing_paths -path_delay max -group_path_count 1 -through $wadsum_outputs]]
  if { [llength $ends] == 0 } { fail "no timed path through a wadsum cell" }
  figure wadsum_path_ns [path_delay [lindex $ends 0]]
  figure wadsum_path_cells [path_cells [lindex $ends 0]]
}

# ==============================================================================
# Power
# ==============================================================================

# Propagated: every data input toggles on half of the clock cycles, as random
# operands do, and OpenSTA carries that activity through the gates.
set_power_activity -input -activity 0.5
set power [sta::design_power [sta::cmd_scene]]
figure power_total_uw [format %.3f [expr {[lindex $power 3] * 1e6}]]
figure power_combinational_uw [format %.3f [expr {[lindex $power 11] * 1e6}]]

# Simulated: the activity of every pin from the zero-delay simulation of the
# netlist (wadsum.gatesim), which leaves glitches out
read_vcd -scope gatesim_bench/dut $::env(VCD)
set annotation [sta::with_output_to_variable report { report_activity_annotation }]
if { ![regexp -line {^vcd\s+([0-9]+)$} $report line annotated] } { fail "no VCD annotation count" }
if { ![regexp -line {^unannotated\s+([0-9]+)$} $report line unannotated] } { fail "no unannotated pin count" }
if { $annotated == 0 || $unannotated != 0 } {
  fail "$::env(VCD) annotates $annotated pins and leaves $unannotated without activity"
}
set power [sta::design_power [sta::cmd_scene]]
figure activity_pins $annotated
figure power_simulated_total_uw [format %.3f [expr {[lindex $power 3] * 1e6}]]
figure power_simulated_combinational_uw [format %.3f [expr {[lindex $power 11] * 1e6}]]

set out [open $::env(OUT) w]
puts $out [join $figures "\n"]
close $out
