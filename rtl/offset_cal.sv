// Offset calibration of the eighteen slicers by bisection of their trim codes in place.
module offset_cal (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic         abort,
    input  logic [7:0]   votes,
    input  logic [7:0]   settle,
    input  logic         word_valid,
    input  logic [143:0] word,
    input  logic [17:0]  load,
    input  logic [5:0]   load_code,
    output logic         busy,
    output logic         done,
    output logic [107:0] trim,
    output logic [17:0]  fail
);

    localparam int SLICERS = 18;
    localparam logic [5:0] TRIM_ZERO = 6'd32;

    typedef enum logic [1:0] {
        IDLE, SETTLE, VOTE
    } state_t;

    // Steps: code 0, code 63, then the six trials from bit 5 down to bit 0.
    localparam logic [2:0] LOW_END   = 3'd0;
    localparam logic [2:0] HIGH_END  = 3'd1;
    localparam logic [2:0] LAST_STEP = 3'd7;

    state_t      state;
    logic [2:0]  step;
    logic [7:0]  count;                   // settle cycles, then words of the vote
    logic [2:0]  tally [SLICERS];         // signed, saturating at -4 and +3
    logic [2:0]  tally_next [SLICERS];
    logic [SLICERS-1:0] majority;
    logic [5:0]  trial;                   // bit decided by this vote, none at the two end checks
    logic [5:0]  kept [SLICERS];
    logic        last_word;

    assign busy      = state != IDLE;
    assign last_word = word_valid && {1'b0, count} + 9'd1 >= {1'b0, (votes == 8'd0) ? 8'd1 : votes};

    // VOTE OF EACH SLICER
    // Each word moves the tally one step towards the slicer's first bit in it (bit 0 of a line's word from
    // its R slicer, bit 1 from its F slicer).
    for (genvar s = 0; s < SLICERS; s++) begin : g_slicer
        logic up, down;

        assign up   = word[16*(s/2) + (s%2)] && tally[s] != 3'b011;
        assign down = !word[16*(s/2) + (s%2)] && tally[s] != 3'b100;

        assign tally_next[s] = up ? tally[s] + 3'd1 : down ? tally[s] - 3'd1 : tally[s];
        assign majority[s]   = !tally_next[s][2] && tally_next[s] != 3'd0;

        assign kept[s] = majority[s] ? trim[6*s +: 6] : trim[6*s +: 6] & ~trial;
    end

    assign trial = 6'h20 >> (step - 3'd2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            step  <= '0;
            count <= '0;
            done  <= 1'b0;
            fail  <= '0;
            for (int s = 0; s < SLICERS; s++) begin
                tally[s]       <= '0;
                trim[6*s +: 6] <= TRIM_ZERO;
            end
        end else begin
            done <= 1'b0;

            if (start) begin
                state <= SETTLE;
                step  <= LOW_END;
                count <= '0;
                fail  <= '0;
                for (int s = 0; s < SLICERS; s++)
                    trim[6*s +: 6] <= 6'd0;
            end else if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: begin
                        for (int s = 0; s < SLICERS; s++)
                            if (load[s])
                                trim[6*s +: 6] <= load_code;
                    end

                    SETTLE: begin
                        count <= count + 8'd1;
                        if (count >= settle) begin
                            state <= VOTE;
                            count <= '0;
                            for (int s = 0; s < SLICERS; s++)
                                tally[s] <= '0;
                        end
                    end

                    // A majority of 1s means the trial code is still below the slicer's flip, so its bit
                    // is kept. Code 0 must read 1 and code 63 must read 0, or the slicer is flagged.
                    VOTE: begin
                        if (word_valid) begin
                            count <= count + 8'd1;
                            for (int s = 0; s < SLICERS; s++)
                                tally[s] <= tally_next[s];
                        end
                        if (last_word) begin
                            state <= SETTLE;
                            count <= '0;
                            step  <= step + 3'd1;
                            for (int s = 0; s < SLICERS; s++) begin
                                case (step)
                                    LOW_END: begin
                                        fail[s]        <= !majority[s];
                                        trim[6*s +: 6] <= 6'd63;
                                    end
                                    HIGH_END: begin
                                        fail[s]        <= fail[s] || majority[s];
                                        trim[6*s +: 6] <= TRIM_ZERO;
                                    end
                                    default: trim[6*s +: 6] <= kept[s] | (trial >> 1);
                                endcase
                            end
                            if (step == LAST_STEP) begin
                                state <= IDLE;
                                done  <= 1'b1;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
