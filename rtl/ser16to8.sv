// Write crossing from the core clock into ck200: 16-bit words to bytes, low byte first, DBI on ck200.
module ser16to8 (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [127:0] word,
    input  logic         clk200,
    input  logic         rst200_n,
    output logic [71:0]  byte_out
);

    // clk and clk200 come from one source at an unknown phase. The writer fills a ring of four words;
    // the reader starts on slot 0 once the synchronised write pointer shows 1 and then keeps pace.
    // A slot is read 15 to 30 ns after it was written and 10 ns or more before it is written again.

    function automatic logic [1:0] to_gray(input logic [1:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // WRITE SIDE
    logic [127:0] ring [4];               // cleared in reset, read only after written
    logic [1:0]   wptr;
    logic [1:0]   wgray;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wptr  <= '0;
            wgray <= '0;
        end else begin
            wptr  <= wptr + 2'd1;
            wgray <= to_gray(wptr + 2'd1);
        end
    end

    // The slots take a reset only because a tied reset pin costs a tie cell each in the kit's library.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int slot = 0; slot < 4; slot++)
                ring[slot] <= '0;
        end else begin
            ring[wptr] <= word;
        end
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

    // BYTE SELECT AND DBI
    // Unit u of the byte is bit u of every DQ line; each unit gets its own inversion bit on line 8.
    logic [1:0]  rptr;
    logic        high;
    logic        running;
    logic [63:0] lines;
    logic [63:0] lines_held;              // byte of the eight DQ lines, encoded a cycle later
    logic        held;
    logic [71:0] encoded;

    for (genvar l = 0; l < 8; l++) begin : g_line
        assign lines[8*l +: 8] = high ? ring[rptr][16*l + 8 +: 8] : ring[rptr][16*l +: 8];
    end

    for (genvar u = 0; u < 8; u++) begin : g_unit
        logic [7:0] unit_data, unit_dq;

        for (genvar l = 0; l < 8; l++) begin : g_bit
            assign unit_data[l]        = lines_held[8*l + u];
            assign encoded[8*l + u]    = unit_dq[l];
        end

        dbi_enc u_enc (.data(unit_data), .dq(unit_dq), .dbi_n(encoded[64 + u]));
    end

    // READ SIDE
    // The ring's byte is held one cycle before DBI, because select and encode together nearly fill a ck200
    // period at the slow corner.
    always_ff @(posedge clk200 or negedge rst200_n) begin
        if (!rst200_n) begin
            rptr       <= '0;
            high       <= 1'b0;
            running    <= 1'b0;
            lines_held <= '0;
            held       <= 1'b0;
            byte_out   <= '0;
        end else if (!running) begin
            running <= wgray_sync == to_gray(2'd1);
        end else begin
            lines_held <= lines;
            held       <= 1'b1;
            if (held)
                byte_out <= encoded;
            high <= !high;
            if (high)
                rptr <= rptr + 2'd1;
        end
    end

endmodule
