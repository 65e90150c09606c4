// Unit testbench of ser16to8: byte order, no lost or repeated byte and latency at five clk200 phases.
`timescale 1ns / 1ps
module unit_ser16to8;

    `include "checks.svh"

    localparam int PHASES = 5;
    localparam int PHASE_PS = 1225;        // clk200 of serialiser p starts p * 1.225 ns late

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] word = '0;

    always #5 clk = !clk;

    // WORDS
    // Word n carries bytes 16 + 2n (low) and 17 + 2n (high) on line 0, and their complements on line 1.
    // The serialiser takes word 0 on the clk edge after the one that drives it.
    int  words_taken = 0;
    real time_first = -1.0;
    always @(posedge clk) begin
        if (rst_n) begin
            if (words_taken == 1)
                time_first = $realtime;
            word <= {~8'(17 + 2 * words_taken), ~8'(16 + 2 * words_taken),
                     8'(17 + 2 * words_taken), 8'(16 + 2 * words_taken)};
            words_taken <= words_taken + 1;
        end
    end

    // ONE SERIALISER A PHASE
    int bytes_seen   [PHASES];
    int bytes_wrong  [PHASES];
    int latency_ps   [PHASES];

    for (genvar p = 0; p < PHASES; p++) begin : g_phase
        logic       clk200 = 1'b0;
        logic [1:0] write_sync;
        logic [15:0] byte_out;
        logic [7:0]  expected = 8'd16;

        initial begin
            #(p * PHASE_PS / 1000.0);
            forever #2.5 clk200 = !clk200;
        end

        always_ff @(posedge clk200 or negedge rst_n) begin
            if (!rst_n)
                write_sync <= '0;
            else
                write_sync <= {write_sync[0], 1'b1};
        end

        ser16to8 #(.LINES(2)) u_ser (
            .clk      (clk),
            .rst_n    (rst_n),
            .word     (word),
            .clk200   (clk200),
            .rst200_n (write_sync[1]),
            .byte_out (byte_out)
        );

        initial begin
            bytes_seen[p]  = 0;
            bytes_wrong[p] = 0;
            latency_ps[p]  = -1;
        end

        always @(posedge clk200) begin
            #0.1;
            if (bytes_seen[p] == 0 && byte_out[7:0] == 8'd16)
                latency_ps[p] = $rtoi(($realtime - 0.1 - time_first) * 1000.0);
            if (latency_ps[p] >= 0) begin
                if (byte_out[7:0] !== expected || byte_out[15:8] !== ~expected)
                    bytes_wrong[p]++;
                expected++;
                bytes_seen[p]++;
            end
        end
    end

    initial begin
        repeat (3) @(negedge clk);
        check("bytes during reset", {g_phase[0].byte_out, g_phase[4].byte_out}, 32'h0);
        rst_n = 1'b1;
        repeat (60) @(posedge clk);
        #1;
        for (int p = 0; p < PHASES; p++) begin
            check_count($sformatf("phase %0d: bytes out of order", p), bytes_wrong[p], 0);
            check_count($sformatf("phase %0d: bytes taken at least 110", p), bytes_seen[p] >= 110, 1);
            // First byte 15 to 25 ns after the word was taken, on a clk200 edge.
            check_count($sformatf("phase %0d: first byte latency in range", p),
                        latency_ps[p] >= 15000 && latency_ps[p] <= 25000, 1);
        end
        report_and_finish();
    end

endmodule
