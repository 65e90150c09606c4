// Unit testbench of prbs7_gen against words of the Python PRBS7.
`timescale 1ns / 1ps
module unit_prbs7_gen;

    `include "checks.svh"

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic [15:0] data_7f, data_35;
    logic [7:0]  byte_7f;

    always #5 clk = !clk;

    prbs7_gen #(.WIDTH(16)) u_gen_7f (.clk, .rst_n, .en, .seed(7'h7F), .data(data_7f));
    prbs7_gen #(.WIDTH(16)) u_gen_35 (.clk, .rst_n, .en, .seed(7'h35), .data(data_35));
    prbs7_gen #(.WIDTH(8))  u_gen_8  (.clk, .rst_n, .en, .seed(7'h7F), .data(byte_7f));

    // PYTHON REFERENCE WORDS
    // solidstrobe.prbs.prbs7 packed 16 (or 8) bits a word, first bit at bit 0
    logic [15:0] words_7f [10] = '{16'h207f, 16'h8a18, 16'h9a27, 16'h5f2b, 16'h9238,
                                   16'hbdad, 16'h74b1, 16'haa67, 16'h103f, 16'hc50c};
    logic [15:0] words_35 [10] = '{16'hded6, 16'hba58, 16'hd533, 16'h081f, 16'he286,
                                   16'he689, 16'h17ca, 16'h648e, 16'h6f6b, 16'hdd2c};
    logic [7:0]  bytes_7f [12] = '{8'h7f, 8'h20, 8'h18, 8'h8a, 8'h27, 8'h9a,
                                   8'h2b, 8'h5f, 8'h38, 8'h92, 8'had, 8'hbd};

    initial begin
        int repeat_at;

        // RESET
        repeat (3) @(negedge clk);
        check("first word during reset, seed 7f", data_7f, words_7f[0]);
        check("first word during reset, seed 35", data_35, words_35[0]);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check("held without en", data_7f, words_7f[0]);

        // SEQUENCE
        en = 1'b1;
        for (int k = 1; k < 10; k++) begin
            @(negedge clk);
            check($sformatf("seed 7f word %0d", k), data_7f, words_7f[k]);
            check($sformatf("seed 35 word %0d", k), data_35, words_35[k]);
        end

        // HOLD
        en = 1'b0;
        repeat (3) @(negedge clk);
        check("held with en low", data_7f, words_7f[9]);

        // PERIOD OF 127 WORDS
        en = 1'b1;
        repeat_at = 0;
        for (int k = 1; k <= 127 && repeat_at == 0; k++) begin
            @(negedge clk);
            if (data_7f == words_7f[9])
                repeat_at = k;
        end
        check("words to repeat", repeat_at, 127);
        en = 1'b0;

        // WIDTH 8
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        check("8-bit byte 0", byte_7f, bytes_7f[0]);
        en = 1'b1;
        for (int k = 1; k < 12; k++) begin
            @(negedge clk);
            check($sformatf("8-bit byte %0d", k), byte_7f, bytes_7f[k]);
        end

        report_and_finish();
    end

endmodule
