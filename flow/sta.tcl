# Sign-off timing of the routed rx_logic at one Liberty corner: 6_final.odb with 6_final.spef, the
# corner's Liberty alone, flow/constraint.sdc with propagated clocks. Environment: ODB, SPEF, LIB, SDC, CORNER.
# Prints setup_slack_CORNER_ns and hold_slack_CORNER_ns; exits non-zero on any error.
foreach v {ODB SPEF LIB SDC} {
  if {![info exists ::env($v)] || ![file exists $::env($v)]} {
    puts stderr "sta.tcl: $v missing"; exit 1
  }
}
read_liberty $::env(LIB)
read_db $::env(ODB)
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set c $::env(CORNER)
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_${c}_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_${c}_ns = [format %.4f [sta::worst_slack -min]]"
# cells and their area, fill left out (physical-only masters, LEF class CORE SPACER)
set n 0
set a 0.0
set block [ord::get_db_block]
set dbu [[$block getTech] getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {[$m getType] eq "CORE_SPACER"} { continue }
  incr n
  set a [expr {$a + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
puts "cells = $n"
puts "cell_area_um2 = [format %.1f $a]"
puts "die_area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
