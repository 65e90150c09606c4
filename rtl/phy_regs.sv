// Register block holding the control, status, codes and counters of the logic.
module phy_regs (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [7:0]   addr,
    input  logic [31:0]  wdata,
    input  logic         we,
    output logic [31:0]  rdata,        // registered: the register addressed at the last rising edge

    output logic         start,
    output logic         skip_dll,
    output logic         skip_cal,
    output logic         skip_align,
    output logic         skip_train,
    output logic         chk_align,
    output logic [15:0]  dll_timeout,
    output logic [3:0]   fine_step,
    output logic [7:0]   train_settle,
    output logic [7:0]   train_words,
    output logic [7:0]   cal_votes,
    output logic [7:0]   cal_settle,

    // Writes of the live codes, passed on while neither calibration nor training runs
    input  logic         codes_busy,
    output logic         load_vref,
    output logic [8:0]   load_line,
    output logic [17:0]  load_trim,

    input  logic [3:0]   status,
    input  logic         ready,
    input  logic [8:0]   line_fail,
    input  logic         fifo_overflow,
    input  logic         fifo_underflow,
    input  logic [17:0]  cal_fail,
    input  logic [17:0]  chk_locked,
    input  logic [6:0]   vref_code,
    input  logic [8:0]   coarse,
    input  logic [62:0]  fine,
    input  logic [107:0] trim,
    input  logic [31:0]  chk_bits,
    input  logic [143:0] chk_errors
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
    localparam logic [7:0] BASE_LINE        = 8'h10;
    localparam logic [7:0] BASE_TRIM        = 8'h30;
    localparam logic [7:0] ADDR_BITS        = 8'h80;
    localparam logic [7:0] BASE_ERRORS      = 8'h90;

    logic        booted;
    logic [19:0] cycles;

    // CONTROL AND SETTINGS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            booted       <= 1'b0;
            skip_dll     <= 1'b0;
            skip_cal     <= 1'b0;
            skip_align   <= 1'b0;
            skip_train   <= 1'b0;
            chk_align    <= 1'b0;
            dll_timeout  <= 16'd500;
            fine_step    <= 4'd8;
            train_settle <= 8'd16;
            train_words  <= 8'd16;
            cal_votes    <= 8'd7;
            cal_settle   <= 8'd16;
        end else begin
            booted <= 1'b1;

            if (we) begin
                case (addr)
                    ADDR_CTRL: begin
                        skip_dll   <= wdata[1];
                        skip_cal   <= wdata[2];
                        skip_align <= wdata[3];
                        skip_train <= wdata[4];
                        chk_align  <= wdata[9];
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
                    default: ;
                endcase
            end
        end
    end

    // START: once after reset release, and on a write of CTRL with bit 0 set
    assign start = !booted || (we && addr == ADDR_CTRL && wdata[0]);

    // LIVE CODE WRITES
    always_comb begin
        load_vref = we && !codes_busy && addr == ADDR_VREF;
        for (int line = 0; line < LINES; line++)
            load_line[line] = we && !codes_busy && addr == BASE_LINE + 8'(line);
        for (int slicer = 0; slicer < SLICERS; slicer++)
            load_trim[slicer] = we && !codes_busy && addr == BASE_TRIM + 8'(slicer);
    end

    // BRING-UP CYCLES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycles <= '0;
        else if (we && addr == ADDR_CTRL && wdata[0])
            cycles <= '0;
        else if (!ready && cycles != '1)
            cycles <= cycles + 20'd1;
    end

    // READ DATA
    // Every address selects one source, so the sources are ORed.
    logic [31:0] read_value;

    always_comb begin
        read_value = '0;
        if (addr == ADDR_CTRL)
            read_value |= {22'd0, chk_align, 4'd0, skip_train, skip_align, skip_cal, skip_dll, 1'b0};
        if (addr == ADDR_STATUS)
            read_value |= {7'd0, line_fail, 9'd0, fifo_underflow, fifo_overflow, ready, status};
        if (addr == ADDR_DLL_TIMEOUT) read_value |= {16'd0, dll_timeout};
        if (addr == ADDR_TRAIN)       read_value |= {8'd0, train_words, train_settle, 4'd0, fine_step};
        if (addr == ADDR_CAL)         read_value |= {16'd0, cal_settle, cal_votes};
        if (addr == ADDR_CYCLES)      read_value |= {12'd0, cycles};
        if (addr == ADDR_CAL_FAIL)    read_value |= {14'd0, cal_fail};
        if (addr == ADDR_CHK_LOCKED)  read_value |= {14'd0, chk_locked};
        if (addr == ADDR_VREF)        read_value |= {25'd0, vref_code};
        if (addr == ADDR_BITS)        read_value |= chk_bits;
        for (int line = 0; line < LINES; line++) begin
            if (addr == BASE_LINE + 8'(line))
                read_value |= {23'd0, coarse[line], 1'b0, fine[7*line +: 7]};
            if (addr == BASE_ERRORS + 8'(line))
                read_value |= {16'd0, chk_errors[16*line +: 16]};
        end
        for (int slicer = 0; slicer < SLICERS; slicer++)
            if (addr == BASE_TRIM + 8'(slicer))
                read_value |= {26'd0, trim[6*slicer +: 6]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= '0;
        else
            rdata <= read_value;
    end

endmodule
