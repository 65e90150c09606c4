// Unit testbench of ser16to8: byte order, DBI and the previous write path's bytes a cycle later at five clk200 phases.
`timescale 1ns / 1ps

// Previous write path for comparison: DBI on clk before a ring of four 144-bit slots.
module ser16to8_previous (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [127:0] word,
    input  logic         clk200,
    input  logic         rst200_n,
    output logic [71:0]  byte_out
);

    logic [143:0] line_word;
    logic [127:0] sent_bytes;

    for (genvar ui = 0; ui < 16; ui++) begin : g_dbi
        dbi_enc u_enc (
            .data  ({word[112 + ui], word[96 + ui], word[80 + ui], word[64 + ui],
                     word[48 + ui], word[32 + ui], word[16 + ui], word[ui]}),
            .dq    (sent_bytes[8*ui +: 8]),
            .dbi_n (line_word[128 + ui])
        );
        for (genvar l = 0; l < 8; l++) begin : g_bit
            assign line_word[16*l + ui] = sent_bytes[8*ui + l];
        end
    end

    logic [143:0] ring [4];
    logic [1:0]   wptr, wgray, wgray_meta, wgray_sync, rptr;
    logic         high, running;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wptr  <= '0;
            wgray <= '0;
        end else begin
            wptr  <= wptr + 2'd1;
            wgray <= (wptr + 2'd1) ^ ((wptr + 2'd1) >> 1);
        end
    end

    always_ff @(posedge clk)
        ring[wptr] <= line_word;

    always_ff @(posedge clk200 or negedge rst200_n) begin
        if (!rst200_n) begin
            wgray_meta <= '0;
            wgray_sync <= '0;
            rptr       <= '0;
            high       <= 1'b0;
            running    <= 1'b0;
            byte_out   <= '0;
        end else begin
            wgray_meta <= wgray;
            wgray_sync <= wgray_meta;
            if (!running) begin
                running <= wgray_sync == 2'b01;
            end else begin
                for (int l = 0; l < 9; l++)
                    byte_out[8*l +: 8] <= ring[rptr][16*l + 8*high +: 8];
                high <= !high;
                if (high)
                    rptr <= rptr + 2'd1;
            end
        end
    end

endmodule

module unit_ser16to8;

    `include "checks.svh"

    localparam int PHASES = 5;
    localparam int PHASE_PS = 1225;        // clk200 of serialiser p starts p * 1.225 ns late
    localparam int WORDS = 64;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [127:0] word = '0;

    always #5 clk = !clk;

    // WORDS
    // Word n is pseudo-random, so every unit has its own count of zeros. Word 0 is on the input from
    // time 0 and is taken on the first clk edge after reset.
    logic [127:0] words [WORDS];
    int  words_taken = 0;
    real time_first = -1.0;

    initial begin
        logic [31:0] random;
        random = 32'h0bad_cafe;
        for (int n = 0; n < WORDS; n++) begin
            for (int k = 0; k < 4; k++) begin
                random = random * 32'd1664525 + 32'd1013904223;
                words[n][32*k +: 32] = random;
            end
        end
        // Units with eight, five, four and no zeros in word 0, low byte.
        for (int l = 0; l < 8; l++) begin
            words[0][16*l + 0] = 1'b0;
            words[0][16*l + 1] = l >= 5;
            words[0][16*l + 2] = l >= 4;
            words[0][16*l + 3] = 1'b1;
        end
        word = words[0];
    end

    always @(posedge clk) begin
        if (rst_n) begin
            if (words_taken == 0)
                time_first = $realtime;
            word <= words[(words_taken + 1) % WORDS];
            words_taken <= words_taken + 1;
        end
    end

    // ONE SERIALISER AND ONE PREVIOUS PATH A PHASE
    int bytes_seen  [PHASES];
    int bytes_wrong [PHASES];
    int dbi_wrong   [PHASES];
    int most_low    [PHASES];
    int inverted    [PHASES];
    int differ      [PHASES];
    int latency_ps  [PHASES];
    logic [71:0] first_byte [PHASES];

    for (genvar p = 0; p < PHASES; p++) begin : g_phase
        logic        clk200 = 1'b0;
        logic [1:0]  write_sync;
        logic [71:0] byte_out, byte_previous;
        logic [71:0] previous_held;             // the previous path's byte, a ck200 cycle late as the new one
        int          index = 0;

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

        ser16to8 u_ser (
            .clk      (clk),
            .rst_n    (rst_n),
            .word     (word),
            .clk200   (clk200),
            .rst200_n (write_sync[1]),
            .byte_out (byte_out)
        );

        ser16to8_previous u_previous (
            .clk      (clk),
            .rst_n    (rst_n),
            .word     (word),
            .clk200   (clk200),
            .rst200_n (write_sync[1]),
            .byte_out (byte_previous)
        );

        initial begin
            bytes_seen[p]  = 0;
            bytes_wrong[p] = 0;
            dbi_wrong[p]   = 0;
            most_low[p]    = 0;
            inverted[p]    = 0;
            differ[p]      = 0;
            latency_ps[p]  = -1;
        end

        // Byte index counts bytes from the first nonzero output, which DBI makes of every real byte.
        always @(posedge clk200 or negedge write_sync[1])
            if (!write_sync[1])
                previous_held <= '0;
            else
                previous_held <= byte_previous;

        always @(posedge clk200) begin
            #0.1;
            if (byte_out !== previous_held)
                differ[p]++;
            if (latency_ps[p] < 0 && byte_out != '0) begin
                latency_ps[p] = $rtoi(($realtime - 0.1 - time_first) * 1000.0);
                first_byte[p] = byte_out;
            end
            if (latency_ps[p] >= 0 && index < 2 * (WORDS - 1)) begin
                logic [127:0] sent;
                sent = words[index / 2];
                for (int u = 0; u < 8; u++) begin
                    logic [7:0] data, dq;
                    logic       dbi_n;
                    int         zeros;
                    for (int l = 0; l < 8; l++) begin
                        data[l] = sent[16*l + 8*(index % 2) + u];
                        dq[l]   = byte_out[8*l + u];
                    end
                    dbi_n = byte_out[64 + u];
                    zeros = 8 - $countones(data);
                    if ((dbi_n ? dq : ~dq) !== data)
                        bytes_wrong[p]++;
                    if (dbi_n !== (zeros <= 4))
                        dbi_wrong[p]++;
                    if (9 - $countones({dbi_n, dq}) > most_low[p])
                        most_low[p] = 9 - $countones({dbi_n, dq});
                    inverted[p] += !dbi_n;
                end
                index++;
                bytes_seen[p]++;
            end
        end
    end

    initial begin
        int inverted_expected;

        // Units of the test words with more than four zeros, counted here from the words.
        inverted_expected = 0;
        for (int index = 0; index < 2 * (WORDS - 1); index++)
            for (int u = 0; u < 8; u++) begin
                int zeros;
                zeros = 0;
                for (int l = 0; l < 8; l++)
                    zeros += !words[index / 2][16*l + 8*(index % 2) + u];
                inverted_expected += zeros > 4;
            end

        repeat (3) @(negedge clk);
        check("bytes during reset", {g_phase[0].byte_out, g_phase[4].byte_out} != '0, 0);
        rst_n = 1'b1;
        repeat (80) @(posedge clk);
        #1;
        for (int p = 0; p < PHASES; p++) begin
            // Units 0 to 3 of the first byte hold eight, five, four and no zeros.
            check($sformatf("phase %0d: dbi_n of units 0 to 3", p),
                  {first_byte[p][67], first_byte[p][66], first_byte[p][65], first_byte[p][64]}, 4'b1100);
            check($sformatf("phase %0d: unit 0 of eight zeros sent as ones", p),
                  {first_byte[p][56], first_byte[p][48], first_byte[p][40], first_byte[p][32],
                   first_byte[p][24], first_byte[p][16], first_byte[p][8], first_byte[p][0]}, 8'hff);
            check($sformatf("phase %0d: unit 2 of four zeros sent plain", p),
                  {first_byte[p][58], first_byte[p][50], first_byte[p][42], first_byte[p][34],
                   first_byte[p][26], first_byte[p][18], first_byte[p][10], first_byte[p][2]}, 8'hf0);
            check_count($sformatf("phase %0d: bytes checked", p), bytes_seen[p], 2 * (WORDS - 1));
            check_count($sformatf("phase %0d: units decoded wrong", p), bytes_wrong[p], 0);
            check_count($sformatf("phase %0d: inversion wrong", p), dbi_wrong[p], 0);
            check_count($sformatf("phase %0d: most lines low", p), most_low[p], 4);
            check_count($sformatf("phase %0d: units inverted", p), inverted[p], inverted_expected);
            check_count($sformatf("phase %0d: cycles differing from the previous path", p), differ[p], 0);
            // First byte 20 to 30 ns after the word was taken, on a clk200 edge.
            check_count($sformatf("phase %0d: first byte latency in range", p),
                        latency_ps[p] >= 20000 && latency_ps[p] <= 30000, 1);
        end
        report_and_finish();
    end

endmodule
