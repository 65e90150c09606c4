// PRBS7 generator (x^7 + x^6 + 1) producing WIDTH bits a clock.
module prbs7_gen #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             en,
    input  logic [6:0]       seed,
    output logic [WIDTH-1:0] data
);

    // The state holds the next seven bits, the earliest at bit 6.
    logic [6:0] state;
    logic       seeded;
    logic [6:0] current;
    logic [6:0] advanced;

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

    assign current          = seeded ? state : seed;
    assign {advanced, data} = run(current);

    // The seed is not loaded asynchronously because the library has no async-load flop.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= '0;
            seeded <= 1'b0;
        end else begin
            state  <= en ? advanced : current;
            seeded <= 1'b1;
        end
    end

endmodule
