// Control logic of the PHY slice: sequencing, calibration, training, PRBS7, DBI and registers.
module phy_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         rdclk,
    input  logic [7:0]   reg_addr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_we,
    output logic [31:0]  reg_rdata,
    output logic         dll_start,
    output logic         dll_arm,
    input  logic         dll_lock,
    output logic [6:0]   vref_code,
    output logic [8:0]   coarse,
    output logic [62:0]  fine,
    output logic [107:0] trim,
    output logic         cal_en,
    output logic         host_strobe_en,
    output logic         mem_read_en,
    output logic         deser_rst_n,
    input  logic [143:0] rdq,
    input  logic         clk200,
    output logic [71:0]  wr_word,
    output logic         ready,
    output logic [3:0]   status,
    output logic [8:0]   line_fail
);

    localparam int LINES = 9;

    // Write seeds of the eight DQ lines; DBI is computed from them.
    localparam logic [55:0] WRITE_SEEDS = {7'h2D, 7'h66, 7'h1B, 7'h55, 7'h39, 7'h4E, 7'h13, 7'h7F};

    // RESET SYNCHRONISERS
    logic [1:0] core_sync;
    logic [1:0] read_sync;
    logic [1:0] write_sync;
    logic       core_rst_n;
    logic       read_rst_n;
    logic       write_rst_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            core_sync <= '0;
        else
            core_sync <= {core_sync[0], 1'b1};
    end

    always_ff @(posedge rdclk or negedge rst_n) begin
        if (!rst_n)
            read_sync <= '0;
        else
            read_sync <= {read_sync[0], 1'b1};
    end

    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n)
            write_sync <= '0;
        else
            write_sync <= {write_sync[0], 1'b1};
    end

    assign core_rst_n  = core_sync[1];
    assign read_rst_n  = read_sync[1];
    assign write_rst_n = write_sync[1];

    // REGISTERS
    logic         start;
    logic         skip_dll, skip_cal, skip_align, skip_train;
    logic         force_codes;
    logic         chk_align;
    logic [15:0]  dll_timeout;
    logic [3:0]   fine_step;
    logic [7:0]   train_settle, train_words;
    logic [7:0]   cal_votes, cal_settle;
    logic [6:0]   force_vref;
    logic [8:0]   force_coarse;
    logic [62:0]  force_fine;
    logic [107:0] force_trim;
    logic         fifo_overflow, fifo_underflow;
    logic [17:0]  cal_fail;
    logic [8:0]   line_locked;
    logic [287:0] line_bits, line_errors;

    phy_regs u_regs (
        .clk            (clk),
        .rst_n          (core_rst_n),
        .addr           (reg_addr),
        .wdata          (reg_wdata),
        .we             (reg_we),
        .rdata          (reg_rdata),
        .start          (start),
        .skip_dll       (skip_dll),
        .skip_cal       (skip_cal),
        .skip_align     (skip_align),
        .skip_train     (skip_train),
        .force_codes    (force_codes),
        .chk_align      (chk_align),
        .dll_timeout    (dll_timeout),
        .fine_step      (fine_step),
        .train_settle   (train_settle),
        .train_words    (train_words),
        .cal_votes      (cal_votes),
        .cal_settle     (cal_settle),
        .force_vref     (force_vref),
        .force_coarse   (force_coarse),
        .force_fine     (force_fine),
        .force_trim     (force_trim),
        .status         (status),
        .ready          (ready),
        .line_fail      (line_fail),
        .fifo_overflow  (fifo_overflow),
        .fifo_underflow (fifo_underflow),
        .cal_fail       (cal_fail),
        .chk_locked     (line_locked),
        .vref_code      (vref_code),
        .coarse         (coarse),
        .fine           (fine),
        .trim           (trim),
        .chk_bits       (line_bits),
        .chk_errors     (line_errors)
    );

    // READ WORDS INTO THE CORE CLOCK
    logic [143:0] word;
    logic         word_valid;

    rd_fifo #(.WIDTH(144), .DEPTH(8)) u_fifo (
        .wclk      (rdclk),
        .wrst_n    (read_rst_n),
        .wen       (1'b1),
        .wdata     (rdq),
        .rclk      (clk),
        .rrst_n    (core_rst_n),
        .ren       (1'b1),
        .rdata     (word),
        .rvalid    (word_valid),
        .overflow  (fifo_overflow),
        .underflow (fifo_underflow)
    );

    // SEQUENCER
    logic        cal_start, cal_done, cal_busy;
    logic        step_abort;
    logic        train_start, train_done, train_busy;
    logic        deser_run, train_deser_rst;
    logic        line_align;
    logic        line_checking;
    logic [8:0]  swap;
    logic [8:0]  line_clean;
    logic [107:0] cal_trim;

    phy_seq u_seq (
        .clk            (clk),
        .rst_n          (core_rst_n),
        .start          (start),
        .skip_dll       (skip_dll),
        .skip_cal       (skip_cal),
        .skip_align     (skip_align),
        .skip_train     (skip_train),
        .dll_timeout    (dll_timeout),
        .settle         (train_settle),
        .words          (train_words),
        .dll_lock       (dll_lock),
        .dll_start      (dll_start),
        .dll_arm        (dll_arm),
        .cal_en         (cal_en),
        .host_strobe_en (host_strobe_en),
        .mem_read_en    (mem_read_en),
        .deser_run      (deser_run),
        .cal_start      (cal_start),
        .abort          (step_abort),
        .cal_done       (cal_done),
        .cal_fail       (cal_fail),
        .train_start    (train_start),
        .train_done     (train_done),
        .line_fail      (line_fail),
        .word_valid     (word_valid),
        .line_align     (line_align),
        .line_checking  (line_checking),
        .swap           (swap),
        .line_locked    (line_locked),
        .line_clean     (line_clean),
        .ready          (ready),
        .status         (status)
    );

    assign deser_rst_n = deser_run && !train_deser_rst;

    // OFFSET CALIBRATION
    offset_cal u_cal (
        .clk        (clk),
        .rst_n      (core_rst_n),
        .start      (cal_start),
        .abort      (step_abort),
        .votes      (cal_votes),
        .settle     (cal_settle),
        .word_valid (word_valid),
        .word       (word),
        .busy       (cal_busy),
        .done       (cal_done),
        .trim       (cal_trim),
        .fail       (cal_fail)
    );

    assign trim = (force_codes && !cal_busy) ? force_trim : cal_trim;

    // EYE TRAINING
    eye_train u_train (
        .clk          (clk),
        .rst_n        (core_rst_n),
        .start        (train_start),
        .abort        (step_abort),
        .fine_step    (fine_step),
        .settle       (train_settle),
        .words        (train_words),
        .word_valid   (word_valid),
        .word         (word),
        .force_codes  (force_codes),
        .force_vref   (force_vref),
        .force_coarse (force_coarse),
        .force_fine   (force_fine),
        .busy         (train_busy),
        .done         (train_done),
        .vref         (vref_code),
        .coarse       (coarse),
        .fine         (fine),
        .deser_rst    (train_deser_rst),
        .line_fail    (line_fail)
    );

    // LINE CHECKERS
    // After alignment they free-run, so a slip of one UI is counted as errors.
    for (genvar l = 0; l < LINES; l++) begin : g_line
        logic [15:0] received, ordered;

        assign received = word[16*l +: 16];
        assign ordered  = !line_checking ? 16'd0
                        : !swap[l] ? received
                        : {received[14], received[15], received[12], received[13], received[10], received[11],
                           received[8], received[9], received[6], received[7], received[4], received[5],
                           received[2], received[3], received[0], received[1]};

        prbs7_chk #(.WIDTH(16)) u_chk (
            .clk    (clk),
            .rst_n  (core_rst_n),
            .align  (line_align || chk_align),
            .valid  (word_valid && line_checking),
            .data   (ordered),
            .locked (line_locked[l]),
            .bits   (line_bits[32*l +: 32]),
            .errors (line_errors[32*l +: 32])
        );

        assign line_clean[l] = line_errors[32*l +: 32] == 32'd0 && line_bits[32*l +: 32] != 32'd0;
    end

    // WRITE PATH: PRBS7 PER DQ LINE, DBI OVER EACH UI, 16:8 SERIALISER
    // The write pattern runs once the read side is trained and holds still during bring-up.
    logic [127:0] write_data;
    logic [143:0] write_line;

    for (genvar l = 0; l < 8; l++) begin : g_write_gen
        prbs7_gen #(.WIDTH(16)) u_gen (
            .clk   (clk),
            .rst_n (core_rst_n),
            .en    (ready),
            .seed  (WRITE_SEEDS[7*l +: 7]),
            .data  (write_data[16*l +: 16])
        );
    end

    // Byte u of a word is bit u of every DQ line.
    logic [127:0] sent_bytes;

    for (genvar ui = 0; ui < 16; ui++) begin : g_write_dbi
        dbi_enc u_enc (
            .data  ({write_data[112 + ui], write_data[96 + ui], write_data[80 + ui], write_data[64 + ui],
                     write_data[48 + ui], write_data[32 + ui], write_data[16 + ui], write_data[ui]}),
            .dq    (sent_bytes[8*ui +: 8]),
            .dbi_n (write_line[128 + ui])
        );

        for (genvar l = 0; l < 8; l++) begin : g_line_bit
            assign write_line[16*l + ui] = sent_bytes[8*ui + l];
        end
    end

    ser16to8 #(.LINES(LINES)) u_ser (
        .clk      (clk),
        .rst_n    (core_rst_n),
        .word     (write_line),
        .clk200   (clk200),
        .rst200_n (write_rst_n),
        .byte_out (wr_word)
    );

endmodule
