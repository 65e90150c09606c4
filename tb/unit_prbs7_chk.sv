// Unit testbench of prbs7_chk: lock per half, slips, single bit errors, sticky failures, saturation and dead lines.
`timescale 1ns / 1ps
module unit_prbs7_chk;

    `include "checks.svh"

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        align = 1'b0;
    logic        valid = 1'b0;
    logic [15:0] data = '0;
    logic [1:0]  locked, failed;
    logic [15:0] errors;

    logic        source_en = 1'b0;
    logic [15:0] source_35, source_7f;

    always #5 clk = !clk;

    prbs7_gen #(.WIDTH(16)) u_source_35 (.clk, .rst_n, .en(source_en), .seed(7'h35), .data(source_35));
    prbs7_gen #(.WIDTH(16)) u_source_7f (.clk, .rst_n, .en(source_en), .seed(7'h7F), .data(source_7f));
    prbs7_chk u_chk (.clk, .rst_n, .align, .valid, .data, .locked, .failed, .errors);

    // PYTHON REFERENCE WORDS, SEED 35
    logic [15:0] words_35 [10] = '{16'hded6, 16'hba58, 16'hd533, 16'h081f, 16'he286,
                                   16'he689, 16'h17ca, 16'h648e, 16'h6f6b, 16'hdd2c};

    // BIT STREAMS FROM THE GENERATORS
    // stream holds seed 35 bit by bit. other holds seed 7f, used as a second, unrelated stream.
    localparam int STREAM_BITS = 16 * 1200;
    logic stream [STREAM_BITS];
    logic other [STREAM_BITS];
    int   position = 0;
    bit   swapped = 1'b0;              // R and F of each pair exchanged

    task automatic fill_streams();
        for (int word = 0; word < STREAM_BITS / 16; word++) begin
            for (int k = 0; k < 16; k++) begin
                stream[16 * word + k] = source_35[k];
                other[16 * word + k]  = source_7f[k];
            end
            @(negedge clk);
        end
    endtask

    function automatic logic [15:0] stream_word(input int at);
        for (int k = 0; k < 16; k++)
            stream_word[k] = stream[at + (swapped ? k ^ 1 : k)];
    endfunction

    // Words from the stream at the current position, which then moves on by 16 bits.
    task automatic send(input int count, input logic [15:0] flip = '0);
        repeat (count) begin
            data = stream_word(position) ^ flip;
            valid = 1'b1;
            position += 16;
            @(negedge clk);
        end
        valid = 1'b0;
    endtask

    task automatic realign();
        align = 1'b1;
        send(3);
        align = 1'b0;
    endtask

    initial begin
        // RESET AND KNOWN WORDS
        repeat (2) @(negedge clk);
        check("outputs in reset", {locked, failed, errors}, 0);
        rst_n = 1'b1;

        align = 1'b1;
        valid = 1'b1;
        for (int k = 0; k < 10; k++) begin
            data = words_35[k];
            @(negedge clk);
            if (k == 1)
                check("locked after one clean word", locked, 2'b00);
            if (k == 2) begin
                check("locked after two clean words", locked, 2'b11);
                align = 1'b0;
            end
        end
        check_count("errors over 7 typed words", errors, 0);
        check("failed over 7 typed words", failed, 2'b00);
        valid = 1'b0;

        // STREAMS
        source_en = 1'b1;
        @(negedge clk);
        fill_streams();
        source_en = 1'b0;

        align = 1'b1;
        send(2);
        check("locked after seed and one word", locked, 2'b00);
        send(1);
        check("locked after seed and two words", locked, 2'b11);
        align = 1'b0;
        send(127);
        check_count("errors over 127 clean words", errors, 0);
        check("failed over 127 clean words", failed, 2'b00);

        // PAIR ORDER
        // Each half seeds itself, so exchanged pairs and unrelated R and F streams lock alike.
        swapped = 1'b1;
        align = 1'b1;
        send(3);
        check("swapped pairs: locked", locked, 2'b11);
        align = 1'b0;
        send(127);
        check_count("swapped pairs: errors over 127 words", errors, 0);
        swapped = 1'b0;

        align = 1'b1;
        for (int w = 0; w < 130; w++) begin
            if (w == 3)
                align = 1'b0;
            for (int k = 0; k < 8; k++) begin
                data[2*k]     = stream[8 * w + k];
                data[2*k + 1] = other[8 * w + 40 + k];
            end
            valid = 1'b1;
            @(negedge clk);
            if (w == 2)
                check("R and F from unrelated streams: locked", locked, 2'b11);
        end
        valid = 1'b0;
        check_count("R and F from unrelated streams: errors over 127 words", errors, 0);

        // ONE UI SLIPS
        // Eight periods of each half in 127 words, 64 differing bits a period and half.
        position = 16 * 300;
        realign();
        send(5);
        position -= 1;
        send(127);
        check_count("errors over 127 words one UI late", errors, 1024);
        check("failed one UI late", failed, 2'b11);
        check("locked held after align", locked, 2'b11);

        realign();
        check_count("errors cleared by align", errors, 0);
        check("failed cleared by align", failed, 2'b00);
        send(20);
        position += 1;
        send(127);
        check_count("errors over 127 words one UI early", errors, 1024);

        // SINGLE BIT ERRORS
        // Bit 6 comes from the R slicer and bit 9 from the F slicer.
        realign();
        send(4);
        send(1, 16'h0040);
        check_count("R bit flipped: errors", errors, 1);
        check("R bit flipped: failed", failed, 2'b01);
        send(40);
        check_count("R bit flipped, 40 clean words: errors", errors, 1);
        check("R bit flipped, 40 clean words: failed is sticky", failed, 2'b01);
        align = 1'b1;
        send(1);
        check("failed cleared at align", failed, 2'b00);
        check_count("errors cleared at align", errors, 0);
        send(2);
        align = 1'b0;
        send(4);
        send(1, 16'h0200);
        check_count("F bit flipped: errors", errors, 1);
        check("F bit flipped: failed", failed, 2'b10);
        send(3, 16'h8001);
        check_count("one R and one F bit in three words: errors", errors, 7);
        check("one R and one F bit in three words: failed", failed, 2'b11);

        // VALID LOW
        // The states hold while valid is low, so the stream goes on without errors.
        realign();
        send(10);
        data = 16'h5a5a;
        repeat (5) @(negedge clk);
        send(10);
        check_count("errors across five cycles with valid low", errors, 0);

        // SATURATION
        force u_chk.errors = 16'hFFF0;
        @(negedge clk);
        release u_chk.errors;
        send(1, 16'h0124);
        check("FFF0 and three errors", errors, 16'hFFF3);
        send(1, 16'hC000);
        check("FFF3 and two errors", errors, 16'hFFF5);
        force u_chk.errors = 16'hFFFD;
        @(negedge clk);
        release u_chk.errors;
        send(1, 16'h0124);
        check("FFFD and three errors saturates", errors, 16'hFFFF);
        send(1, 16'hFFFF);
        check("FFFF and sixteen errors stays", errors, 16'hFFFF);
        send(3);
        check("FFFF held over clean words", errors, 16'hFFFF);
        align = 1'b1;
        send(1);
        align = 1'b0;
        check("saturated count cleared at align", errors, 16'h0000);

        // DEAD LINES
        // A word of zeros never locks; a half of zeros keeps only that half unlocked.
        align = 1'b1;
        valid = 1'b1;
        data = 16'h0000;
        repeat (6) @(negedge clk);
        check("locked on words of zeros", locked, 2'b00);
        data = 16'hffff;
        repeat (6) @(negedge clk);
        check("locked on words of ones", locked, 2'b00);
        for (int w = 0; w < 6; w++) begin
            data = stream_word(position) & 16'haaaa;
            position += 16;
            @(negedge clk);
        end
        check("R half stuck at 0: locked", locked, 2'b10);
        for (int w = 0; w < 6; w++) begin
            data = stream_word(position) & 16'h5555;
            position += 16;
            @(negedge clk);
        end
        check("F half stuck at 0: locked", locked, 2'b01);

        // RANDOM DATA
        begin
            logic [31:0] random;
            int locked_seen;
            random = 32'h1234_5678;
            locked_seen = 0;
            repeat (32) begin
                random = random * 32'd1664525 + 32'd1013904223;
                data = random[31:16];
                @(negedge clk);
                locked_seen += (locked != 2'b00);
            end
            check_count("locked words on random data", locked_seen, 0);
        end
        align = 1'b0;
        valid = 1'b0;

        report_and_finish();
    end

endmodule
