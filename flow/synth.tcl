yosys -import

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "synth: $name is not set"
        exit 1
    }
    return $::env($name)
}

set root    [need FLOW_ROOT]
set top     [need FLOW_TOP]
set netlist [need FLOW_NETLIST]
set liberty [need FLOW_LIBERTY]
set latches [need FLOW_LATCH_MAP]
lassign [need FLOW_TIEHI] tiehi tiehi_port
lassign [need FLOW_TIELO] tielo tielo_port
set dont_use {}
foreach cell [need FLOW_DONT_USE] {
    lappend dont_use -dont_use $cell
}
set sources [lsort [glob -nocomplain $root/rtl/*.sv]]
if {[llength $sources] == 0} {
    puts "synth: no rtl/*.sv under $root"
    exit 1
}

# ELABORATION
# The cells as black boxes, so that the mapped netlist can be checked.
read_liberty -overwrite -setattr liberty_cell -lib $liberty
# The frontend's arguments are the flow's own, so that register names match constraint.sdc.
read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top $top {*}$sources
setattr -unset init
hierarchy -check -top $top
opt_clean -purge

# GENERIC SYNTHESIS
# Every module is kept apart until it is mapped. The flat logic mapped to 12,446 cells where the same RTL
# mapped module by module gave 11,553, and the platform's area script of ABC to 17,236 (doc/flow.md).
keep_hierarchy
synth -top $top -flatten -run :fine
synth -top $top -run fine:
chformal -remove
delete t:\$print
# Yosys's rename, imported as renames beside Tcl's own. Registers take the names of their wires.
renames -wire
opt -purge

# MAPPING
techmap -map $latches
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
abc -liberty $liberty {*}$dont_use

# NETLIST
setattr -mod -unset keep_hierarchy
flatten
opt_clean -purge
splitnets
opt_clean -purge
hilomap -singleton -hicell $tiehi $tiehi_port -locell $tielo $tielo_port
check -assert -mapped
write_verilog -nohex -nodec $netlist
