// Free-running four-slot ring that carries read words from rdclk into the core clock.
module rd_fifo (
    input  logic         wclk,
    input  logic         wrst_n,
    input  logic [143:0] wdata,
    input  logic         rclk,
    input  logic         rrst_n,
    output logic [143:0] rdata,
    output logic         rvalid,
    output logic         overflow,
    output logic         underflow
);

    function automatic logic [2:0] to_gray(input logic [2:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    function automatic logic [2:0] to_binary(input logic [2:0] gray);
        return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    // WRITE SIDE
    logic [143:0] ring [4];               // read only while the writer runs
    logic         release_meta;
    logic         write_run;              // wrst_n released on wclk
    logic         write_live;             // run flag seen by the reader
    logic [2:0]   wgray;
    logic [2:0]   wbin;

    always_ff @(posedge wclk or negedge wrst_n) begin
        if (!wrst_n) begin
            release_meta <= 1'b0;
            write_run    <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            write_run    <= release_meta;
        end
    end

    // The run flag is gated with wrst_n so that the reader sees a stopped writer even when wclk has
    // never run. Only the two flip-flops above take wrst_n on their reset pins.
    assign write_live = wrst_n && write_run;
    assign wbin       = to_binary(wgray);

    always_ff @(posedge wclk or negedge write_run) begin
        if (!write_run)
            wgray <= '0;
        else
            wgray <= to_gray(wbin + 3'd1);
    end

    // The slots are cleared by the reader's reset only because a tied reset pin costs a tie cell each in the
    // kit's library. That reset is released long before the writer can run, so it never meets a wclk edge.
    always_ff @(posedge wclk or negedge rrst_n) begin
        if (!rrst_n) begin
            for (int slot = 0; slot < 4; slot++)
                ring[slot] <= '0;
        end else if (write_run) begin
            ring[wbin[1:0]] <= wdata;
        end
    end

    // SYNCHRONISERS
    // The pointer takes one stage more than the run flag. Both change together when the writer is reset,
    // so the reader always sees the writer stop before it sees the pointer jump back to 0.
    logic       run_meta, run_sync;
    logic [2:0] wgray_meta, wgray_sync, wgray_late;

    always_ff @(posedge rclk or negedge rrst_n) begin
        if (!rrst_n) begin
            run_meta   <= 1'b0;
            run_sync   <= 1'b0;
            wgray_meta <= '0;
            wgray_sync <= '0;
            wgray_late <= '0;
        end else begin
            run_meta   <= write_live;
            run_sync   <= run_meta;
            wgray_meta <= wgray;
            wgray_sync <= wgray_meta;
            wgray_late <= wgray_sync;
        end
    end

    // READ SIDE
    // The reader starts on slot 0 one cycle after it sees the writer run, so each slot is taken 20 to 30 ns
    // after it was written. The writer pointer, seen three cycles late, is then 1 ahead of the slot read.
    // Only the first of the two flags is set, because once the lag has left the ring the distance wraps.
    logic [2:0] rptr;
    logic [2:0] distance;

    assign distance = to_binary(wgray_late) - rptr;
    assign rdata    = rvalid ? ring[rptr[1:0]] : '0;

    always_ff @(posedge rclk or negedge rrst_n) begin
        if (!rrst_n) begin
            rptr      <= '0;
            rvalid    <= 1'b0;
            overflow  <= 1'b0;
            underflow <= 1'b0;
        end else if (!run_sync) begin
            rptr   <= '0;
            rvalid <= 1'b0;
        end else begin
            rvalid <= 1'b1;
            if (rvalid) begin
                rptr <= rptr + 3'd1;
                if ((distance == 3'd3 || distance == 3'd4) && !underflow)
                    overflow <= 1'b1;
                if ((distance == 3'd5 || distance == 3'd6) && !overflow)
                    underflow <= 1'b1;
            end
        end
    end

endmodule
