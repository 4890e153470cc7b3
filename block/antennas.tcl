# ------------------------------------------------------------------------------
# antennas.tcl  wadsum antenna data and check_antennas of a routed block
# ------------------------------------------------------------------------------

# Run by openroad -no_init -exit with ODB, WADSUM_LEF and OUT in the
# environment. Each result is written as one `name = value` line; the file is
# written before a pin without its area fails the run, so it shows every pin.

proc fail { message } {
  puts stderr "antennas: $message"
  exit 1
}

foreach name { ODB WADSUM_LEF OUT } {
  if { ![info exists ::env($name)] } { fail "$name is not set" }
}
if { ![file exists $::env(ODB)] } { fail "$::env(ODB) is missing" }

read_db $::env(ODB)
set db [ord::get_db]
set results {}

proc result { name value } {
  lappend ::results "$name = $value"
}

# ==============================================================================
# wadsum masters
# ==============================================================================

# read_lef names a library after its file, so the masters read from
# build/lef/wadsum.lef are those of the library wadsum.
set lib_name [file rootname [file tail $::env(WADSUM_LEF)]]
set lib [$db findLib $lib_name]
if { $lib == "NULL" } { fail "$::env(ODB) holds no library $lib_name" }
set masters [lsort [lmap master [$lib getMasters] { $master getName }]]
if { [llength $masters] == 0 } { fail "library $lib_name in $::env(ODB) holds no master" }
result lib $lib_name
result masters [join $masters " "]

# ==============================================================================
# Antenna areas as the database holds them
# ==============================================================================

# The Tcl binding of dbTechAntennaPinModel::getGateArea and dbMTerm::getDiffArea
# takes a C++ vector that Tcl cannot build, so the areas are read back from
# odb's own macro writer, which calls those accessors.
set stream [file tempfile written]
close $stream
odb::write_macro_lef $lib $written
set stream [open $written]
set text [read $stream]
close $stream
file delete $written

# MACRO/PIN to {LAYER AREA ...}, gate areas of the default oxide model only
set gate [dict create]
set diff [dict create]
set model OXIDE1
foreach line [split $text "\n"] {
  if { [regexp {^\s*MACRO\s+(\S+)} $line -> macro] } { continue }
  if { [regexp {^\s*PIN\s+(\S+)} $line -> pin] } {
    set model OXIDE1
    continue
  }
  regexp {^\s*ANTENNAMODEL\s+(\S+)\s*;} $line -> model
  if { ![regexp {^\s*ANTENNA(GATE|DIFF)AREA\s+(\S+)\s+LAYER\s+(\S+)\s*;} $line -> kind area layer] } { continue }
  if { $kind == "DIFF" } {
    dict lappend diff $macro/$pin $layer $area
  } elseif { $model == "OXIDE1" } {
    dict lappend gate $macro/$pin $layer $area
  }
}

# An input needs its gate area, an output its diffusion area, an inout both.
set missing {}
set signals 0
foreach name $masters {
  foreach mterm [[$lib findMaster $name] getMTerms] {
    if { [$mterm getSigType] != "SIGNAL" } { continue }
    incr signals
    set key $name/[$mterm getName]
    set direction [$mterm getIoType]
    if { $direction == "INPUT" || $direction == "INOUT" } {
      set areas none
      if { [$mterm hasDefaultAntennaModel] && [dict exists $gate $key] } { set areas [dict get $gate $key] }
      result gate_area.$name.[$mterm getName] $areas
      if { $areas == "none" } { lappend missing "$key ([string tolower $direction]) has no gate area" }
    }
    if { $direction == "OUTPUT" || $direction == "INOUT" } {
      set areas none
      if { [dict exists $diff $key] } { set areas [dict get $diff $key] }
      result diff_area.$name.[$mterm getName] $areas
      if { $areas == "none" } { lappend missing "$key ([string tolower $direction]) has no diffusion area" }
    }
  }
}

# ==============================================================================
# check_antennas
# ==============================================================================

# The pin count is printed only, so the messages are read back.
utl::teeStringBegin
set net_violations [check_antennas]
set log [utl::teeStringEnd]
if { ![regexp {Found (\d+) net violations} $log -> nets] || $nets != $net_violations } {
  fail "check_antennas gave no net violation count"
}
if { ![regexp {Found (\d+) pin violations} $log -> pins] } { fail "check_antennas gave no pin violation count" }
result net_violations $nets
result pin_violations $pins

set out [open $::env(OUT) w]
puts $out [join $results "\n"]
close $out

if { [llength $missing] > 0 } {
  fail "wadsum pins without antenna data in $::env(ODB) ([llength $missing] of $signals): [join $missing {; }]"
}
