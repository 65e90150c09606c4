// Unit testbench of prbs7_chk: lock, clean count, one-UI slips both ways and bit errors.
`timescale 1ns / 1ps
module unit_prbs7_chk;

    `include "checks.svh"

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        align = 1'b0;
    logic        valid = 1'b0;
    logic [15:0] data = '0;
    logic        locked;
    logic [31:0] bits, errors;

    logic        source_en = 1'b0;
    logic [15:0] source;

    always #5 clk = !clk;

    prbs7_gen #(.WIDTH(16)) u_source (.clk, .rst_n, .en(source_en), .seed(7'h35), .data(source));
    prbs7_chk #(.WIDTH(16)) u_chk (.clk, .rst_n, .align, .valid, .data, .locked, .bits, .errors);

    // PYTHON REFERENCE WORDS, SEED 35
    logic [15:0] words_35 [10] = '{16'hded6, 16'hba58, 16'hd533, 16'h081f, 16'he286,
                                   16'he689, 16'h17ca, 16'h648e, 16'h6f6b, 16'hdd2c};

    // BIT STREAM FROM THE GENERATOR
    localparam int STREAM_BITS = 16 * 800;
    logic stream [STREAM_BITS];
    int   position = 0;

    task automatic fill_stream();
        for (int word = 0; word < STREAM_BITS / 16; word++) begin
            for (int k = 0; k < 16; k++)
                stream[16 * word + k] = source[k];
            @(negedge clk);
        end
    endtask

    // One word from the stream at the current position, which then moves on by 16 bits.
    task automatic send(input int count);
        repeat (count) begin
            for (int k = 0; k < 16; k++)
                data[k] = stream[position + k];
            valid = 1'b1;
            position += 16;
            @(negedge clk);
        end
        valid = 1'b0;
    endtask

    initial begin
        // KNOWN WORDS
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        check_count("bits after reset", bits, 0);
        check_count("locked after reset", locked, 0);

        align = 1'b1;
        valid = 1'b1;
        for (int k = 0; k < 10; k++) begin
            data = words_35[k];
            @(posedge clk);
            #1;
            if (k == 1)
                check_count("locked after one clean word", locked, 0);
            if (k == 2)
                check_count("locked after two clean words", locked, 1);
            if (k == 2)
                align = 1'b0;
        end
        check_count("bits over 7 typed words", bits, 112);
        check_count("errors over 7 typed words", errors, 0);
        valid = 1'b0;

        // STREAM
        source_en = 1'b1;
        @(negedge clk);
        fill_stream();
        source_en = 1'b0;

        align = 1'b1;
        send(2);
        check_count("locked after seed and one word", locked, 0);
        send(1);
        check_count("locked after seed and two words", locked, 1);
        check_count("bits during align", bits, 0);
        align = 1'b0;
        send(127);
        check_count("bits over 127 clean words", bits, 2032);
        check_count("errors over 127 clean words", errors, 0);

        // ONE UI LATE
        position -= 1;
        send(127);
        check_count("bits after late slip", bits, 4064);
        check_count("errors over 127 words one UI late", errors, 1024);
        check_count("locked held after align", locked, 1);

        // REALIGN
        align = 1'b1;
        send(1);
        check_count("bits cleared by align", bits, 0);
        check_count("errors cleared by align", errors, 0);
        send(2);
        check_count("locked after realign", locked, 1);
        align = 1'b0;
        send(127);
        check_count("errors after realign", errors, 0);

        // ONE UI EARLY
        position += 1;
        send(127);
        check_count("errors over 127 words one UI early", errors, 1024);

        // VALID LOW
        align = 1'b1;
        send(3);
        align = 1'b0;
        send(10);
        data = 16'h5a5a;
        repeat (5) @(negedge clk);
        check_count("bits with valid low", bits, 160);
        send(10);
        check_count("errors after valid low", errors, 0);

        // THREE BIT ERRORS IN ONE WORD
        for (int k = 0; k < 16; k++)
            data[k] = stream[position + k];
        data = data ^ 16'b0100_0000_1000_0001;
        valid = 1'b1;
        position += 16;
        @(negedge clk);
        send(5);
        check_count("bits with three errors", bits, 16 * 26);
        check_count("errors with three errors", errors, 3);

        // NO LOCK ON A LINE STUCK AT 0 OR 1
        align = 1'b1;
        valid = 1'b1;
        data = 16'h0000;
        repeat (6) @(negedge clk);
        check_count("locked on words of zeros", locked, 0);
        data = 16'hffff;
        repeat (6) @(negedge clk);
        check_count("locked on words of ones", locked, 0);

        // NO LOCK ON RANDOM DATA
        align = 1'b1;
        valid = 1'b1;
        begin
            logic [31:0] random;
            int locked_seen;
            random = 32'h1234_5678;
            locked_seen = 0;
            repeat (32) begin
                random = random * 32'd1664525 + 32'd1013904223;
                data = random[31:16];
                @(negedge clk);
                locked_seen += locked;
            end
            check_count("locked words on random data", locked_seen, 0);
        end
        align = 1'b0;
        valid = 1'b0;

        report_and_finish();
    end

endmodule
