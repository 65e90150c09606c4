// Offset calibration of the eighteen slicers by bisection of their trim codes.
module offset_cal (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic         abort,       // back to idle, trims held
    input  logic [7:0]   votes,       // words in each majority vote
    input  logic [7:0]   settle,      // cycles after each trim change
    input  logic         word_valid,
    input  logic [143:0] word,
    output logic         busy,
    output logic         done,
    output logic [107:0] trim,
    output logic [17:0]  fail
);

    localparam int SLICERS = 18;
    localparam logic [5:0] TRIM_ZERO = 6'd32;

    typedef enum logic [2:0] {
        IDLE, SETTLE, VOTE, DECIDE
    } state_t;

    typedef enum logic [1:0] {
        BISECT, LOW_END, HIGH_END
    } pass_t;

    state_t      state;
    pass_t       pass;
    logic [2:0]  bit_index;
    logic [7:0]  wait_count;
    logic [7:0]  word_count;
    logic [7:0]  vote_words;
    logic [10:0] ones [SLICERS];
    logic [5:0]  result [SLICERS];
    logic [SLICERS-1:0] low_out;
    logic [SLICERS-1:0] majority;

    assign vote_words = (votes == 8'd0) ? 8'd1 : votes;

    // MAJORITY OF EACH SLICER
    // Bit 2k of a line's word comes from its R slicer, bit 2k+1 from its F slicer.
    always_comb begin
        for (int s = 0; s < SLICERS; s++)
            majority[s] = ones[s] > {vote_words, 2'b00};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            pass       <= BISECT;
            bit_index  <= '0;
            wait_count <= '0;
            word_count <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
            fail       <= '0;
            low_out    <= '0;
            for (int s = 0; s < SLICERS; s++) begin
                ones[s]         <= '0;
                result[s]       <= '0;
                trim[6*s +: 6]  <= TRIM_ZERO;
            end
        end else begin
            done <= 1'b0;

            if (start) begin
                state      <= SETTLE;
                pass       <= BISECT;
                bit_index  <= 3'd5;
                wait_count <= '0;
                busy       <= 1'b1;
                fail       <= '0;
                for (int s = 0; s < SLICERS; s++) begin
                    result[s]      <= '0;
                    trim[6*s +: 6] <= TRIM_ZERO;
                end
            end else if (abort) begin
                state <= IDLE;
                busy  <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;

                    SETTLE: begin
                        wait_count <= wait_count + 8'd1;
                        if (wait_count >= settle) begin
                            state      <= VOTE;
                            word_count <= '0;
                            for (int s = 0; s < SLICERS; s++)
                                ones[s] <= '0;
                        end
                    end

                    VOTE: begin
                        if (word_valid) begin
                            for (int s = 0; s < SLICERS; s++) begin
                                logic [3:0] count;
                                count = '0;
                                for (int k = 0; k < 8; k++)
                                    count = count + 4'(word[16*(s/2) + 2*k + (s%2)]);
                                ones[s] <= ones[s] + 11'(count);
                            end
                            word_count <= word_count + 8'd1;
                            if (word_count + 8'd1 >= vote_words)
                                state <= DECIDE;
                        end
                    end

                    // A 1 means the trial code is still below the slicer's flip, so its bit is kept.
                    DECIDE: begin
                        wait_count <= '0;
                        state      <= SETTLE;
                        case (pass)
                            BISECT: begin
                                for (int s = 0; s < SLICERS; s++) begin
                                    logic [5:0] kept;
                                    kept = majority[s] ? trim[6*s +: 6] : result[s];
                                    result[s] <= kept;
                                    if (bit_index == 3'd0)
                                        trim[6*s +: 6] <= 6'd0;
                                    else
                                        trim[6*s +: 6] <= kept | (6'd1 << (bit_index - 3'd1));
                                end
                                if (bit_index == 3'd0)
                                    pass <= LOW_END;
                                else
                                    bit_index <= bit_index - 3'd1;
                            end

                            LOW_END: begin
                                low_out <= majority;
                                pass    <= HIGH_END;
                                for (int s = 0; s < SLICERS; s++)
                                    trim[6*s +: 6] <= 6'd63;
                            end

                            // A working slicer reads 1 at code 0 and 0 at code 63. Any other pair means it
                            // is stuck or trims the wrong way.
                            default: begin
                                fail  <= ~(low_out & ~majority);
                                state <= IDLE;
                                busy  <= 1'b0;
                                done  <= 1'b1;
                                for (int s = 0; s < SLICERS; s++)
                                    trim[6*s +: 6] <= result[s];
                            end
                        endcase
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
