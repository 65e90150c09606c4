# Measurements of the routed logic, shared by report.tcl and its tests.

# ROUTING VIOLATIONS
# The detailed router's count after its last iteration.
proc route_violations {log} {
    if {![file exists $log]} {
        error "$log is missing"
    }
    set handle [open $log r]
    set counts [regexp -all -inline {Number of violations = ([0-9]+)} [read $handle]]
    close $handle
    if {[llength $counts] == 0} {
        error "no violation count in $log"
    }
    return [lindex $counts end]
}

# CROSSINGS
# Cuts every named crossing and returns the end points of paths still left between two clocks.
proc unnamed_crossings {clocks crossings} {
    foreach {from to patterns} $crossings {
        set_false_path -from [get_clocks $from] -to [get_cells $patterns]
    }
    set found {}
    foreach from $clocks {
        foreach to $clocks {
            if {$from eq $to} {
                continue
            }
            foreach end [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay min_max \
                             -group_path_count 20 -endpoint_path_count 1 -unique_paths_to_endpoint] {
                lappend found "$from $to [get_full_name [[$end path] pin]]"
            }
        }
    }
    return [lsort -unique $found]
}

# DERATE IN EFFECT
# Arrival at the worst register-to-register path with the derate, against the same without it.
# Returns the late and the early figure in percent, and leaves the derate removed.
proc worst_arrival {delay} {
    set ends [find_timing_paths -path_delay $delay -from [all_registers -clock_pins] -group_path_count 1 -sort_by_slack]
    if {[llength $ends] == 0} {
        error "no $delay path from a register"
    }
    set arrival [[lindex $ends 0] data_arrival_time]
    if {$arrival <= 0} {
        error "the worst $delay path has no arrival time"
    }
    return $arrival
}

proc measured_derate {} {
    set late  [worst_arrival max]
    set early [worst_arrival min]
    unset_timing_derate
    return [list [expr {100.0 * ($late / [worst_arrival max] - 1.0)}] \
                 [expr {100.0 * (1.0 - $early / [worst_arrival min])}]]
}

# SIZE
# Edge-triggered cells of the Liberty and leaf cells of the linked netlist.
proc netlist_counts {} {
    set cells [get_cells -hierarchical -quiet -filter {is_hierarchical == 0} *]
    if {[llength $cells] == 0} {
        error "the netlist has no cells"
    }
    return [list [llength [all_registers -edge_triggered -cells]] [llength $cells]]
}

# Instances of a saved database, read into a database of its own beside the session's design.
proc database_instances {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set db [odb::dbDatabase_create]
    if {[catch {odb::read_db $db $path} message]} {
        odb::dbDatabase_destroy $db
        error "$path: $message"
    }
    set chip [$db getChip]
    set count 0
    if {$chip ne "NULL"} {
        set count [llength [[$chip getBlock] getInsts]]
    }
    odb::dbDatabase_destroy $db
    if {$count == 0} {
        error "$path holds no instances"
    }
    return $count
}
