// Read eye training of the nine lines, modulo one UI, on the slicers' own PRBS7 bits.
module eye_train (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic         abort,        // back to idle, codes held
    input  logic [3:0]   fine_step,
    input  logic [7:0]   settle,       // cycles after a code change before words count
    input  logic [7:0]   words,        // words compared at each point
    input  logic         word_valid,
    input  logic [143:0] word,
    input  logic         force_codes,
    input  logic [6:0]   force_vref,
    input  logic [8:0]   force_coarse,
    input  logic [62:0]  force_fine,
    output logic         busy,
    output logic         done,
    output logic [6:0]   vref,
    output logic [8:0]   coarse,
    output logic [62:0]  fine,
    output logic         deser_rst,
    output logic [8:0]   line_fail
);

    localparam int LINES   = 9;
    localparam int SLICERS = 18;
    localparam logic [6:0] VREF_MID  = 7'd64;
    localparam logic [6:0] FINE_LAST = 7'd127;
    localparam logic [6:0] EDGE_REACH = 7'd32;     // farthest an edge is sought from the band's middle
    localparam logic [23:0] PASS_OFFSETS = {3'd7, 3'd3, 3'd5, 3'd1, 3'd6, 3'd2, 3'd4, 3'd0};  // scan pass p at [3p+2:3p]
    localparam int ALIGN_WORDS  = 4;
    localparam int RESET_CYCLES = 3;

    typedef enum logic [2:0] {
        M_IDLE, M_SETTLE, M_ALIGN, M_COUNT, M_LATCH
    } meas_t;

    meas_t meas_state;

    // PER-SLICER CHECKERS
    // Every other bit of a PRBS7 stream is again that PRBS7 stream, so each slicer is checked on its own
    // and training does not depend on the word alignment or on which slicer of a pair samples first.
    logic                   meas_align;
    logic [SLICERS-1:0]     chk_locked;
    logic [SLICERS-1:0]     chk_errors;            // sticky: any error since the last align
    logic [8*SLICERS-1:0]   slicer_word;

    // The checkers see words only inside a measurement, so they hold still between points.
    logic checking;

    assign checking = meas_state == M_ALIGN || meas_state == M_COUNT;

    for (genvar s = 0; s < SLICERS; s++) begin : g_slicer
        localparam int B = 16*(s/2) + s%2;

        assign slicer_word[8*s +: 8] = checking ? {word[B+14], word[B+12], word[B+10], word[B+8],
                                                   word[B+6], word[B+4], word[B+2], word[B]} : 8'd0;

        prbs7_chk #(.WIDTH(8), .COUNT(1)) u_chk (
            .clk    (clk),
            .rst_n  (rst_n),
            .align  (meas_align),
            .valid  (word_valid && checking),
            .data   (slicer_word[8*s +: 8]),
            .locked (chk_locked[s]),
            .bits   (),
            .errors (chk_errors[s])
        );
    end

    // MEASUREMENT OF ONE POINT
    logic               meas_req;
    logic               meas_done;
    logic [7:0]         meas_count;
    logic [SLICERS-1:0] meas_pass;
    logic [7:0]         count_words;

    assign count_words = (words == 8'd0) ? 8'd1 : words;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meas_state <= M_IDLE;
            meas_align <= 1'b0;
            meas_done  <= 1'b0;
            meas_count <= '0;
            meas_pass  <= '0;
        end else if (abort) begin
            meas_state <= M_IDLE;
            meas_align <= 1'b0;
            meas_done  <= 1'b0;
        end else begin
            meas_done <= 1'b0;
            case (meas_state)
                M_IDLE: begin
                    if (meas_req) begin
                        meas_state <= M_SETTLE;
                        meas_count <= '0;
                    end
                end

                M_SETTLE: begin
                    meas_count <= meas_count + 8'd1;
                    if (meas_count >= settle) begin
                        meas_state <= M_ALIGN;
                        meas_align <= 1'b1;
                        meas_count <= '0;
                    end
                end

                M_ALIGN: begin
                    if (word_valid) begin
                        meas_count <= meas_count + 8'd1;
                        if (meas_count == 8'(ALIGN_WORDS - 1)) begin
                            meas_state <= M_COUNT;
                            meas_align <= 1'b0;
                            meas_count <= '0;
                        end
                    end
                end

                M_COUNT: begin
                    if (word_valid) begin
                        meas_count <= meas_count + 8'd1;
                        if (meas_count + 8'd1 >= count_words)
                            meas_state <= M_LATCH;
                    end
                end

                default: begin
                    for (int s = 0; s < SLICERS; s++)
                        meas_pass[s] <= chk_locked[s] && !chk_errors[s];
                    meas_done  <= 1'b1;
                    meas_state <= M_IDLE;
                end
            endcase
        end
    end

    // FINE CODE WALKER
    // Fine codes move by at most the step size, and only on every fourth cycle.
    logic [6:0] fine_target [LINES];
    logic [1:0] tick;
    logic [3:0] step_max;
    logic       arrived;

    assign step_max = (fine_step == 4'd0) ? 4'd1 : (fine_step > 4'd8) ? 4'd8 : fine_step;

    always_comb begin
        arrived = 1'b1;
        for (int l = 0; l < LINES; l++)
            if (fine[7*l +: 7] != fine_target[l])
                arrived = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick <= '0;
            fine <= '0;
        end else begin
            tick <= tick + 2'd1;
            if (tick == 2'd0) begin
                for (int l = 0; l < LINES; l++) begin
                    logic [6:0] now;
                    now = fine[7*l +: 7];
                    if (fine_target[l] > now)
                        fine[7*l +: 7] <= (fine_target[l] - now > 7'(step_max)) ? now + 7'(step_max) : fine_target[l];
                    else if (fine_target[l] < now)
                        fine[7*l +: 7] <= (now - fine_target[l] > 7'(step_max)) ? now - 7'(step_max) : fine_target[l];
                end
            end
        end
    end

    // TRAINING SEQUENCE
    typedef enum logic [3:0] {
        T_IDLE, T_POINT, T_WALK, T_MEASURE, T_PROCESS, T_NEXT, T_SELECT, T_CODES,
        T_RESET, T_COARSE, T_RELEASE, T_VREF, T_EDGE, T_FINISH
    } train_t;

    typedef enum logic [2:0] {
        P_SCAN, P_VMID, P_VUP, P_VDOWN, P_EDGES, P_VERIFY
    } phase_t;

    typedef enum logic [1:0] {
        D_NONE, D_PASS, D_BAND, D_WHOLE
    } detect_t;

    train_t     state;
    train_t     after_codes;
    phase_t     phase;
    logic       scan_coarse;             // coarse setting of the scan in progress
    logic       scan_second;             // the pass has done its first coarse setting
    logic [2:0] scan_pass;
    logic [2:0] scan_offset;
    logic [6:0] point;
    logic [2:0] wait_count;
    logic [8:0] coarse_next;
    logic [8:0] good;                    // lines still in training
    logic [8:0] side;                    // coarse setting that holds each line's band
    logic [7:0] pass_bound;
    logic [7:0] fail_bound;
    logic [6:0] vref_top;

    // Band search of each slicer: passing, failing, passing again.
    detect_t    detect [SLICERS];
    logic [6:0] last_pass [SLICERS];
    logic [6:0] band_first [SLICERS];
    logic [6:0] last_fail [SLICERS];

    // Scan result of each slicer at each coarse setting: last pass before the band, first and last fail,
    // first pass after it.
    logic       whole [SLICERS][2];
    logic [6:0] pass_before [SLICERS][2];
    logic [6:0] first_fail [SLICERS][2];
    logic [6:0] final_fail [SLICERS][2];
    logic [6:0] pass_after [SLICERS][2];

    // Edges at the centred VREF, found by bisection of each slicer's edges in turn (R left, F left,
    // R right, F right) between the band's middle and a code EDGE_REACH away.
    logic [6:0] edge_left [SLICERS];
    logic [6:0] edge_right [SLICERS];
    logic [1:0] edge_turn;               // bit 0 the slicer, bit 1 the right edge
    logic [6:0] bracket_low [LINES];
    logic [6:0] bracket_high [LINES];

    logic [SLICERS-1:0] good_slicers;
    logic               vref_pass;
    logic [8:0]         open_interval;
    logic [8:0]         resolved;
    logic [2:0]         next_pass;
    logic               passes_left;

    always_comb begin
        for (int s = 0; s < SLICERS; s++)
            good_slicers[s] = good[s/2];
        vref_pass = (meas_pass & good_slicers) == good_slicers;

        for (int l = 0; l < LINES; l++) begin
            open_interval[l] = good[l] && bracket_high[l] - bracket_low[l] > 7'd1;
            resolved[l]      = (whole[2*l][0] && whole[2*l+1][0]) || (whole[2*l][1] && whole[2*l+1][1]);
        end

        // Scan passes start at offsets 0, 4, 2, 6, 1, 5, 3, 7 within the step, skipping those beyond it.
        next_pass   = scan_pass;
        passes_left = 1'b0;
        for (int p = 7; p >= 1; p--) begin
            if (3'(p) > scan_pass && 4'(PASS_OFFSETS[3*p +: 3]) < step_max) begin
                next_pass   = 3'(p);
                passes_left = 1'b1;
            end
        end
        scan_offset = PASS_OFFSETS[3*scan_pass +: 3];
    end

    function automatic logic [6:0] middle(input logic [6:0] first, input logic [6:0] last);
        logic [7:0] sum;
        sum = {1'b0, first} + {1'b0, last};
        return sum[7:1];
    endfunction

    // Middle of a slicer's band from the scan: halfway between the middles of its two brackets.
    function automatic logic [6:0] estimate(input int s, input int c);
        return middle(middle(pass_before[s][c], first_fail[s][c]), middle(final_fail[s][c], pass_after[s][c]));
    endfunction

    // Lines of the set whose two slicers both passed
    function automatic logic [8:0] both_passing(input logic [8:0] lines, input logic [SLICERS-1:0] pass);
        logic [8:0] kept;
        kept = lines;
        for (int l = 0; l < LINES; l++)
            if (!(pass[2*l] && pass[2*l+1]))
                kept[l] = 1'b0;
        return kept;
    endfunction

    function automatic logic [6:0] add_clip(input logic [6:0] code, input logic [6:0] delta);
        logic [7:0] sum;
        sum = {1'b0, code} + {1'b0, delta};
        return sum[7] ? FINE_LAST : sum[6:0];
    endfunction

    function automatic logic [6:0] sub_clip(input logic [6:0] code, input logic [6:0] delta);
        return (code > delta) ? code - delta : 7'd0;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= T_IDLE;
            after_codes <= T_IDLE;
            phase       <= P_SCAN;
            scan_coarse <= 1'b0;
            scan_second <= 1'b0;
            scan_pass   <= '0;
            point       <= '0;
            wait_count  <= '0;
            coarse_next <= '0;
            coarse      <= '0;
            vref        <= VREF_MID;
            deser_rst   <= 1'b0;
            meas_req    <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            good        <= '0;
            side        <= '0;
            line_fail   <= '0;
            pass_bound  <= '0;
            fail_bound  <= '0;
            vref_top    <= VREF_MID;
            edge_turn   <= '0;
            for (int l = 0; l < LINES; l++) begin
                fine_target[l]  <= '0;
                bracket_low[l]  <= '0;
                bracket_high[l] <= '0;
            end
            for (int s = 0; s < SLICERS; s++) begin
                detect[s]     <= D_NONE;
                last_pass[s]  <= '0;
                band_first[s] <= '0;
                last_fail[s]  <= '0;
                edge_left[s]  <= '0;
                edge_right[s] <= '0;
                for (int c = 0; c < 2; c++) begin
                    whole[s][c]       <= 1'b0;
                    pass_before[s][c] <= '0;
                    first_fail[s][c]  <= '0;
                    final_fail[s][c]  <= '0;
                    pass_after[s][c]  <= '0;
                end
            end
        end else begin
            meas_req <= 1'b0;
            done     <= 1'b0;

            if (start) begin
                // SCAN AT COARSE 0, MID VREF
                state       <= T_CODES;
                after_codes <= T_POINT;
                coarse_next <= '0;
                phase       <= P_SCAN;
                scan_coarse <= 1'b0;
                scan_second <= 1'b0;
                scan_pass   <= '0;
                point       <= '0;
                vref        <= VREF_MID;
                busy        <= 1'b1;
                good        <= '1;
                line_fail   <= '0;
                for (int l = 0; l < LINES; l++)
                    fine_target[l] <= '0;
                for (int s = 0; s < SLICERS; s++) begin
                    detect[s] <= D_NONE;
                    for (int c = 0; c < 2; c++)
                        whole[s][c] <= 1'b0;
                end
            end else if (abort) begin
                state     <= T_IDLE;
                busy      <= 1'b0;
                deser_rst <= 1'b0;
                for (int l = 0; l < LINES; l++)
                    fine_target[l] <= fine[7*l +: 7];
            end else begin
                case (state)
                    // FORCED CODES WHILE IDLE
                    T_IDLE: begin
                        if (force_codes) begin
                            vref <= force_vref;
                            for (int l = 0; l < LINES; l++)
                                fine_target[l] <= force_fine[7*l +: 7];
                            if (force_coarse != coarse) begin
                                coarse_next <= force_coarse;
                                after_codes <= T_IDLE;
                                state       <= T_CODES;
                            end
                        end
                    end

                    // SET THE CODES OF THIS POINT
                    T_POINT: begin
                        for (int l = 0; l < LINES; l++) begin
                            if (phase == P_SCAN) begin
                                logic [13:0] code;
                                code = 14'(point) * 14'(step_max) + 14'(scan_offset);
                                fine_target[l] <= (code >= 14'(FINE_LAST)) ? FINE_LAST : code[6:0];
                            end else if (open_interval[l]) begin
                                fine_target[l] <= middle(bracket_low[l], bracket_high[l]);
                            end
                        end
                        state <= T_WALK;
                    end

                    T_WALK: begin
                        if (arrived) begin
                            meas_req <= 1'b1;
                            state    <= T_MEASURE;
                        end
                    end

                    T_MEASURE: begin
                        if (meas_done)
                            state <= T_PROCESS;
                    end

                    T_PROCESS: begin
                        case (phase)
                            P_SCAN: begin
                                for (int s = 0; s < SLICERS; s++) begin
                                    logic [6:0] x;
                                    x = fine[7*(s/2) +: 7];
                                    case (detect[s])
                                        D_NONE: if (meas_pass[s]) begin
                                            detect[s]    <= D_PASS;
                                            last_pass[s] <= x;
                                        end
                                        D_PASS: if (meas_pass[s]) begin
                                            last_pass[s] <= x;
                                        end else begin
                                            detect[s]     <= D_BAND;
                                            band_first[s] <= x;
                                            last_fail[s]  <= x;
                                        end
                                        D_BAND: if (!meas_pass[s]) begin
                                            last_fail[s] <= x;
                                        end else begin
                                            detect[s] <= D_WHOLE;
                                            if (!whole[s][scan_coarse]) begin
                                                whole[s][scan_coarse]       <= 1'b1;
                                                pass_before[s][scan_coarse] <= last_pass[s];
                                                first_fail[s][scan_coarse]  <= band_first[s];
                                                final_fail[s][scan_coarse]  <= last_fail[s];
                                                pass_after[s][scan_coarse]  <= x;
                                            end
                                        end
                                        default: ;
                                    endcase
                                end
                                state <= T_NEXT;
                            end

                            // Left edge: low passes, high fails. Right edge: low fails, high passes.
                            P_EDGES: begin
                                for (int l = 0; l < LINES; l++) begin
                                    if (open_interval[l]) begin
                                        if (meas_pass[2*l + edge_turn[0]] ^ edge_turn[1])
                                            bracket_low[l] <= fine[7*l +: 7];
                                        else
                                            bracket_high[l] <= fine[7*l +: 7];
                                    end
                                end
                                state <= T_NEXT;
                            end

                            // A line that fails at its centre has no eye there.
                            P_VMID: begin
                                logic [8:0] still;
                                still = both_passing(good, meas_pass);
                                good      <= still;
                                line_fail <= line_fail | (good & ~still);
                                if (still == '0) begin
                                    state <= T_FINISH;
                                end else begin
                                    phase      <= P_VUP;
                                    pass_bound <= 8'(VREF_MID);
                                    fail_bound <= 8'd128;
                                    state      <= T_VREF;
                                end
                            end

                            // VREF bisection, upward then downward; bounds downward are held as code + 1.
                            P_VUP: begin
                                if (vref_pass)
                                    pass_bound <= 8'(vref);
                                else
                                    fail_bound <= 8'(vref);
                                state <= T_VREF;
                            end

                            P_VDOWN: begin
                                if (vref_pass)
                                    pass_bound <= 8'(vref) + 8'd1;
                                else
                                    fail_bound <= 8'(vref) + 8'd1;
                                state <= T_VREF;
                            end

                            // P_VERIFY
                            default: begin
                                logic [8:0] still;
                                still = both_passing(good, meas_pass);
                                good      <= still;
                                line_fail <= line_fail | (good & ~still);
                                state     <= T_IDLE;
                                busy      <= 1'b0;
                                done      <= 1'b1;
                            end
                        endcase
                    end

                    // NEXT POINT OF A SWEEP
                    T_NEXT: begin
                        point <= point + 7'd1;
                        state <= T_POINT;
                        if (phase == P_EDGES) begin
                            if (open_interval == '0) begin
                                for (int l = 0; l < LINES; l++) begin
                                    if (edge_turn[1])
                                        edge_right[2*l + edge_turn[0]] <= bracket_low[l];
                                    else
                                        edge_left[2*l + edge_turn[0]] <= bracket_high[l];
                                end
                                if (edge_turn == 2'd3) begin
                                    state <= T_FINISH;
                                end else begin
                                    edge_turn <= edge_turn + 2'd1;
                                    state     <= T_EDGE;
                                end
                            end
                        end else if (fine_target[0] == FINE_LAST) begin
                            point <= '0;
                            for (int s = 0; s < SLICERS; s++)
                                detect[s] <= D_NONE;
                            if (!scan_second) begin
                                // SAME PASS AT THE OTHER COARSE SETTING
                                scan_second <= 1'b1;
                                scan_coarse <= !scan_coarse;
                                coarse_next <= {LINES{!scan_coarse}};
                                after_codes <= T_POINT;
                                state       <= T_CODES;
                            end else if (resolved != '1 && passes_left) begin
                                // A band narrower than the step can fall between the points of a pass, so a
                                // line without a whole band is scanned again between the earlier points.
                                scan_second <= 1'b0;
                                scan_pass   <= next_pass;
                            end else begin
                                state <= T_SELECT;
                            end
                        end
                    end

                    // CHOOSE THE BAND OF EACH LINE AND SAMPLE HALF A UI FROM ITS MIDDLE
                    T_SELECT: begin
                        logic [8:0] still;
                        still = good;
                        for (int l = 0; l < LINES; l++) begin
                            logic [1:0] both;
                            logic [6:0] centre_0, centre_1;
                            logic [6:0] distance_0, distance_1;
                            logic       pick;
                            both[0]    = whole[2*l][0] && whole[2*l+1][0];
                            both[1]    = whole[2*l][1] && whole[2*l+1][1];
                            centre_0   = middle(estimate(2*l, 0), estimate(2*l+1, 0));
                            centre_1   = middle(estimate(2*l, 1), estimate(2*l+1, 1));
                            distance_0 = (centre_0 > VREF_MID) ? centre_0 - VREF_MID : VREF_MID - centre_0;
                            distance_1 = (centre_1 > VREF_MID) ? centre_1 - VREF_MID : VREF_MID - centre_1;
                            // Of two whole bands the one nearer mid-range leaves the edge sweep more room.
                            pick = both[1] && (!both[0] || distance_1 < distance_0);
                            if (both == 2'b00) begin
                                still[l] = 1'b0;
                            end else begin
                                side[l]        <= pick;
                                coarse_next[l] <= !pick;
                                fine_target[l] <= pick ? centre_1 : centre_0;
                            end
                        end
                        good        <= still;
                        line_fail   <= ~still;
                        phase       <= P_VMID;
                        after_codes <= T_WALK;
                        if (still == '0)
                            state <= T_FINISH;
                        else
                            state <= T_CODES;
                    end

                    // COARSE CHANGE, ONLY WITH THE DESERIALISERS IN RESET
                    T_CODES: begin
                        if (coarse_next != coarse) begin
                            deser_rst  <= 1'b1;
                            wait_count <= '0;
                            state      <= T_RESET;
                        end else begin
                            state <= after_codes;
                        end
                    end

                    T_RESET: begin
                        wait_count <= wait_count + 3'd1;
                        if (wait_count == 3'(RESET_CYCLES - 1)) begin
                            coarse     <= coarse_next;
                            wait_count <= '0;
                            state      <= T_COARSE;
                        end
                    end

                    T_COARSE: begin
                        wait_count <= wait_count + 3'd1;
                        if (wait_count == 3'(RESET_CYCLES - 1)) begin
                            deser_rst <= 1'b0;
                            state     <= T_RELEASE;
                        end
                    end

                    T_RELEASE: state <= after_codes;

                    // NEXT VREF PROBE
                    T_VREF: begin
                        if (phase == P_VUP && fail_bound - pass_bound > 8'd1) begin
                            vref  <= 7'((pass_bound + fail_bound) >> 1);
                            state <= T_WALK;
                        end else if (phase == P_VUP) begin
                            vref_top   <= pass_bound[6:0];
                            phase      <= P_VDOWN;
                            pass_bound <= 8'(VREF_MID) + 8'd1;
                            fail_bound <= 8'd0;
                        end else if (pass_bound - fail_bound > 8'd1) begin
                            vref  <= 7'(((pass_bound + fail_bound) >> 1) - 8'd1);
                            state <= T_WALK;
                        end else begin
                            // DESKEW AGAIN AT THE CENTRED VREF, ON THE BAND'S OWN COARSE SETTING
                            vref        <= middle(vref_top, 7'(pass_bound - 8'd1));
                            phase       <= P_EDGES;
                            edge_turn   <= '0;
                            coarse_next <= (coarse & ~good) | (side & good);
                            after_codes <= T_EDGE;
                            state       <= T_CODES;
                        end
                    end

                    // BRACKETS OF THE NEXT EDGE
                    // The band may have widened or narrowed with VREF, but its middle still fails.
                    T_EDGE: begin
                        for (int l = 0; l < LINES; l++) begin
                            logic [6:0] centre;
                            centre = estimate(2*l + edge_turn[0], side[l]);
                            bracket_low[l]  <= edge_turn[1] ? centre : sub_clip(centre, EDGE_REACH);
                            bracket_high[l] <= edge_turn[1] ? add_clip(centre, EDGE_REACH) : centre;
                        end
                        state <= T_POINT;
                    end

                    // CENTRE EACH LINE FROM ITS EDGES, THEN CHECK THE POINT
                    T_FINISH: begin
                        if (phase == P_EDGES) begin
                            for (int l = 0; l < LINES; l++) begin
                                if (good[l]) begin
                                    fine_target[l] <= middle(middle(edge_left[2*l], edge_right[2*l]),
                                                             middle(edge_left[2*l+1], edge_right[2*l+1]));
                                    coarse_next[l] <= !side[l];
                                end
                            end
                            phase       <= P_VERIFY;
                            after_codes <= T_WALK;
                            state       <= T_CODES;
                        end else begin
                            state <= T_IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end
                    end

                    default: state <= T_IDLE;
                endcase
            end
        end
    end

endmodule
