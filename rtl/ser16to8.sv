// Write crossing from the core clock into ck200, 16-bit words to bytes, low byte first.
module ser16to8 #(
    parameter int LINES = 9
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic [16*LINES-1:0]   word,
    input  logic                  clk200,
    input  logic                  rst200_n,
    output logic [8*LINES-1:0]    byte_out
);

    // clk and clk200 come from one source at an unknown phase. The writer fills a ring of four words;
    // the reader starts on slot 0 once the synchronised write pointer shows 1 and then keeps pace.
    // A slot is read 15 to 30 ns after it was written and 10 ns or more before it is written again.

    function automatic logic [1:0] to_gray(input logic [1:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // WRITE SIDE
    logic [16*LINES-1:0] ring [4];        // no reset, read only after written
    logic [1:0]          wptr;
    logic [1:0]          wgray;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wptr  <= '0;
            wgray <= '0;
        end else begin
            wptr  <= wptr + 2'd1;
            wgray <= to_gray(wptr + 2'd1);
        end
    end

    always_ff @(posedge clk) begin
        ring[wptr] <= word;
    end

    // POINTER SYNCHRONISER
    logic [1:0] wgray_meta, wgray_sync;

    always_ff @(posedge clk200 or negedge rst200_n) begin
        if (!rst200_n) begin
            wgray_meta <= '0;
            wgray_sync <= '0;
        end else begin
            wgray_meta <= wgray;
            wgray_sync <= wgray_meta;
        end
    end

    // READ SIDE
    logic [1:0] rptr;
    logic       high;
    logic       running;

    always_ff @(posedge clk200 or negedge rst200_n) begin
        if (!rst200_n) begin
            rptr     <= '0;
            high     <= 1'b0;
            running  <= 1'b0;
            byte_out <= '0;
        end else if (!running) begin
            running <= wgray_sync == to_gray(2'd1);
        end else begin
            for (int l = 0; l < LINES; l++)
                byte_out[8*l +: 8] <= ring[rptr][16*l + 8*high +: 8];
            high <= !high;
            if (high)
                rptr <= rptr + 2'd1;
        end
    end

endmodule
