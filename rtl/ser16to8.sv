// Serialiser stage from 16-bit words on clk to bytes on clk200, low byte first.
module ser16to8 (
    input  logic        clk,
    input  logic        clk200,
    input  logic        rst_n,
    input  logic [15:0] word,
    output logic [7:0]  byte_out
);

    logic [15:0] held;
    logic        toggle;
    logic        toggle_seen;

    // WORD REGISTER ON CLK
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held   <= '0;
            toggle <= 1'b0;
        end else begin
            held   <= word;
            toggle <= !toggle;
        end
    end

    // BYTE SELECT ON CLK200
    // clk rises with every other clk200 edge, so held and toggle are sampled one whole clk200 period after they change.
    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n) begin
            toggle_seen <= 1'b0;
            byte_out    <= '0;
        end else begin
            toggle_seen <= toggle;
            byte_out    <= (toggle != toggle_seen) ? held[7:0] : held[15:8];
        end
    end

endmodule
