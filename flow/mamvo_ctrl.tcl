# Layout of mamvo_ctrl through the stock OpenROAD-flow-scripts on asap7, then its slack at each library corner
# and its power. Run with tclsh from anywhere; the work goes under build/flow. With the argument 'layout' it stops
# after the corner slacks, which is all that the flow bench reads.
set flow [file dirname [file normalize [info script]]]
set root [file dirname $flow]
set work $root/build/flow
set results $work/results/asap7/mamvo_ctrl/base
set logs $work/logs/asap7/mamvo_ctrl/base
set log $work/flow.log
set orfs [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set platform $orfs/platforms/asap7
set layout_only [expr {[lindex $argv 0] eq "layout"}]

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
set ::env(TMPDIR) /tmp
set ::env(TERM) xterm

# True when the target is missing or older than any of its inputs
proc stale {target inputs} {
  if {![file exists $target]} {
    return 1
  }
  foreach input $inputs {
    if {![file exists $input]} {
      error "$input is missing"
    }
    if {[file mtime $input] > [file mtime $target]} {
      return 1
    }
  }
  return 0
}

# One step, its output appended to the log; a step that fails stops the script
proc run {step args} {
  global log
  puts "flow: $step"
  exec {*}$args >>& $log
}

file mkdir $work
set fd [open $log w]
close $fd

# ORFS
# Its make remakes only the stages whose inputs changed; its target 'run' runs a script of ours in the flow's
# settings.
set orfs_make [list make -C $work -f $orfs/Makefile DESIGN_CONFIG=$flow/config.mk WORK_HOME=$work \
  NUM_CORES=2 OPENROAD_EXE=[auto_execok openroad] OPENSTA_EXE=[auto_execok sta] YOSYS_EXE=[auto_execok yosys]]
# ORFS tracks files, not settings, so a change of our settings or hooks starts the flow afresh. A change of the
# detailed router's settings alone redoes detailed routing and all that follows it.
set settings [list $flow/config.mk $flow/fastroute.tcl $flow/post_cts.tcl]
set stamp $work/settings.stamp
set route_stamp $work/detail_route.stamp
if {[stale $stamp $settings]} {
  file delete -force {*}[glob -nocomplain $work/results $work/logs $work/objects $work/reports]
} elseif {[stale $route_stamp [list $flow/detail_route.mk $flow/detail_route.tcl]]} {
  file delete -force {*}[glob -nocomplain $results/5_2_* $results/5_3_* $results/5_route.* $results/6_* \
    $logs/5_2_* $logs/5_3_* $logs/6_* $work/corner_slack.rpt $work/activity $work/logic_activity.rpt \
    $work/logic_power.rpt]
}
run ORFS {*}$orfs_make finish
close [open $stamp w]
close [open $route_stamp w]

# CORNER SLACKS
set routed [list $results/6_final.odb $results/6_final.spef $flow/mamvo_ctrl.sdc]
set corners $work/corner_slack.rpt
if {[stale $corners [concat $routed $flow/corners.tcl]]} {
  set ::env(MAMVO_REPORT) $corners.part
  run "corner slacks" {*}$orfs_make run RUN_SCRIPT=$flow/corners.tcl RUN_LOG_NAME_STEM=7_corners
  file rename -force $corners.part $corners
}
if {$layout_only} {
  exit 0
}

# ACTIVITY
# Gate-level Icarus run of the routed netlist on the platform's cell models, in lock with the modulator and
# spreading acting.
set models [lsort [glob $platform/verilog/stdcell/asap7sc7p5t_*_RVT_TT_*.v]]
set bench $flow/mamvo_ctrl_activity.sv
set activity $work/activity
set vcd $activity/activity.vcd
if {[stale $vcd [concat $results/6_final.v $bench $models]]} {
  file mkdir $activity
  run "activity build" iverilog -g2012 -o $activity/activity.vvp -s mamvo_ctrl_activity \
    $bench $results/6_final.v {*}$models
  run "activity run" vvp -n $activity/activity.vvp +vcd=$vcd.part
  file rename -force $vcd.part $vcd
}

# POWER
set power $work/logic_power.rpt
if {[stale $power [concat $routed $vcd $flow/power.tcl]]} {
  set ::env(MAMVO_VCD) $vcd
  set ::env(MAMVO_ACTIVITY) $work/logic_activity.rpt
  set ::env(MAMVO_REPORT) $power.part
  run power {*}$orfs_make run RUN_SCRIPT=$flow/power.tcl RUN_LOG_NAME_STEM=7_power
  file rename -force $power.part $power
}
