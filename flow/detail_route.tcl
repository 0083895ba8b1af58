# Pass schedule of the detailed router for mamvo_ctrl, sourced by ORFS before it routes (PRE_DETAIL_ROUTE_TCL).
# OpenROAD's own schedule rips up every net of a window in passes 1 and 2 wherever the window holds a
# violation, and after pass 0 nearly every window of this block holds one, so each of those passes costs as
# much as pass 0. Here passes 1 and 2 rip up only the nets at violations, as OpenROAD's passes from 3 on do,
# and pass 0 takes one maze iteration in a window, not three: it costs a fifth less and leaves about 1,400
# violations rather than 843, which pass 1 clears at much the same cost. Every other setting of each pass is
# OpenROAD's. ORFS sources this file inside a procedure, so its state lives in a namespace.
namespace eval mamvo_route {
  # PASSES
  # Window in gcells, offset, maze iterations, route shape, marker and fixed shape costs, marker decay,
  # ripup (0 the nets at violations, 1 every net) and whether the guides bind.
  variable shape 8
  variable marker 32
  variable passes [list \
    [list 7 0 1 $shape 0 $shape 0.95 1 1] \
    [list 7 -2 3 $shape $shape $shape 0.95 0 1] \
    [list 7 -5 3 $shape $shape $shape 0.95 0 1]]
  foreach offset {0 -1 -2 -3 -4 -5 -6} {
    lappend passes [list 7 $offset 8 $shape $marker [expr {2 * $shape}] 0.95 0 0]
  }
  foreach offset {0 -1 -2 -3 -4 -5 -6} {
    lappend passes [list 7 $offset 8 [expr {2 * $shape}] $marker [expr {3 * $shape}] 0.95 0 0]
  }
  variable routed 0
}

# ROUTER
# ORFS calls detailed_route once, and again after each antenna repair; those later calls find the block
# routed and take OpenROAD's own incremental schedule.
rename detailed_route mamvo_stock_detailed_route
proc detailed_route {args} {
  if {$mamvo_route::routed} {
    return [mamvo_stock_detailed_route {*}$args]
  }
  set mamvo_route::routed 1
  # The last pass, as -droute_end_iter gives it to OpenROAD's own schedule
  set index [lsearch -exact $args -droute_end_iter]
  if {$index < 0} {
    error "detailed_route needs -droute_end_iter"
  }
  set last [lindex $args $index+1]
  set args [lreplace $args $index $index+1]
  mamvo_stock_detailed_route {*}$args -single_step_dr
  set pass 0
  foreach settings $mamvo_route::passes {
    if {$pass > $last} {
      break
    }
    drt::step_dr {*}$settings
    incr pass
    if {[detailed_route_num_drvs] == 0} {
      break
    }
  }
  drt::step_end
}
