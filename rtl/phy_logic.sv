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

    // Write seeds of the eight DQ lines
    localparam logic [55:0] WRITE_SEEDS = {7'h2D, 7'h66, 7'h1B, 7'h55, 7'h39, 7'h4E, 7'h13, 7'h7F};

    // RESET SYNCHRONISERS
    logic core_rst_n;
    logic write_rst_n;

    reset_sync u_core_reset  (.clk(clk),    .rst_n(rst_n), .rst_out_n(core_rst_n));
    reset_sync u_write_reset (.clk(clk200), .rst_n(rst_n), .rst_out_n(write_rst_n));

    // REGISTERS
    logic         start;
    logic         skip_dll, skip_cal, skip_align, skip_train;
    logic         chk_align;
    logic [15:0]  dll_timeout;
    logic [3:0]   fine_step;
    logic [7:0]   train_settle, train_words;
    logic [7:0]   cal_votes, cal_settle;
    logic         cal_busy, train_busy;
    logic         load_vref;
    logic [8:0]   load_line;
    logic [17:0]  load_trim;
    logic         fifo_overflow, fifo_underflow;
    logic [17:0]  cal_fail;
    logic [17:0]  line_locked, line_failed;
    logic [31:0]  line_bits;
    logic [143:0] line_errors;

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
        .chk_align      (chk_align),
        .dll_timeout    (dll_timeout),
        .fine_step      (fine_step),
        .train_settle   (train_settle),
        .train_words    (train_words),
        .cal_votes      (cal_votes),
        .cal_settle     (cal_settle),
        .codes_busy     (cal_busy || train_busy),
        .load_vref      (load_vref),
        .load_line      (load_line),
        .load_trim      (load_trim),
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
    // The writer is held in reset with the deserialisers and while no strobe runs, because rdclk then stops.
    logic [143:0] word;
    logic         word_valid;
    logic         fifo_run;

    rd_fifo u_fifo (
        .wclk      (rdclk),
        .wrst_n    (fifo_run),
        .wdata     (rdq),
        .rclk      (clk),
        .rrst_n    (core_rst_n),
        .rdata     (word),
        .rvalid    (word_valid),
        .overflow  (fifo_overflow),
        .underflow (fifo_underflow)
    );

    // DLL ARM
    // Held low: the bring-up restarts the DLL from the clamp with dll_start alone, and arm, which lifts the
    // PFD's start mask, is only right for a restart near lock.
    assign dll_arm = 1'b0;

    // SEQUENCER
    logic        cal_start, cal_done;
    logic        step_abort;
    logic        train_start, train_done, train_progress, train_deser_rst;
    logic        line_align;
    logic        line_checking;
    logic [8:0]  line_clean;

    phy_seq u_seq (
        .clk             (clk),
        .rst_n           (core_rst_n),
        .start           (start),
        .skip_dll        (skip_dll),
        .skip_cal        (skip_cal),
        .skip_align      (skip_align),
        .skip_train      (skip_train),
        .dll_timeout     (dll_timeout),
        .settle          (train_settle),
        .words           (train_words),
        .dll_lock        (dll_lock),
        .dll_start       (dll_start),
        .cal_en          (cal_en),
        .host_strobe_en  (host_strobe_en),
        .mem_read_en     (mem_read_en),
        .deser_rst_n     (deser_rst_n),
        .fifo_run        (fifo_run),
        .cal_start       (cal_start),
        .abort           (step_abort),
        .cal_done        (cal_done),
        .cal_fail        (cal_fail),
        .train_start     (train_start),
        .train_done      (train_done),
        .train_progress  (train_progress),
        .train_deser_rst (train_deser_rst),
        .line_fail       (line_fail),
        .word_valid      (word_valid),
        .line_align      (line_align),
        .line_checking   (line_checking),
        .line_clean      (line_clean),
        .ready           (ready),
        .status          (status)
    );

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
        .load       (load_trim),
        .load_code  (reg_wdata[5:0]),
        .busy       (cal_busy),
        .done       (cal_done),
        .trim       (trim),
        .fail       (cal_fail)
    );

    // EYE TRAINING
    logic train_align, train_checking;

    eye_train u_train (
        .clk        (clk),
        .rst_n      (core_rst_n),
        .start      (train_start),
        .abort      (step_abort),
        .fine_step  (fine_step),
        .settle     (train_settle),
        .words      (train_words),
        .word_valid (word_valid),
        .chk_locked (line_locked),
        .chk_failed (line_failed),
        .chk_align  (train_align),
        .chk_run    (train_checking),
        .load_vref  (load_vref),
        .load_line  (load_line),
        .load_data  (reg_wdata[8:0]),
        .busy       (train_busy),
        .done       (train_done),
        .progress   (train_progress),
        .vref       (vref_code),
        .coarse     (coarse),
        .fine       (fine),
        .deser_rst  (train_deser_rst),
        .line_fail  (line_fail)
    );

    // LINE CHECKERS
    // Training and word alignment share them. After alignment they free-run, so a slip of one UI is
    // counted as errors.
    logic checker_align, checker_valid;

    assign checker_align = train_align || line_align || chk_align;
    assign checker_valid = word_valid && (train_checking || line_checking);

    for (genvar l = 0; l < LINES; l++) begin : g_line
        prbs7_chk u_chk (
            .clk    (clk),
            .rst_n  (core_rst_n),
            .align  (checker_align),
            .valid  (checker_valid),
            .data   (word[16*l +: 16]),
            .locked (line_locked[2*l +: 2]),
            .failed (line_failed[2*l +: 2]),
            .errors (line_errors[16*l +: 16])
        );

        assign line_clean[l] = line_locked[2*l +: 2] == 2'b11 && line_failed[2*l +: 2] == 2'b00;
    end

    // Bits compared on each line since the checkers last aligned, counted in words and saturating
    logic [27:0] line_words;

    assign line_bits = {line_words, 4'd0};

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n)
            line_words <= '0;
        else if (checker_align)
            line_words <= '0;
        else if (checker_valid && line_words != '1)
            line_words <= line_words + 28'd1;
    end

    // WRITE PATH: PRBS7 PER DQ LINE INTO THE SERIALISER
    // The pattern runs once the read side is trained and holds still during bring-up.
    logic [127:0] write_data;

    for (genvar l = 0; l < 8; l++) begin : g_write
        prbs7_gen #(.WIDTH(16)) u_gen (
            .clk   (clk),
            .rst_n (core_rst_n),
            .en    (ready),
            .seed  (WRITE_SEEDS[7*l +: 7]),
            .data  (write_data[16*l +: 16])
        );
    end

    ser16to8 u_ser (
        .clk      (clk),
        .rst_n    (core_rst_n),
        .word     (write_data),
        .clk200   (clk200),
        .rst200_n (write_rst_n),
        .byte_out (wr_word)
    );

endmodule
