// Bring-up sequencer: DLL lock, offset calibration, training, word alignment, ready.
module phy_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        skip_dll,
    input  logic        skip_cal,
    input  logic        skip_align,
    input  logic        skip_train,
    input  logic [15:0] dll_timeout,
    input  logic [7:0]  settle,
    input  logic [7:0]  words,
    input  logic        dll_lock,          // asynchronous
    output logic        dll_start,
    output logic        cal_en,
    output logic        host_strobe_en,
    output logic        mem_read_en,
    output logic        deser_rst_n,
    output logic        fifo_run,          // the read FIFO's writer out of reset: deserialisers running, a strobe on
    output logic        cal_start,
    output logic        abort,             // ends calibration or training after a time-out
    input  logic        cal_done,
    input  logic [17:0] cal_fail,
    output logic        train_start,
    input  logic        train_done,
    input  logic        train_progress,    // a training point measured or a VREF step made
    input  logic        train_deser_rst,
    input  logic [8:0]  line_fail,
    input  logic        word_valid,
    output logic        line_align,
    output logic        line_checking,
    input  logic [8:0]  line_clean,        // both halves of the line's checker locked and without error
    output logic        ready,
    output logic [3:0]  status
);

    localparam int START_CYCLES = 16;
    localparam int ALIGN_WORDS  = 4;

    // Step time-outs, far beyond the longest step at the largest register settings; they end a step whose
    // words never arrive (a stopped rdclk) rather than time its normal run. Training restarts its count at
    // every point and VREF step, so its limit holds for one point.
    localparam logic [15:0] CAL_LIMIT   = 16'd8191;
    localparam logic [15:0] TRAIN_LIMIT = 16'd4095;
    localparam logic [15:0] ALIGN_LIMIT = 16'd4095;

    localparam logic [3:0] STATUS_BUSY      = 4'd0;
    localparam logic [3:0] STATUS_TRAINED   = 4'd1;
    localparam logic [3:0] STATUS_DLL       = 4'd2;
    localparam logic [3:0] STATUS_CAL       = 4'd3;
    localparam logic [3:0] STATUS_EYE       = 4'd4;
    localparam logic [3:0] STATUS_ALIGNMENT = 4'd5;

    typedef enum logic [3:0] {
        S_IDLE, S_START, S_LOCK, S_CAL_SETUP, S_CAL, S_CAL_END, S_TRAIN,
        S_ALIGN_SETTLE, S_ALIGN, S_ALIGN_COUNT, S_ALIGN_CHECK, S_READY, S_FAIL
    } state_t;

    state_t      state;
    logic [7:0]  count;
    logic [15:0] step_cycles;            // cycles in the step, also the lock wait
    logic [1:0]  lock_sync;
    logic [7:0]  count_words;
    logic        deser_run;

    assign count_words = (words == 8'd0) ? 8'd1 : words;

    // The line checkers run from word alignment onwards.
    assign line_checking = state == S_ALIGN || state == S_ALIGN_COUNT || state == S_ALIGN_CHECK || state == S_READY;

    // LOCK SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lock_sync <= '0;
        else
            lock_sync <= {lock_sync[0], dll_lock};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= S_IDLE;
            count          <= '0;
            step_cycles    <= '0;
            dll_start      <= 1'b1;
            cal_en         <= 1'b0;
            host_strobe_en <= 1'b0;
            mem_read_en    <= 1'b0;
            deser_run      <= 1'b0;
            deser_rst_n    <= 1'b0;
            cal_start      <= 1'b0;
            train_start    <= 1'b0;
            abort          <= 1'b0;
            line_align     <= 1'b0;
            ready          <= 1'b0;
            status         <= STATUS_BUSY;
            fifo_run       <= 1'b0;
        end else begin
            cal_start   <= 1'b0;
            train_start <= 1'b0;
            abort       <= 1'b0;
            step_cycles <= (step_cycles == '1) ? step_cycles : step_cycles + 16'd1;
            deser_rst_n <= deser_run && !train_deser_rst;
            fifo_run    <= deser_run && !train_deser_rst && (host_strobe_en || mem_read_en);

            if (start) begin
                // DLL START: vctrl clamped
                state          <= S_START;
                count          <= '0;
                dll_start      <= 1'b1;
                cal_en         <= 1'b0;
                host_strobe_en <= 1'b0;
                mem_read_en    <= 1'b0;
                deser_run      <= 1'b0;
                fifo_run       <= 1'b0;
                line_align     <= 1'b0;
                ready          <= 1'b0;
                status         <= STATUS_BUSY;
            end else begin
                if ((state == S_ALIGN_SETTLE || state == S_ALIGN || state == S_ALIGN_COUNT)
                    && step_cycles >= ALIGN_LIMIT) begin
                    line_align <= 1'b0;
                    status     <= STATUS_ALIGNMENT;
                    state      <= S_FAIL;
                end else case (state)
                    S_IDLE: ;

                    // start alone releases the PFD. arm lifts its start mask, which is only right near lock,
                    // and arm still high as start falls makes the loop run the wrong way from the clamp.
                    S_START: begin
                        count <= count + 8'd1;
                        if (count == 8'(START_CYCLES - 1)) begin
                            dll_start   <= 1'b0;
                            count       <= '0;
                            step_cycles <= '0;
                            state       <= S_LOCK;
                        end
                    end

                    // LOCK WAIT WITH TIME-OUT
                    S_LOCK: begin
                        if (lock_sync[1] || skip_dll) begin
                            host_strobe_en <= 1'b1;
                            deser_run      <= 1'b1;
                            count          <= '0;
                            state          <= S_CAL_SETUP;
                        end else if (step_cycles >= dll_timeout) begin
                            status <= STATUS_DLL;
                            state  <= S_FAIL;
                        end
                    end

                    // OFFSET CALIBRATION
                    // The memory's drivers stay off and the host's own strobe clocks the slicers, with their
                    // inputs shorted to VREF. cal_en rises a cycle after the strobe and falls a cycle before it.
                    S_CAL_SETUP: begin
                        if (skip_cal) begin
                            state <= S_CAL_END;
                        end else begin
                            cal_en      <= 1'b1;
                            cal_start   <= 1'b1;
                            step_cycles <= '0;
                            state       <= S_CAL;
                        end
                    end

                    S_CAL: begin
                        if (!cal_done && step_cycles >= CAL_LIMIT) begin
                            abort          <= 1'b1;
                            cal_en         <= 1'b0;
                            host_strobe_en <= 1'b0;
                            fifo_run       <= 1'b0;
                            status         <= STATUS_CAL;
                            state          <= S_FAIL;
                        end else if (cal_done) begin
                            cal_en <= 1'b0;
                            if (cal_fail != '0) begin
                                host_strobe_en <= 1'b0;
                                fifo_run       <= 1'b0;
                                status         <= STATUS_CAL;
                                state          <= S_FAIL;
                            end else begin
                                state <= S_CAL_END;
                            end
                        end
                    end

                    S_CAL_END: begin
                        host_strobe_en <= 1'b0;
                        mem_read_en    <= 1'b1;
                        if (skip_train && skip_align) begin
                            state <= S_READY;
                        end else if (skip_train) begin
                            state <= S_ALIGN_SETTLE;
                        end else begin
                            train_start <= 1'b1;
                            state       <= S_TRAIN;
                        end
                        count       <= '0;
                        step_cycles <= '0;
                    end

                    // TRAINING
                    S_TRAIN: begin
                        if (train_progress)
                            step_cycles <= '0;
                        if (!train_done && step_cycles >= TRAIN_LIMIT) begin
                            abort  <= 1'b1;
                            status <= STATUS_EYE;
                            state  <= S_FAIL;
                        end else if (train_done) begin
                            count <= '0;
                            if (line_fail != '0) begin
                                status <= STATUS_EYE;
                                state  <= S_FAIL;
                            end else if (skip_align) begin
                                state <= S_READY;
                            end else begin
                                step_cycles <= '0;
                                state       <= S_ALIGN_SETTLE;
                            end
                        end
                    end

                    // WORD ALIGNMENT
                    // Each half of a line's checker seeds on its own slicer's bits, so the order of the pair
                    // does not matter and one try decides.
                    S_ALIGN_SETTLE: begin
                        count <= count + 8'd1;
                        if (count >= settle) begin
                            line_align <= 1'b1;
                            count      <= '0;
                            state      <= S_ALIGN;
                        end
                    end

                    S_ALIGN: begin
                        if (word_valid) begin
                            count <= count + 8'd1;
                            if (count == 8'(ALIGN_WORDS - 1)) begin
                                line_align <= 1'b0;
                                count      <= '0;
                                state      <= S_ALIGN_COUNT;
                            end
                        end
                    end

                    S_ALIGN_COUNT: begin
                        if (word_valid) begin
                            count <= count + 8'd1;
                            if ({1'b0, count} + 9'd1 >= {1'b0, count_words})
                                state <= S_ALIGN_CHECK;
                        end
                    end

                    S_ALIGN_CHECK: begin
                        count <= '0;
                        if (line_clean == '1) begin
                            state <= S_READY;
                        end else begin
                            status <= STATUS_ALIGNMENT;
                            state  <= S_FAIL;
                        end
                    end

                    S_READY: begin
                        ready  <= 1'b1;
                        status <= STATUS_TRAINED;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
