// Register block holding the control, status, codes and counters of the logic.
module phy_regs (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [7:0]   addr,
    input  logic [31:0]  wdata,
    input  logic         we,
    output logic [31:0]  rdata,

    output logic         start,
    output logic         skip_dll,
    output logic         skip_cal,
    output logic         skip_align,
    output logic         skip_train,
    output logic         force_codes,
    output logic         chk_align,
    output logic [15:0]  dll_timeout,
    output logic [3:0]   fine_step,
    output logic [7:0]   train_settle,
    output logic [7:0]   train_words,
    output logic [7:0]   cal_votes,
    output logic [7:0]   cal_settle,
    output logic [6:0]   force_vref,
    output logic [8:0]   force_coarse,
    output logic [62:0]  force_fine,
    output logic [107:0] force_trim,

    input  logic [3:0]   status,
    input  logic         ready,
    input  logic [8:0]   line_fail,
    input  logic         fifo_overflow,
    input  logic         fifo_underflow,
    input  logic [17:0]  cal_fail,
    input  logic [8:0]   chk_locked,
    input  logic [6:0]   vref_code,
    input  logic [8:0]   coarse,
    input  logic [62:0]  fine,
    input  logic [107:0] trim,
    input  logic [287:0] chk_bits,
    input  logic [287:0] chk_errors
);

    localparam int LINES   = 9;
    localparam int SLICERS = 18;

    // ADDRESS MAP
    localparam logic [7:0] ADDR_CTRL        = 8'h00;
    localparam logic [7:0] ADDR_STATUS      = 8'h01;
    localparam logic [7:0] ADDR_DLL_TIMEOUT = 8'h02;
    localparam logic [7:0] ADDR_TRAIN       = 8'h03;
    localparam logic [7:0] ADDR_CAL         = 8'h04;
    localparam logic [7:0] ADDR_CYCLES      = 8'h05;
    localparam logic [7:0] ADDR_CAL_FAIL    = 8'h06;
    localparam logic [7:0] ADDR_CHK_LOCKED  = 8'h07;
    localparam logic [7:0] ADDR_VREF        = 8'h08;
    localparam logic [7:0] ADDR_FORCE_VREF  = 8'h09;
    localparam logic [7:0] BASE_LINE        = 8'h10;
    localparam logic [7:0] BASE_FORCE_LINE  = 8'h20;
    localparam logic [7:0] BASE_TRIM        = 8'h30;
    localparam logic [7:0] BASE_FORCE_TRIM  = 8'h50;
    localparam logic [7:0] BASE_BITS        = 8'h80;
    localparam logic [7:0] BASE_ERRORS      = 8'h90;

    logic        booted;
    logic        start_boot;
    logic        start_written;
    logic [31:0] cycles;

    // CONTROL AND SETTINGS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            booted        <= 1'b0;
            start_boot    <= 1'b0;
            start_written <= 1'b0;
            skip_dll      <= 1'b0;
            skip_cal      <= 1'b0;
            skip_align    <= 1'b0;
            skip_train    <= 1'b0;
            force_codes   <= 1'b0;
            chk_align     <= 1'b0;
            dll_timeout   <= 16'd500;
            fine_step     <= 4'd8;
            train_settle  <= 8'd16;
            train_words   <= 8'd16;
            cal_votes     <= 8'd7;
            cal_settle    <= 8'd16;
            force_vref    <= 7'd64;
        end else begin
            booted        <= 1'b1;
            start_boot    <= !booted;
            start_written <= we && addr == ADDR_CTRL && wdata[0];

            if (we) begin
                case (addr)
                    ADDR_CTRL: begin
                        skip_dll    <= wdata[1];
                        skip_cal    <= wdata[2];
                        skip_align  <= wdata[3];
                        skip_train  <= wdata[4];
                        force_codes <= wdata[8];
                        chk_align   <= wdata[9];
                    end
                    ADDR_DLL_TIMEOUT: dll_timeout <= wdata[15:0];
                    ADDR_TRAIN: begin
                        // Clamp to the deskew step rule: at most 8 LSB a step, at least 4 cycles apart.
                        if (wdata[3:0] == 4'd0)
                            fine_step <= 4'd1;
                        else if (wdata[3:0] > 4'd8)
                            fine_step <= 4'd8;
                        else
                            fine_step <= wdata[3:0];
                        train_settle <= (wdata[15:8] < 8'd4) ? 8'd4 : wdata[15:8];
                        train_words  <= wdata[23:16];
                    end
                    ADDR_CAL: begin
                        cal_votes  <= wdata[7:0];
                        cal_settle <= wdata[15:8];
                    end
                    ADDR_FORCE_VREF: force_vref <= wdata[6:0];
                    default: ;
                endcase
            end
        end
    end

    assign start = start_boot || start_written;

    // FORCED CODES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            force_coarse <= '0;
            for (int line = 0; line < LINES; line++)
                force_fine[7*line +: 7] <= 7'd64;
            for (int slicer = 0; slicer < SLICERS; slicer++)
                force_trim[6*slicer +: 6] <= 6'd32;
        end else if (we) begin
            for (int line = 0; line < LINES; line++) begin
                if (addr == BASE_FORCE_LINE + 8'(line)) begin
                    force_fine[7*line +: 7] <= wdata[6:0];
                    force_coarse[line]      <= wdata[8];
                end
            end
            for (int slicer = 0; slicer < SLICERS; slicer++) begin
                if (addr == BASE_FORCE_TRIM + 8'(slicer))
                    force_trim[6*slicer +: 6] <= wdata[5:0];
            end
        end
    end

    // BRING-UP CYCLES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycles <= '0;
        else if (start_written)
            cycles <= '0;
        else if (!ready && cycles != '1)
            cycles <= cycles + 32'd1;
    end

    // READ MUX
    always_comb begin
        rdata = '0;
        case (addr)
            ADDR_CTRL: begin
                rdata[4:1] = {skip_train, skip_align, skip_cal, skip_dll};
                rdata[8]   = force_codes;
                rdata[9]   = chk_align;
            end
            ADDR_STATUS: begin
                rdata[3:0]   = status;
                rdata[4]     = ready;
                rdata[5]     = fifo_overflow;
                rdata[6]     = fifo_underflow;
                rdata[24:16] = line_fail;
            end
            ADDR_DLL_TIMEOUT: rdata[15:0] = dll_timeout;
            ADDR_TRAIN: begin
                rdata[3:0]   = fine_step;
                rdata[15:8]  = train_settle;
                rdata[23:16] = train_words;
            end
            ADDR_CAL: begin
                rdata[7:0]  = cal_votes;
                rdata[15:8] = cal_settle;
            end
            ADDR_CYCLES:     rdata = cycles;
            ADDR_CAL_FAIL:   rdata[17:0] = cal_fail;
            ADDR_CHK_LOCKED: rdata[8:0] = chk_locked;
            ADDR_VREF:       rdata[6:0] = vref_code;
            ADDR_FORCE_VREF: rdata[6:0] = force_vref;
            default: ;
        endcase

        for (int line = 0; line < LINES; line++) begin
            if (addr == BASE_LINE + 8'(line)) begin
                rdata[6:0] = fine[7*line +: 7];
                rdata[8]   = coarse[line];
            end
            if (addr == BASE_FORCE_LINE + 8'(line)) begin
                rdata[6:0] = force_fine[7*line +: 7];
                rdata[8]   = force_coarse[line];
            end
            if (addr == BASE_BITS + 8'(line))
                rdata = chk_bits[32*line +: 32];
            if (addr == BASE_ERRORS + 8'(line))
                rdata = chk_errors[32*line +: 32];
        end
        for (int slicer = 0; slicer < SLICERS; slicer++) begin
            if (addr == BASE_TRIM + 8'(slicer))
                rdata[5:0] = trim[6*slicer +: 6];
            if (addr == BASE_FORCE_TRIM + 8'(slicer))
                rdata[5:0] = force_trim[6*slicer +: 6];
        end
    end

endmodule
