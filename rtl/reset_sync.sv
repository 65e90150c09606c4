// Reset synchroniser that asserts at once and releases on the second clk edge.
module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_out_n
);

    logic release_meta;
    logic released;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_meta <= 1'b0;
            released     <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            released     <= release_meta;
        end
    end

    // The output is gated with rst_n as well, so it is low from time 0 even if clk never runs.
    assign rst_out_n = rst_n && released;

endmodule
