// Unit testbench of rd_fifo: streams between unequal clocks in both orders, forced overflow and underflow.
`timescale 1ns / 1ps

// One FIFO with its own pair of clocks, a writer that never stalls unless told and a reader that always reads.
module fifo_run #(
    parameter real WRITE_HALF  = 5.0,
    parameter real READ_HALF   = 5.0,
    parameter real READ_PHASE  = 0.0,
    parameter int  WORDS       = 1200,
    parameter int  STOP_WRITE  = -1,     // write cycle at which wen falls for 12 cycles
    parameter int  STOP_READ   = -1      // read cycle at which ren falls for 12 cycles
) ();

    localparam int WIDTH = 144;

    logic wclk = 1'b0;
    logic rclk = 1'b0;
    logic wrst_n = 1'b0;
    logic rrst_n = 1'b0;
    logic wen = 1'b0;
    logic ren = 1'b0;
    logic [WIDTH-1:0] wdata = '0;
    logic [WIDTH-1:0] rdata;
    logic rvalid, overflow, underflow;

    rd_fifo #(.WIDTH(WIDTH), .DEPTH(8)) u_fifo (
        .wclk, .wrst_n, .wen, .wdata, .rclk, .rrst_n, .ren, .rdata, .rvalid, .overflow, .underflow
    );

    initial forever #(WRITE_HALF) wclk = !wclk;
    initial begin
        #(READ_PHASE);
        forever #(READ_HALF) rclk = !rclk;
    end

    // Line l of word k carries 9k + l, so lost, repeated or swapped words and swapped lines all show.
    function automatic logic [WIDTH-1:0] pattern(input int k);
        for (int line = 0; line < 9; line++)
            pattern[16 * line +: 16] = 16'(9 * k + line);
    endfunction

    // WRITER
    int written = 0;
    int write_cycles = 0;
    initial begin
        repeat (3) @(posedge wclk);
        wrst_n <= 1'b1;
        while (written < WORDS + 40) begin
            wen <= !(STOP_WRITE >= 0 && write_cycles >= STOP_WRITE && write_cycles < STOP_WRITE + 12);
            wdata <= pattern(written);
            @(posedge wclk);
            if (wen)
                written++;
            write_cycles++;
        end
        wen <= 1'b0;
    end

    // READER
    // The flags are taken when WORDS words have arrived, before the writer runs out.
    int received = 0;
    int wrong = 0;
    int gaps = 0;
    int empty_reads = 0;
    int read_cycles = 0;
    int expected = 0;
    logic overflow_seen = 1'bx;
    logic underflow_seen = 1'bx;
    initial begin
        repeat (3) @(posedge rclk);
        rrst_n <= 1'b1;
        forever begin
            ren <= !(STOP_READ >= 0 && read_cycles >= STOP_READ && read_cycles < STOP_READ + 12);
            @(posedge rclk);
            #0.01;
            read_cycles++;
            if (rvalid) begin
                if (rdata !== pattern(expected)) begin
                    if (rdata[15:0] > 16'(9 * expected) && rdata[15:0] % 9 == 0) begin
                        gaps++;
                        expected = rdata[15:0] / 9;
                    end else begin
                        wrong++;
                    end
                end
                received++;
                expected++;
                if (received == WORDS) begin
                    overflow_seen = overflow;
                    underflow_seen = underflow;
                end
            end
        end
    end

    // Reads of entries never written, counted at the edge that takes them.
    always @(posedge rclk) begin
        if (u_fifo.read_ok && !u_fifo.written[u_fifo.rbin[2:0]])
            empty_reads++;
    end

endmodule

module unit_rd_fifo;

    `include "checks.svh"

    task automatic check_least(input string what, input int got, input int least);
        cases++;
        if (got < least) begin
            failures++;
            $display("FAIL %s: got %0d, want at least %0d", what, got, least);
        end
    endtask

    // CLOCK PAIRS
    // Writer 0.1 % slower than the reader, then 0.1 % faster, with an odd phase between them.
    fifo_run #(.WRITE_HALF(5.005), .READ_HALF(5.000), .READ_PHASE(3.3)) slow_writer ();
    fifo_run #(.WRITE_HALF(5.000), .READ_HALF(5.005), .READ_PHASE(1.7)) fast_writer ();
    fifo_run #(.WRITE_HALF(5.000), .READ_HALF(5.003), .READ_PHASE(2.1), .STOP_READ(300)) stalled_reader ();
    fifo_run #(.WRITE_HALF(5.003), .READ_HALF(5.000), .READ_PHASE(0.9), .STOP_WRITE(300)) stalled_writer ();

    initial begin
        // OUTPUTS DEFINED FROM RESET
        // Each side has seen a clock edge in reset by 12 ns, and the preset entries are being read by 60 ns.
        #12;
        check_count("outputs known in reset", $isunknown({slow_writer.rdata, slow_writer.rvalid,
                    slow_writer.overflow, slow_writer.underflow}), 0);
        #48;
        check_count("outputs known after reset", $isunknown({slow_writer.rdata, slow_writer.rvalid,
                    slow_writer.overflow, slow_writer.underflow}), 0);
        #12940;

        // STREAMS
        check_least("slow writer: words received", slow_writer.received, 1200);
        check_count("slow writer: wrong words", slow_writer.wrong, 0);
        check_count("slow writer: gaps", slow_writer.gaps, 0);
        check_count("slow writer: preset entries read empty", slow_writer.empty_reads, 4);
        check_count("slow writer: overflow", slow_writer.overflow_seen, 0);
        check_count("slow writer: underflow", slow_writer.underflow_seen, 0);

        check_least("fast writer: words received", fast_writer.received, 1200);
        check_count("fast writer: wrong words", fast_writer.wrong, 0);
        check_count("fast writer: gaps", fast_writer.gaps, 0);
        check_count("fast writer: preset entries read empty", fast_writer.empty_reads, 4);
        check_count("fast writer: overflow", fast_writer.overflow_seen, 0);
        check_count("fast writer: underflow", fast_writer.underflow_seen, 0);

        // FORCED OVERFLOW
        // Twelve reads missed against four free entries must drop writes, seen as a gap.
        check_count("stalled reader: overflow", stalled_reader.overflow_seen, 1);
        check_count("stalled reader: underflow", stalled_reader.underflow_seen, 0);
        check_count("stalled reader: wrong words", stalled_reader.wrong, 0);
        check_least("stalled reader: gaps", stalled_reader.gaps, 1);

        // FORCED UNDERFLOW
        // A writer pause only delays words, so none is lost.
        check_count("stalled writer: underflow", stalled_writer.underflow_seen, 1);
        check_count("stalled writer: overflow", stalled_writer.overflow_seen, 0);
        check_count("stalled writer: wrong words", stalled_writer.wrong, 0);
        check_count("stalled writer: gaps", stalled_writer.gaps, 0);
        check_least("stalled writer: words received", stalled_writer.received, 1200);

        report_and_finish();
    end

endmodule
