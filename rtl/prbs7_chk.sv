// PRBS7 checker that aligns on received data and then counts bits and errors.
module prbs7_chk #(
    parameter int WIDTH = 16,
    parameter int COUNT = 32          // counter width; both counters saturate
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             align,
    input  logic             valid,
    input  logic [WIDTH-1:0] data,
    output logic             locked,
    output logic [COUNT-1:0] bits,
    output logic [COUNT-1:0] errors
);

    // Seeding from one word needs seven received bits.
    if (WIDTH < 7) begin : g_width_check
        $error("prbs7_chk needs WIDTH of at least 7");
    end

    localparam int COUNT_WIDTH = $clog2(WIDTH + 1);
    localparam int SUM = (COUNT > COUNT_WIDTH ? COUNT : COUNT_WIDTH) + 1;
    localparam logic [SUM-1:0] FULL = SUM'({COUNT{1'b1}});

    logic [6:0]       state;          // next seven expected bits, earliest at bit 6
    logic [1:0]       clean;
    logic [WIDTH-1:0] expected;
    logic [6:0]       advanced;
    logic [6:0]       followed;
    logic [WIDTH-1:0] mismatch;
    logic             word_clean;
    logic [COUNT_WIDTH-1:0] wrong;
    logic [SUM-1:0]   bits_sum;
    logic [SUM-1:0]   errors_sum;

    function automatic logic [WIDTH+6:0] run(input logic [6:0] start);
        logic [6:0]       walk;
        logic [WIDTH-1:0] sent;
        walk = start;
        for (int k = 0; k < WIDTH; k++) begin
            sent[k] = walk[6];
            walk    = {walk[5:0], walk[6] ^ walk[5]};
        end
        return {walk, sent};
    endfunction

    // The last seven received bits are the state seven steps before the word ends.
    function automatic logic [6:0] follow(input logic [WIDTH-1:0] received);
        logic [6:0] walk;
        for (int k = 0; k < 7; k++)
            walk[6 - k] = received[WIDTH - 7 + k];
        for (int k = 0; k < 7; k++)
            walk = {walk[5:0], walk[6] ^ walk[5]};
        return walk;
    endfunction

    // PREDICTION
    assign {advanced, expected} = run(state);
    assign followed             = follow(data);

    // A line stuck at 0 matches the all-zero state of the register, so a zero word never counts as clean.
    assign word_clean = mismatch == '0 && data != '0;

    // ERROR COUNT OF ONE WORD
    always_comb begin
        mismatch = data ^ expected;
        wrong    = '0;
        for (int k = 0; k < WIDTH; k++)
            wrong = wrong + COUNT_WIDTH'(mismatch[k]);
        bits_sum   = SUM'(bits) + SUM'(WIDTH);
        errors_sum = SUM'(errors) + SUM'(wrong);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= '0;
            clean  <= '0;
            locked <= 1'b0;
            bits   <= '0;
            errors <= '0;
        end else if (align) begin
            bits   <= '0;
            errors <= '0;
            if (valid) begin
                state <= followed;
                if (!word_clean)
                    clean <= '0;
                else if (clean != 2'd2)
                    clean <= clean + 2'd1;
                locked <= word_clean && clean != 2'd0;
            end
        end else if (valid) begin
            state  <= advanced;
            bits   <= bits_sum > FULL ? '1 : bits_sum[COUNT-1:0];
            errors <= errors_sum > FULL ? '1 : errors_sum[COUNT-1:0];
        end
    end

endmodule
