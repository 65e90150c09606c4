# Sign-off timing of the routed logic at one corner, with extracted wiring, and the routing checks.
source [file join [file dirname [info script]] checks.tcl]

proc fail {message} {
    puts "report: $message"
    exit 1
}

set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)
set libs [dict create \
    slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
if {![dict exists $libs $corner]} {
    fail "no corner $corner"
}
foreach file [list $results/6_final.odb $results/6_final.spef [dict get $libs $corner]] {
    if {![file exists $file]} {
        fail "$file is missing"
    }
}

# DESIGN AT ONE CORNER
read_liberty [dict get $libs $corner]
read_db $results/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# TIMING
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts [format "setup_slack_%s_ns = %.3f" $corner [worst_slack -max]]
puts [format "hold_slack_%s_ns = %.3f" $corner [worst_slack -min]]

if {$corner ne "slow"} {
    exit 0
}

# ROUTING
if {[catch {route_violations $::env(FLOW_LOGS)/5_2_route.log} route]} {
    fail $route
}
set antenna [check_antennas]
if {![string is integer -strict $antenna]} {
    fail "check_antennas gave no count"
}
puts "route violations $route, antenna violations $antenna"
puts "drc_violations = [expr {$route + $antenna}]"

# CROSSINGS
if {![info exists crossings]} {
    fail "the constraints name no crossings"
}
set clocks {}
foreach clock [all_clocks] {
    lappend clocks [get_name $clock]
}
if {![info exists held]} {
    fail "the constraints name no held data"
}
set left [unnamed_crossings $clocks $crossings $held]
foreach path $left {
    puts "unnamed crossing: $path"
}
if {[llength $left] > 0} {
    fail "paths run between clocks outside the named crossings"
}
puts "crossings: every path between clocks ends at a named crossing"

# DERATE
if {[catch measured_derate derate]} {
    fail $derate
}
lassign $derate late early
puts [format "derate late %.3f %%, early %.3f %%" $late $early]
puts [format "derate_pct = %.2f" [expr {min($late, $early)}]]
