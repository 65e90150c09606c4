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
# Cuts every named crossing and returns the end points of paths still left between two clocks. A crossing
# names its launching clock and capturing cells; held data names its launching cells and capturing clock.
proc unnamed_crossings {clocks crossings {held {}}} {
    foreach {from to patterns} $crossings {
        set_false_path -from [get_clocks $from] -to [get_cells $patterns]
    }
    foreach {patterns to} $held {
        set_false_path -from [get_cells $patterns] -to [get_clocks $to]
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
# Arrival at the worst register path with the derate, against the same path without it (the worst path
# without the derate can be another one). Returns the late and the early figure in percent, and leaves the
# derate removed.
proc worst_path {delay} {
    set ends [find_timing_paths -path_delay $delay -from [all_registers -clock_pins] -group_path_count 1 -sort_by_slack]
    if {[llength $ends] == 0} {
        error "no $delay path from a register"
    }
    set end [lindex $ends 0]
    set clock_pins {}
    foreach pin [all_registers -clock_pins] {
        dict set clock_pins [get_full_name $pin] 1
    }
    foreach pin [[$end path] pins] {
        if {[dict exists $clock_pins [get_full_name $pin]]} {
            return [list $pin [$end pin] [$end data_arrival_time]]
        }
    }
    error "the worst $delay path has no launching register"
}

proc path_arrival {delay from to} {
    set ends [find_timing_paths -path_delay $delay -from $from -to $to -group_path_count 1]
    if {[llength $ends] == 0} {
        error "no $delay path from [get_full_name $from] to [get_full_name $to]"
    }
    return [[lindex $ends 0] data_arrival_time]
}

proc measured_derate {} {
    set figures {}
    foreach delay {max min} {
        dict set figures $delay [worst_path $delay]
    }
    unset_timing_derate
    set result {}
    foreach delay {max min} sign {1.0 -1.0} {
        lassign [dict get $figures $delay] from to derated
        set plain [path_arrival $delay $from $to]
        if {$derated <= 0 || $plain <= 0} {
            error "the worst $delay path has no arrival time"
        }
        lappend result [expr {$sign * 100.0 * ($derated / $plain - 1.0)}]
    }
    return $result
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

# Instances of a saved database, read into a database of its own beside the loaded design.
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
