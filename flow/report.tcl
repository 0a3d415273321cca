# Slack of the routed sequencer at the slow or fast corner, or its power and checks at the typical one

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set out $::env(FLOW_OUT)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set figures [open $out/$corner.txt w]
report_parasitic_annotation -report_unannotated > $out/annotation_$corner.rpt
check_setup -verbose > $out/check_setup_$corner.rpt

# slack
if {$corner ne "typical"} {
  puts $figures "setup_slack_ns [sta::worst_slack -max]"
  puts $figures "hold_slack_ns [sta::worst_slack -min]"
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $out/setup_$corner.rpt
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $out/hold_$corner.rpt
  report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical_$corner.rpt
  close $figures
  exit
}

# power
# The comparator's decision is taken as random, so d toggles every other
# clock. TEST stays low and reset_n high through the rows.
set_power_activity -input_ports d -activity 0.5 -duty 0.5
set_power_activity -input_ports test -activity 0 -duty 0
set_power_activity -input_ports reset_n -activity 0 -duty 1
report_power -digits 4 > $out/power_typical.rpt

# cells
set block [ord::get_db_block]
set cells 0
set area 0.0
set physical 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER}} {
    incr physical
    continue
  }
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts $figures "cells $cells"
puts $figures "area_um2 $area"
puts $figures "physical_cells $physical"

# unrouted nets
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial]} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
if {$unrouted == 0 && ![design_is_routed -verbose]} { set unrouted 1 }
puts $figures "unrouted_nets $unrouted"

# antennas
puts $figures "antenna_nets [check_antennas -report_file $out/antenna_typical.rpt]"
close $figures
