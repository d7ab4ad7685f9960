# Checks of the routed design

# The slacks must come from extracted parasitics, never from estimates
if {![file exists $::env(RESULTS_DIR)/6_final.spef]} {
  error "6_final.spef is missing, so the design was not extracted"
}
set report [open $::env(REPORTS_DIR)/flow_checks.rpt w]

# Report the worst slack of each check at each corner
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set paths [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack]
    if {[llength $paths] == 0} {
      error "no $check paths at the $corner corner"
    }
    set slack [sta::format_time [[lindex $paths 0] slack] 4]
    puts $report "slack $check $corner $slack"
  }
}

# Count nets that have pins to join and no wire
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terms > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts $report "unrouted_nets $unrouted"

# Count antenna violations
set antennas [check_antennas -report_file $::env(REPORTS_DIR)/flow_antennas.log]
puts $report "antenna_nets $antennas"

# Count logic cells, leaving out taps and fillers
set physical [find_physical_only_masters]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getName] in $physical} continue
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts $report "cells $cells"
puts $report [format "cell_area_um2 %.1f" $area]
close $report
