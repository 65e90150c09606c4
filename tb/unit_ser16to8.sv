// Unit testbench of ser16to8: byte order and latency against the clk200 edge count.
`timescale 1ns / 1ps
module unit_ser16to8;

    `include "checks.svh"

    logic        clk200 = 1'b0;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] word = '0;
    logic [7:0]  byte_out;

    // clk is divided from clk200, so their rising edges coincide.
    always #2.5 clk200 = !clk200;
    always @(posedge clk200) clk <= !clk;

    ser16to8 u_ser (.clk, .clk200, .rst_n, .word, .byte_out);

    // WORDS
    // Word n carries byte 16 + 2n low and 17 + 2n high, so the bytes must count up in order.
    int  words_taken = 0;
    real time_taken = -1.0;
    always @(posedge clk) begin
        if (word == 16'h1110 && time_taken < 0)
            time_taken = $realtime;
        if (rst_n) begin
            word <= {8'(17 + 2 * words_taken), 8'(16 + 2 * words_taken)};
            words_taken <= words_taken + 1;
        end
    end

    // BYTES
    int   edges = 0;
    int   first_edge = -1;
    real  time_low = -1.0;
    int   bytes_seen = 0;
    logic [7:0] expected = 8'd16;
    always @(posedge clk200) begin
        #0.1;
        if (rst_n) begin
            edges++;
            if (first_edge < 0 && byte_out == 8'd16) begin
                first_edge = edges;
                time_low = $realtime - 0.1;
            end
            if (first_edge >= 0) begin
                check($sformatf("byte at clk200 edge %0d", edges), byte_out, expected);
                expected++;
                bytes_seen++;
            end
        end
    end

    initial begin
        repeat (3) @(negedge clk);
        check("byte during reset", byte_out, 8'h00);
        rst_n = 1'b1;
        repeat (40) @(posedge clk);
        #1;
        // Edge 1 is the release edge, so 80 edges follow and the first byte comes at edge 5.
        check("bytes in order", bytes_seen, 76);
        check("clk200 edge of the first byte", first_edge, 5);

        // Latency: the low byte leaves one clk200 period after clk takes the word.
        check("low byte latency in ps", $rtoi((time_low - time_taken) * 1000.0), 5000);

        report_and_finish();
    end

endmodule
