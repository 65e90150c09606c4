// Elastic read FIFO from the deserialiser word clock into the core clock.
module rd_fifo #(
    parameter int WIDTH = 144,
    parameter int DEPTH = 8
) (
    input  logic             wclk,
    input  logic             wrst_n,
    input  logic             wen,
    input  logic [WIDTH-1:0] wdata,
    input  logic             rclk,
    input  logic             rrst_n,
    input  logic             ren,
    output logic [WIDTH-1:0] rdata,
    output logic             rvalid,
    output logic             overflow,
    output logic             underflow
);

    localparam int ADDR = $clog2(DEPTH);
    localparam logic [ADDR:0] WRITE_PRESET = (ADDR + 1)'(DEPTH / 2);

    if (DEPTH < 4 || DEPTH != (1 << ADDR)) begin : g_depth_check
        $error("rd_fifo needs DEPTH a power of two, at least 4");
    end

    function automatic logic [ADDR:0] to_gray(input logic [ADDR:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    logic [WIDTH-1:0] memory [DEPTH];     // no reset, guarded by written
    logic [DEPTH-1:0] written;

    logic [ADDR:0] wbin, wbin_next, wgray, wgray_next;
    logic [ADDR:0] rgray_meta, rgray_sync;
    logic          full, write_ok;
    logic          overflow_w;

    logic [ADDR:0] rbin, rbin_next, rgray, rgray_next;
    logic [ADDR:0] wgray_meta, wgray_sync;
    logic          empty, read_ok;
    logic          overflow_meta;

    // WRITE SIDE
    assign full       = wgray == {~rgray_sync[ADDR:ADDR-1], rgray_sync[ADDR-2:0]};
    assign write_ok   = wen && !full;
    assign wbin_next  = wbin + (ADDR + 1)'(write_ok);
    assign wgray_next = to_gray(wbin_next);

    always_ff @(posedge wclk or negedge wrst_n) begin
        if (!wrst_n) begin
            wbin       <= WRITE_PRESET;
            wgray      <= to_gray(WRITE_PRESET);
            rgray_meta <= '0;
            rgray_sync <= '0;
            written    <= '0;
            overflow_w <= 1'b0;
        end else begin
            wbin       <= wbin_next;
            wgray      <= wgray_next;
            rgray_meta <= rgray;
            rgray_sync <= rgray_meta;
            if (write_ok)
                written[wbin[ADDR-1:0]] <= 1'b1;
            if (wen && full)
                overflow_w <= 1'b1;
        end
    end

    always_ff @(posedge wclk) begin
        if (write_ok)
            memory[wbin[ADDR-1:0]] <= wdata;
    end

    // READ SIDE
    assign empty      = rgray == wgray_sync;
    assign read_ok    = ren && !empty;
    assign rbin_next  = rbin + (ADDR + 1)'(read_ok);
    assign rgray_next = to_gray(rbin_next);

    // written[] of an entry the reader holds cannot change, because the writer sees that entry as full.
    always_ff @(posedge rclk or negedge rrst_n) begin
        if (!rrst_n) begin
            rbin          <= '0;
            rgray         <= '0;
            wgray_meta    <= to_gray(WRITE_PRESET);
            wgray_sync    <= to_gray(WRITE_PRESET);
            rdata         <= '0;
            rvalid        <= 1'b0;
            underflow     <= 1'b0;
            overflow_meta <= 1'b0;
            overflow      <= 1'b0;
        end else begin
            rbin          <= rbin_next;
            rgray         <= rgray_next;
            wgray_meta    <= wgray;
            wgray_sync    <= wgray_meta;
            rvalid        <= read_ok && written[rbin[ADDR-1:0]];
            if (read_ok && written[rbin[ADDR-1:0]])
                rdata <= memory[rbin[ADDR-1:0]];
            if (ren && empty)
                underflow <= 1'b1;
            overflow_meta <= overflow_w;
            overflow      <= overflow_meta;
        end
    end

endmodule
