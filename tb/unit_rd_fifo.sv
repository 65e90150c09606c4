// Unit testbench of rd_fifo: streams at several phases and drifts, restarts, a stopped writer and bad clock ratios.
`timescale 1ns / 1ps

// One ring with its own pair of clocks. The writer puts word n on wdata before wclk edge n.
module fifo_run #(
    parameter real WRITE_PERIOD = 10.0,
    parameter real READ_PERIOD  = 10.0,
    parameter real READ_PHASE   = 0.0,   // rclk starts this late against wclk
    parameter int  WORDS        = 1200,
    parameter int  STOP_AT      = -1,    // wclk edge at which the writer stops
    parameter bit  STOP_RESET   = 1'b1,  // wrst_n low while wclk is stopped
    parameter real STOP_TIME    = 57.3
) ();

    logic         wclk = 1'b0;
    logic         rclk = 1'b0;
    logic         wrst_n = 1'b0;
    logic         rrst_n = 1'b0;
    logic [143:0] wdata = '0;
    logic [143:0] rdata;
    logic         rvalid, overflow, underflow;

    rd_fifo u_fifo (.wclk, .wrst_n, .wdata, .rclk, .rrst_n, .rdata, .rvalid, .overflow, .underflow);

    // Line l of word n carries 9n + l, so lost, repeated or swapped words and swapped lines all show.
    function automatic logic [143:0] pattern(input int n);
        for (int line = 0; line < 9; line++)
            pattern[16 * line +: 16] = 16'(9 * n + line);
    endfunction

    function automatic int index_of(input logic [143:0] value);
        return int'(value[15:0]) / 9;
    endfunction

    // CLOCKS
    real pause = 0.0;

    initial forever begin
        if (pause > 0.0) begin
            #(pause);
            pause = 0.0;
        end
        #(WRITE_PERIOD / 2.0) wclk = 1'b1;
        #(WRITE_PERIOD / 2.0) wclk = 1'b0;
    end

    initial begin
        #(READ_PHASE);
        forever #(READ_PERIOD / 2.0) rclk = !rclk;
    end

    // WRITER
    int  edges = 0;
    int  first_write = -1;               // first edge that writes after the latest start
    real write_time [4096];

    initial begin
        repeat (3) @(negedge wclk);
        wrst_n = 1'b1;
    end

    always @(posedge wclk) begin
        if (u_fifo.write_run && first_write < 0)
            first_write = edges;
        write_time[edges] = $realtime;
        edges++;
        #1 wdata = pattern(edges);
    end

    if (STOP_AT >= 0) begin : g_stop
        initial begin
            wait (edges == STOP_AT);
            @(negedge wclk);
            if (STOP_RESET)
                wrst_n = 1'b0;
            pause = STOP_TIME;
            wait (pause == 0.0);
            if (STOP_RESET) begin
                first_write = -1;
                repeat (2) @(negedge wclk);
                wrst_n = 1'b1;
            end
        end
    end

    // READER
    // Words must come in order. A word older than the last one is an old slot read after the writer stopped.
    int  received = 0;
    int  expected = -1;
    int  gaps = 0;
    int  stale = 0;
    int  restarts = 0;
    int  latency_first_ps = -1;
    int  latency_least_ps = 1000000;
    int  latency_most_ps = 0;
    bit  was_valid = 1'b0;
    logic overflow_seen = 1'bx;
    logic underflow_seen = 1'bx;

    initial begin
        repeat (3) @(negedge rclk);
        rrst_n = 1'b1;
    end

    always @(posedge rclk) begin
        if (rvalid) begin
            int n;
            int latency;
            n = index_of(rdata);
            if (rdata !== pattern(n)) begin
                gaps++;
            end else if (!was_valid && expected >= 0 && n != first_write) begin
                gaps++;
            end else if (expected < 0 || (!was_valid && n == first_write)) begin
                if (expected >= 0)
                    restarts++;
                expected = n + 1;
            end else if (n < expected) begin
                stale++;
            end else begin
                if (n != expected)
                    gaps++;
                expected = n + 1;
            end
            latency = $rtoi(($realtime - write_time[n]) * 1000.0);
            if (latency_first_ps < 0)
                latency_first_ps = latency;
            if (received < WORDS) begin
                if (latency < latency_least_ps) latency_least_ps = latency;
                if (latency > latency_most_ps) latency_most_ps = latency;
            end
            received++;
            if (received == WORDS) begin
                overflow_seen = overflow;
                underflow_seen = underflow;
            end
        end
        was_valid = rvalid;
    end

endmodule

module unit_rd_fifo;

    `include "checks.svh"

    // PHASES AND DRIFT
    fifo_run #(.READ_PHASE(0.7)) phase_0_7 ();
    fifo_run #(.READ_PHASE(3.1)) phase_3_1 ();
    fifo_run #(.READ_PHASE(5.6)) phase_5_6 ();
    fifo_run #(.READ_PHASE(8.4)) phase_8_4 ();
    fifo_run #(.READ_PHASE(9.7)) phase_9_7 ();
    fifo_run #(.WRITE_PERIOD(10.000), .READ_PERIOD(10.002), .READ_PHASE(4.2)) fast_writer ();
    fifo_run #(.WRITE_PERIOD(10.002), .READ_PERIOD(10.000), .READ_PHASE(4.2)) slow_writer ();

    // WRITER STOPS
    fifo_run #(.READ_PHASE(2.3), .STOP_AT(300)) restart ();
    fifo_run #(.READ_PHASE(7.9), .STOP_AT(300), .STOP_TIME(83.8)) restart_late ();
    fifo_run #(.READ_PHASE(6.1), .STOP_AT(300), .STOP_TIME(0.0)) reset_only ();
    fifo_run #(.READ_PHASE(2.3), .STOP_AT(300), .STOP_RESET(1'b0)) stopped ();

    // CLOCKS 5 % APART
    fifo_run #(.WRITE_PERIOD(10.0), .READ_PERIOD(10.5), .READ_PHASE(4.2), .WORDS(200)) overrun ();
    fifo_run #(.WRITE_PERIOD(10.5), .READ_PERIOD(10.0), .READ_PHASE(4.2), .WORDS(200)) underrun ();

    // NO WCLK AT ALL
    logic         idle_wclk = 1'b0;
    logic         idle_rclk = 1'b0;
    logic         idle_rrst_n = 1'b0;
    logic [143:0] idle_rdata;
    logic         idle_rvalid, idle_overflow, idle_underflow;

    always #5 idle_rclk = !idle_rclk;

    rd_fifo u_idle (.wclk(idle_wclk), .wrst_n(1'b0), .wdata(144'h0), .rclk(idle_rclk), .rrst_n(idle_rrst_n),
                    .rdata(idle_rdata), .rvalid(idle_rvalid), .overflow(idle_overflow), .underflow(idle_underflow));

    task automatic check_stream(input string name, input int received, input int gaps, input int stale,
                                input logic overflow_seen, input logic underflow_seen,
                                input int latency_least_ps, input int latency_most_ps);
        check_range({name, ": words received"}, received, 1000, 1000000);
        check_count({name, ": gaps"}, gaps, 0);
        check_count({name, ": old words"}, stale, 0);
        check_count({name, ": overflow"}, overflow_seen, 0);
        check_count({name, ": underflow"}, underflow_seen, 0);
        check_range({name, ": least latency ps"}, latency_least_ps, 19000, 40000);
        check_range({name, ": most latency ps"}, latency_most_ps, 19000, 40000);
    endtask

    // Each output alone: Icarus 13 reports the 147-bit concatenation of these known outputs as unknown.
    function automatic int idle_unknown();
        return $isunknown(idle_rdata) + $isunknown(idle_rvalid) + $isunknown(idle_overflow) + $isunknown(idle_underflow);
    endfunction

    initial begin
        // OUTPUTS FROM TIME 0
        // rrst_n is low from time 0, so the reader is in reset from its first rclk edge at 5 ns.
        #6;
        check_count("no wclk: outputs known in reset", idle_unknown(), 0);
        #26 idle_rrst_n = 1'b1;
        #200;
        check_count("no wclk: outputs known after reset", idle_unknown(), 0);
        check("no wclk: rvalid, flags, rdata", {idle_rvalid, idle_overflow, idle_underflow, |idle_rdata}, 0);
        #12800;

        // STREAMS
        // The first word of a start is taken 20 to 30 ns after its write, the test's 1 ns wdata delay aside.
        check_range("phase 0.7: first word latency ps", phase_0_7.latency_first_ps, 20000, 30000);
        check_range("phase 3.1: first word latency ps", phase_3_1.latency_first_ps, 20000, 30000);
        check_range("phase 5.6: first word latency ps", phase_5_6.latency_first_ps, 20000, 30000);
        check_range("phase 8.4: first word latency ps", phase_8_4.latency_first_ps, 20000, 30000);
        check_range("phase 9.7: first word latency ps", phase_9_7.latency_first_ps, 20000, 30000);
        check_stream("phase 0.7", phase_0_7.received, phase_0_7.gaps, phase_0_7.stale, phase_0_7.overflow_seen,
                     phase_0_7.underflow_seen, phase_0_7.latency_least_ps, phase_0_7.latency_most_ps);
        check_stream("phase 3.1", phase_3_1.received, phase_3_1.gaps, phase_3_1.stale, phase_3_1.overflow_seen,
                     phase_3_1.underflow_seen, phase_3_1.latency_least_ps, phase_3_1.latency_most_ps);
        check_stream("phase 5.6", phase_5_6.received, phase_5_6.gaps, phase_5_6.stale, phase_5_6.overflow_seen,
                     phase_5_6.underflow_seen, phase_5_6.latency_least_ps, phase_5_6.latency_most_ps);
        check_stream("phase 8.4", phase_8_4.received, phase_8_4.gaps, phase_8_4.stale, phase_8_4.overflow_seen,
                     phase_8_4.underflow_seen, phase_8_4.latency_least_ps, phase_8_4.latency_most_ps);
        check_stream("phase 9.7", phase_9_7.received, phase_9_7.gaps, phase_9_7.stale, phase_9_7.overflow_seen,
                     phase_9_7.underflow_seen, phase_9_7.latency_least_ps, phase_9_7.latency_most_ps);

        // 1200 words of 2 ps drift move the latency by 2.4 ns, later with the faster writer.
        check_stream("fast writer", fast_writer.received, fast_writer.gaps, fast_writer.stale,
                     fast_writer.overflow_seen, fast_writer.underflow_seen,
                     fast_writer.latency_least_ps, fast_writer.latency_most_ps);
        check_range("fast writer: latency grows ps", fast_writer.latency_most_ps - fast_writer.latency_least_ps,
                    2000, 2800);
        check_range("fast writer: first word is the least late", fast_writer.latency_first_ps,
                    fast_writer.latency_least_ps, fast_writer.latency_least_ps + 10);
        check_stream("slow writer", slow_writer.received, slow_writer.gaps, slow_writer.stale,
                     slow_writer.overflow_seen, slow_writer.underflow_seen,
                     slow_writer.latency_least_ps, slow_writer.latency_most_ps);
        check_range("slow writer: latency shrinks ps", slow_writer.latency_most_ps - slow_writer.latency_least_ps,
                    2000, 2800);
        check_range("slow writer: first word is the most late", slow_writer.latency_first_ps,
                    slow_writer.latency_most_ps - 10, slow_writer.latency_most_ps);

        // RESTARTS
        // Up to two old slots can be read while the reader learns that the writer stopped.
        check_count("restart: restarts", restart.restarts, 1);
        check_count("restart: gaps", restart.gaps, 0);
        check_range("restart: old words", restart.stale, 0, 2);
        check_count("restart: overflow", restart.overflow_seen, 0);
        check_count("restart: underflow", restart.underflow_seen, 0);
        check_range("restart: words received", restart.received, 1000, 1000000);
        check_count("restart 83.8 ns: restarts", restart_late.restarts, 1);
        check_count("restart 83.8 ns: gaps", restart_late.gaps, 0);
        check_range("restart 83.8 ns: old words", restart_late.stale, 0, 2);
        check_count("restart 83.8 ns: overflow", restart_late.overflow_seen, 0);
        check_count("restart 83.8 ns: underflow", restart_late.underflow_seen, 0);
        check_range("restart 83.8 ns: latency after restart ps", restart_late.latency_most_ps, 19000, 40000);

        // A writer reset of 20 ns with wclk running is also a restart.
        check_count("reset only: restarts", reset_only.restarts, 1);
        check_count("reset only: gaps", reset_only.gaps, 0);
        check_range("reset only: old words", reset_only.stale, 0, 2);
        check_count("reset only: overflow", reset_only.overflow_seen, 0);
        check_count("reset only: underflow", reset_only.underflow_seen, 0);

        // A writer that stops without a reset runs the reader dry.
        check_count("stopped: underflow", stopped.underflow_seen, 1);
        check_count("stopped: overflow", stopped.overflow_seen, 0);

        // BAD CLOCK RATIOS
        check_count("writer 5 % fast: overflow", overrun.overflow_seen, 1);
        check_count("writer 5 % fast: underflow", overrun.underflow_seen, 0);
        check_count("writer 5 % slow: underflow", underrun.underflow_seen, 1);
        check_count("writer 5 % slow: overflow", underrun.overflow_seen, 0);

        report_and_finish();
    end

endmodule
