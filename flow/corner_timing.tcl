# the routed controller timed with one corner's libraries loaded; the run's CORNERS names that corner
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set corner $::env(CORNERS)
set path $::env(REPORTS_DIR)/6_timing_$corner.rpt
file delete $path

# each section opens with a label line that the flow bench looks for
foreach section {setup hold} check {max min} {
  set fd [open $path a]
  puts $fd "section $section $corner"
  close $fd
  report_worst_slack -$check -digits 3 >> $path
  report_tns -$check -digits 3 >> $path
}
set fd [open $path a]
puts $fd "section unconstrained $corner"
close $fd
check_setup -verbose -unconstrained_endpoints >> $path
