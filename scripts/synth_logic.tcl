set top phy_logic
if {[info exists ::env(TOP)] && $::env(TOP) ne ""} {
    set top $::env(TOP)
}
set build build/synth/$top
file mkdir $build

set sources [lsort [glob -nocomplain rtl/*.sv]]
if {[llength $sources] == 0} {
    puts "synth: no rtl/*.sv found"
    exit 1
}

proc problems {logfile} {
    set handle [open $logfile r]
    set text [read $handle]
    close $handle
    if {![regexp {Found and reported ([0-9]+) problems} $text -> count]} {
        puts "synth: no problem count in $logfile"
        exit 1
    }
    foreach line [split $text "\n"] {
        if {[string match "Warning:*" $line] || [string match "    *" $line]} {
            puts "synth: $line"
        }
    }
    return $count
}

# ELABORATION
yosys read_slang {*}$sources --top $top
yosys hierarchy -check -top $top
yosys proc
yosys write_rtlil $build/elaborated.il
yosys tee -q -o $build/check_elaborated.log check
set found [problems $build/check_elaborated.log]

# The frontend drives a variable that is never assigned from an all-x $buf, which check does not see.
set handle [open $build/elaborated.il r]
set module ""
set in_buf 0
set undefined 0
set driven ""
foreach line [split [read $handle] "\n"] {
    if {[regexp {^module (\S+)} $line -> name]} {
        set module $name
    } elseif {[regexp {^\s*cell \$buf } $line]} {
        set in_buf 1
        set undefined 0
    } elseif {$in_buf && [regexp {^\s*connect \\A (.*)$} $line -> signal]} {
        set undefined [regexp {[0-9]+'[01xz]*x} $signal]
    } elseif {$in_buf && [regexp {^\s*connect \\Y (.*)$} $line -> signal]} {
        set driven $signal
    } elseif {$in_buf && [regexp {^\s*end} $line]} {
        if {$undefined} {
            puts "synth: undriven variable $module $driven"
            incr found
        }
        set in_buf 0
    }
}
close $handle

# SYNTHESIS
yosys synth -flatten -top $top
yosys tee -q -o $build/check_synth.log check -nolatches
set found [expr {$found + [problems $build/check_synth.log]}]
yosys tee -q -o $build/stat.log stat
puts [exec cat $build/stat.log]

if {$found > 0} {
    puts "synth: FAIL, $found problems in $top (latches, undriven nets or loops)"
    exit 1
}
puts "synth: $top clean, no latch, undriven net or loop"
