import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEDULE = ROOT / "flow" / "detail_route.tcl"

# Stand-ins for OpenROAD's commands: each call is printed, and the violations after each pass come from a list.
STUBS = """
proc detailed_route {args} { puts "stock $args" }
namespace eval drt {
  proc step_dr {args} { puts "pass $args" }
  proc step_end {} { puts "end" }
}
proc detailed_route_num_drvs {} {
  global violations
  set count [lindex $violations 0]
  set violations [lrange $violations 1 end]
  return $count
}
# ORFS sources the hook inside a procedure.
proc hook {} { source [lindex $::argv 0] }
hook
"""


def route(calls, violations):
    """Lines printed by the stand-ins for the given detailed_route calls."""
    script = STUBS + f"set violations {{{' '.join(map(str, violations))}}}\n" + "".join(
        f"detailed_route {call}\n" for call in calls)
    done = subprocess.run(["tclsh", "/dev/stdin", str(SCHEDULE)], input=script, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(done.stderr)
    return done.stdout.splitlines()


def test_last_pass_zero_stops_after_pass_zero_with_violations_left():
    lines = route(["-output_drc x.rpt -droute_end_iter 0 -no_pin_access"], [1415, 15])
    assert lines == ["stock -output_drc x.rpt -no_pin_access -single_step_dr",
                     "pass 7 0 1 8 0 8 0.95 1 1", "end"]


def test_passes_run_until_clean_with_violations_ripped_up_after_pass_zero():
    lines = route(["-droute_end_iter 12"], [1415, 15, 6, 0, 9])
    passes = [line for line in lines if line.startswith("pass")]
    assert passes == ["pass 7 0 1 8 0 8 0.95 1 1", "pass 7 -2 3 8 8 8 0.95 0 1",
                      "pass 7 -5 3 8 8 8 0.95 0 1", "pass 7 0 8 8 32 16 0.95 0 0"]
    assert lines[-1] == "end"


def test_passes_stop_at_the_last_one_asked_for():
    lines = route(["-droute_end_iter 4"], [9] * 20)
    assert sum(line.startswith("pass") for line in lines) == 5


def test_second_call_after_antenna_repair_is_openroads_own():
    lines = route(["-droute_end_iter 12", "-droute_end_iter 12 -verbose 1"], [0])
    assert lines[-1] == "stock -droute_end_iter 12 -verbose 1"


def test_call_without_last_pass_fails():
    with pytest.raises(RuntimeError, match="droute_end_iter"):
        route(["-no_pin_access"], [0])
