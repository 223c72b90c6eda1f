# ANTENNAS AFTER DETAILED ROUTING
# The router reuses the pin access of global routing, which has no access points for diodes
# placed here, and with -no_pin_access it stops on them. Each reroute after a repair therefore
# runs pin access of its own.
set arguments [lsearch -all -inline -not -exact $::env(DETAILED_ROUTE_ARGS) -no_pin_access]
set passes 0
while {[check_antennas] && $passes < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
    repair_antennas
    detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
        -output_maze $::env(RESULTS_DIR)/maze.log {*}$arguments
    incr passes
}
