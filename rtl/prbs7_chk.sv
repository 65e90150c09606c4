// PRBS7 checker of one line, with the R and F slicers' bits checked as two streams of their own.
module prbs7_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        align,
    input  logic        valid,
    input  logic [15:0] data,
    output logic [1:0]  locked,
    output logic [1:0]  failed,
    output logic [15:0] errors
);

    // Every other bit of a PRBS7 stream is again a PRBS7 stream, so each half runs x^7 + x^6 + 1 on its
    // own eight bits a word and the order of the pair does not matter.

    function automatic logic [14:0] run(input logic [6:0] start);
        logic [6:0] walk;
        logic [7:0] sent;
        walk = start;
        for (int k = 0; k < 8; k++) begin
            sent[k] = walk[6];
            walk    = {walk[5:0], walk[6] ^ walk[5]};
        end
        return {walk, sent};
    endfunction

    // The last seven received bits are the state seven steps before the word ends.
    function automatic logic [6:0] follow(input logic [7:0] received);
        logic [6:0] walk;
        for (int k = 0; k < 7; k++)
            walk[6 - k] = received[1 + k];
        for (int k = 0; k < 7; k++)
            walk = {walk[5:0], walk[6] ^ walk[5]};
        return walk;
    endfunction

    logic [6:0]  state [2];               // next seven expected bits of each half, earliest at bit 6
    logic [1:0]  clean;                   // last word of each half matched during align
    logic [7:0]  half [2];
    logic [7:0]  expected [2];
    logic [6:0]  advanced [2];
    logic [6:0]  followed [2];
    logic [7:0]  mismatch [2];
    logic [1:0]  word_clean;
    logic [4:0]  wrong;
    logic [16:0] sum;

    // PREDICTION
    // A line stuck at 0 matches the all-zero state, so a half word of zeros never counts as clean.
    for (genvar h = 0; h < 2; h++) begin : g_half
        for (genvar k = 0; k < 8; k++) begin : g_bit
            assign half[h][k] = data[2*k + h];
        end

        assign {advanced[h], expected[h]} = run(state[h]);
        assign followed[h]   = follow(half[h]);
        assign mismatch[h]   = half[h] ^ expected[h];
        assign word_clean[h] = mismatch[h] == '0 && half[h] != '0;
    end

    // ERROR COUNT OF ONE WORD
    always_comb begin
        wrong = '0;
        for (int k = 0; k < 8; k++)
            wrong = wrong + 5'(mismatch[0][k]) + 5'(mismatch[1][k]);
        sum = {1'b0, errors} + 17'(wrong);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state[0] <= '0;
            state[1] <= '0;
            clean    <= '0;
            locked   <= '0;
            failed   <= '0;
            errors   <= '0;
        end else if (align) begin
            failed <= '0;
            errors <= '0;
            if (valid) begin
                state[0] <= followed[0];
                state[1] <= followed[1];
                clean    <= word_clean;
                locked   <= word_clean & clean;
            end
        end else if (valid) begin
            state[0] <= advanced[0];
            state[1] <= advanced[1];
            failed   <= failed | {mismatch[1] != '0, mismatch[0] != '0};
            errors   <= sum[16] ? 16'hFFFF : sum[15:0];
        end
    end

endmodule
