# Size of the logic out of synthesis and after the clock tree.
source [file join [file dirname [info script]] checks.tcl]

proc fail {message} {
    puts "counts: $message"
    exit 1
}

set results  $::env(FLOW_RESULTS)
set platform $::env(PLATFORM_DIR)
set files [list $platform/lef/sg13g2_tech.lef $platform/lef/sg13g2_stdcell.lef \
               $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib $results/1_2_yosys.v]
foreach file $files {
    if {![file exists $file]} {
        fail "$file is missing"
    }
}

# SYNTHESIS
# Yosys maps to the typical Liberty, which also tells flip-flops from latches.
lassign $files tech cells liberty netlist
if {[catch {
    read_lef $tech
    read_lef $cells
    read_liberty $liberty
    read_verilog $netlist
    link_design $::env(FLOW_TOP)
    netlist_counts
} counts]} {
    fail $counts
}
lassign $counts flip_flops mapped
puts "synth_flip_flops = $flip_flops"
puts "synth_cells = $mapped"

# CLOCK TREE
if {[catch {database_instances $results/4_cts.odb} instances]} {
    fail $instances
}
puts "cts_instances = $instances"
