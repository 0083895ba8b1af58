# Worst setup and hold slack of the routed block at each library corner, with the SDC's derate. Run by ORFS's
# make target 'run', which sets the library lists and RESULTS_DIR.
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(MAMVO_SDC)

# REPORT
# The time unit, then each corner's worst slack over every path group, setup (max) and hold (min).
set report [open $::env(MAMVO_REPORT) w]
sta::redirect_string_begin
report_units
regexp -line {^\s*time\s+(\S+)} [sta::redirect_string_end] line unit
puts $report "time unit $unit"
foreach corner {slow fast} {
  puts $report "corner $corner"
  foreach check {max min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $check]
    puts $report "worst slack $check [sta::format_time $slack 2]"
  }
}
close $report
