# =============================================================================
# post_route.tcl  Antenna repair after detailed route
# =============================================================================
# New diodes have no pin access points yet, so the reroute finds them again
# instead of running with -no_pin_access.
set arguments [lsearch -all -inline -not -exact $::env(DETAILED_ROUTE_ARGS) -no_pin_access]
set arguments [concat -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt $arguments]

# repair_antennas reports a change even when it finds nothing, so the loop
# asks check_antennas, as the stock step does.
set rounds 0
while {$rounds < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) && [check_antennas] > 0} {
  repair_antennas
  detailed_route {*}$arguments
  incr rounds
}
