# Detailed routing on the global router's pin access
# The global route step keeps its access points in the block, updated for every cell that it
# moves or adds, so the first run skips its own. A diode inserted after detailed routing has no
# access point, and a run without pin access stops on it, so every later run does its own.
rename detailed_route agaris_detailed_route
set ::agaris_route_runs 0
proc detailed_route { args } {
  incr ::agaris_route_runs
  if { $::agaris_route_runs == 1 } {
    lappend args -no_pin_access
  }
  agaris_detailed_route {*}$args
}
