current_design phy_logic

# CLOCKS
# core and ck200 share a source at an unknown phase, and rdclk follows the strobe. All three are
# treated as asynchronous: every path between them is one of the crossings below.
create_clock -name core  -period 10.0 [get_ports clk]
create_clock -name rdclk -period 10.0 [get_ports rdclk]
create_clock -name ck200 -period 5.0  [get_ports clk200]
set_clock_uncertainty 0.15 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# ON-CHIP VARIATION
set derate_pct 5
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late  [expr {1.0 + $derate_pct / 100.0}]

# PORTS
set core_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set core_outputs [get_ports {reg_rdata* dll_start dll_arm vref_code* coarse* fine* trim* cal_en host_strobe_en
                             mem_read_en deser_rst_n ready status* line_fail*}]
set_input_delay  2.0 -clock core  $core_inputs
set_output_delay 2.0 -clock core  $core_outputs
# deser8 changes q 4.757 to 4.868 ns after rdclk rises (ss to ff, schematic), and the opposite clock's deser8
# 0.625 ns earlier or later, so the window is taken from both.
set_input_delay -max 5.493 -clock rdclk [get_ports rdq*]
set_input_delay -min 4.132 -clock rdclk [get_ports rdq*]
set_output_delay 1.5 -clock ck200 [get_ports wr_word*]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n asserts at once and is released through one two-stage synchroniser in each domain;
# dll_lock enters phy_seq through lock_sync.
set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports dll_lock] -to [get_cells {u_seq.lock_sync[0]*}]

# CROSSINGS
# Each is a synchroniser's first stage, a read FIFO reset (the writer's, and the ring's, which is released
# before the writer can run), or the serialiser's held byte, which reads a ring slot that the synchronised
# pointer holds still. Their paths are held to one ck200 period with no clock latency, and have no hold check.
set crossings {
    rdclk core  {u_fifo.run_meta* u_fifo.wgray_meta*}
    core  rdclk {u_fifo.release_meta* u_fifo.write_run* u_fifo.ring*}
    core  ck200 {u_ser.wgray_meta* u_ser.lines_held*}
}
foreach {from to patterns} $crossings {
    foreach pattern $patterns {
        if {[llength [get_cells -quiet $pattern]] == 0} {
            error "crossing $from to $to: no cell matches $pattern. The crossings in constraint.sdc must name the\
                   synchroniser stages and ring slots of the RTL being built; update the list for the renamed registers."
        }
    }
    set_max_delay 5.0 -ignore_clock_latency -from [get_clocks $from] -to [get_cells $patterns]
    set_false_path -hold -from [get_clocks $from] -to [get_cells $patterns]
}

# HELD DATA
# The core reads a read ring slot through a mux straight into its own registers. A slot is read 20 to 30 ns
# after it was written and is not written again before it has been read, so its paths get one core period.
set held {
    u_fifo.ring* core
}
foreach {pattern to} $held {
    if {[llength [get_cells -quiet $pattern]] == 0} {
        error "held data into $to: no cell matches $pattern; update the list for the renamed registers."
    }
    set_max_delay 10.0 -ignore_clock_latency -from [get_cells $pattern] -to [get_clocks $to]
    set_false_path -hold -from [get_cells $pattern] -to [get_clocks $to]
}
