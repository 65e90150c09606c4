// Unit testbench of prbs7_chk: lock, clean count, one-UI slips both ways and bit errors.
`timescale 1ns / 1ps
module unit_prbs7_chk;

    int failures = 0;
    int cases = 0;

    task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
        cases++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: got %0d (%h), want %0d (%h)", what, got, got, want, want);
        end
    endtask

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
        check("bits after reset", bits, 0);
        check("locked after reset", locked, 0);

        align = 1'b1;
        valid = 1'b1;
        for (int k = 0; k < 10; k++) begin
            data = words_35[k];
            @(posedge clk);
            #1;
            if (k == 1)
                check("locked after one clean word", locked, 0);
            if (k == 2)
                check("locked after two clean words", locked, 1);
            if (k == 2)
                align = 1'b0;
        end
        check("bits over 7 typed words", bits, 112);
        check("errors over 7 typed words", errors, 0);
        valid = 1'b0;

        // STREAM
        source_en = 1'b1;
        @(negedge clk);
        fill_stream();
        source_en = 1'b0;

        align = 1'b1;
        send(2);
        check("locked after seed and one word", locked, 0);
        send(1);
        check("locked after seed and two words", locked, 1);
        check("bits during align", bits, 0);
        align = 1'b0;
        send(127);
        check("bits over 127 clean words", bits, 2032);
        check("errors over 127 clean words", errors, 0);

        // ONE UI LATE
        position -= 1;
        send(127);
        check("bits after late slip", bits, 4064);
        check("errors over 127 words one UI late", errors, 1024);
        check("locked held after align", locked, 1);

        // REALIGN
        align = 1'b1;
        send(1);
        check("bits cleared by align", bits, 0);
        check("errors cleared by align", errors, 0);
        send(2);
        check("locked after realign", locked, 1);
        align = 1'b0;
        send(127);
        check("errors after realign", errors, 0);

        // ONE UI EARLY
        position += 1;
        send(127);
        check("errors over 127 words one UI early", errors, 1024);

        // VALID LOW
        align = 1'b1;
        send(3);
        align = 1'b0;
        send(10);
        data = 16'h5a5a;
        repeat (5) @(negedge clk);
        check("bits with valid low", bits, 160);
        send(10);
        check("errors after valid low", errors, 0);

        // THREE BIT ERRORS IN ONE WORD
        for (int k = 0; k < 16; k++)
            data[k] = stream[position + k];
        data = data ^ 16'b0100_0000_1000_0001;
        valid = 1'b1;
        position += 16;
        @(negedge clk);
        send(5);
        check("bits with three errors", bits, 16 * 26);
        check("errors with three errors", errors, 3);

        // NO LOCK ON A LINE STUCK AT 0 OR 1
        align = 1'b1;
        valid = 1'b1;
        data = 16'h0000;
        repeat (6) @(negedge clk);
        check("locked on words of zeros", locked, 0);
        data = 16'hffff;
        repeat (6) @(negedge clk);
        check("locked on words of ones", locked, 0);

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
            check("locked words on random data", locked_seen, 0);
        end
        align = 1'b0;
        valid = 1'b0;

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
