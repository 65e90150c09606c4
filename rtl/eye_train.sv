// Read eye training of the nine lines, modulo one UI, on the line checkers' R and F results.
module eye_train (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic         abort,        // back to idle, codes held
    input  logic [3:0]   fine_step,
    input  logic [7:0]   settle,       // cycles after a code change before words count
    input  logic [7:0]   words,        // words compared at each point
    input  logic         word_valid,
    input  logic [17:0]  chk_locked,   // slicer s is line s/2, R at even s
    input  logic [17:0]  chk_failed,
    output logic         chk_align,
    output logic         chk_run,      // the checkers take words
    input  logic         load_vref,    // register writes, taken only while idle
    input  logic [8:0]   load_line,
    input  logic [8:0]   load_data,
    output logic         busy,
    output logic         done,
    output logic         progress,     // a point measured or a VREF step made
    output logic [6:0]   vref,
    output logic [8:0]   coarse,
    output logic [62:0]  fine,
    output logic         deser_rst,
    output logic [8:0]   line_fail
);

    localparam int LINES = 9;
    localparam logic [6:0] VREF_MID   = 7'd64;
    localparam logic [6:0] FINE_LAST  = 7'd127;
    localparam logic [6:0] EDGE_REACH = 7'd32;    // farthest an edge is sought from the band's middle
    // R's and F's bands are one crossing if their middles are this close. A fine range longer than one UI shows
    // a slicer two bands; the first whole band of each can then lie a UI apart (68 codes or more at 9.2 ps).
    localparam logic [6:0] PAIR_REACH = 7'd24;
    localparam logic [23:0] PASS_OFFSETS = {3'd7, 3'd3, 3'd5, 3'd1, 3'd6, 3'd2, 3'd4, 3'd0};  // pass p at [3p+2:3p]
    localparam logic [7:0] ALIGN_WORDS  = 8'd4;
    localparam logic [7:0] RESET_CYCLES = 8'd3;

    typedef enum logic [3:0] {
        S_IDLE, S_RESET, S_COARSE, S_RELEASE, S_SWEEP, S_WALK, S_SETTLE, S_ALIGN, S_COUNT, S_DECIDE,
        S_ENGINE, S_NEXT
    } state_t;

    typedef enum logic [2:0] {
        P_START, P_SCAN, P_CENTRE, P_VUP, P_VDOWN, P_VSET, P_EDGE, P_VERIFY
    } phase_t;

    // Band search of a slicer during one sweep: passing, failing, passing again.
    typedef enum logic [1:0] {
        D_NONE, D_PASS, D_BAND, D_WHOLE
    } detect_t;

    typedef enum logic [2:0] {
        E_CLEAR, E_SCAN, E_SWEEP, E_SELECT, E_INIT, E_EDGE
    } engine_t;

    state_t state;
    (* fsm_encoding = "none" *) phase_t phase;

    // LINE STORE
    // Nine slots, one per line, rotate by one slot every cycle, so the line at the head is head_line and each
    // line comes back after nine cycles. The serial engine and the walker both work on the head line. A slot
    // holds each slicer's band middle at both coarse settings, 0 while it has no whole band (a whole band's
    // middle is never 0), and one flag per slicer. While a band is open in a sweep its register holds the
    // band's first failing code. The band search state is the flag beside whether that register is 0: a pass
    // seen before the band, or the band whole. Once a line's band is chosen, the two registers of its other
    // coarse setting hold the brackets of the edge search.
    logic [29:0] store [LINES];
    logic [29:0] head_new;
    logic [3:0]  head_line;

    logic [6:0]  r_mid [2];
    logic [6:0]  f_mid [2];
    detect_t     r_detect, f_detect;

    assign r_mid[0] = store[0][6:0];
    assign r_mid[1] = store[0][13:7];
    assign f_mid[0] = store[0][20:14];
    assign f_mid[1] = store[0][27:21];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            head_line <= '0;
            for (int l = 0; l < LINES; l++)
                store[l] <= '0;
        end else begin
            head_line <= (head_line == 4'(LINES - 1)) ? '0 : head_line + 4'd1;
            for (int l = 0; l < LINES - 1; l++)
                store[l] <= store[l + 1];
            store[LINES - 1] <= head_new;
        end
    end

    // HEAD LINE'S CODES AND RESULTS
    logic [6:0] head_fine;
    logic       head_coarse;
    logic       head_failed;
    logic [1:0] head_pass;

    always_comb begin
        head_fine   = '0;
        head_coarse = 1'b0;
        head_failed = 1'b0;
        head_pass   = '0;
        for (int l = 0; l < LINES; l++) begin
            if (head_line == 4'(l)) begin
                head_fine   |= fine[7*l +: 7];
                head_coarse |= coarse[l];
                head_failed |= line_fail[l];
                head_pass   |= chk_locked[2*l +: 2] & ~chk_failed[2*l +: 2];
            end
        end
    end

    // The head slot seen from the line's coarse bit: "here" is the register of the coarse setting the line
    // uses now, "away" the other one.
    logic [6:0] r_here, r_away, f_here, f_away;

    assign r_here = head_coarse ? r_mid[1] : r_mid[0];
    assign r_away = head_coarse ? r_mid[0] : r_mid[1];
    assign f_here = head_coarse ? f_mid[1] : f_mid[0];
    assign f_away = head_coarse ? f_mid[0] : f_mid[1];

    // Each coarse setting's R and F registers lie within PAIR_REACH of each other.
    logic [1:0] pair_near;
    logic       near_here, near_away;

    assign pair_near[0] = near(r_mid[0], f_mid[0]);
    assign pair_near[1] = near(r_mid[1], f_mid[1]);
    assign near_here    = head_coarse ? pair_near[1] : pair_near[0];
    assign near_away    = head_coarse ? pair_near[0] : pair_near[1];

    assign r_detect = detect_t'({r_here != '0, store[0][28]});
    assign f_detect = detect_t'({f_here != '0, store[0][29]});

    // SEQUENCE STATE
    logic [7:0] count;
    logic [6:0] point;                // scan code measured or about to be; the VREF search's base
    logic [6:0] last;                 // code measured before it; VREF's top edge once the scan is over
    logic       advance;              // the walk goes to the code after point
    logic       second;               // second coarse setting of a scan pass
    logic [2:0] scan_pass;
    logic [1:0] vref_shift;           // VREF search step: 8 codes shifted right this far
    logic       vref_gallop;          // the search still moves 8 codes a point
    logic [2:0] turn;                 // edge search: bit 0 right edge, bit 1 F slicer; 4 ends the search

    logic [17:0] pass;
    logic [17:0] good_slicers;
    logic [8:0]  both_pass;
    logic        vref_pass;
    logic [3:0]  step_max;
    logic [7:0]  count_words;
    logic        scan_coarse;
    logic [6:0]  scan_next;
    logic [2:0]  scan_offset;
    logic [2:0]  next_pass;
    logic        passes_left;

    function automatic logic [6:0] middle(input logic [6:0] first, input logic [6:0] second_code);
        logic [7:0] sum;
        sum = {1'b0, first} + {1'b0, second_code};
        return sum[7:1];
    endfunction

    function automatic logic near(input logic [6:0] r, input logic [6:0] f);
        return ((r > f) ? r - f : f - r) <= PAIR_REACH;
    endfunction

    assign step_max    = (fine_step == 4'd0) ? 4'd1 : (fine_step > 4'd8) ? 4'd8 : fine_step;
    assign count_words = (words == 8'd0) ? 8'd1 : words;
    assign scan_coarse = coarse[0];
    assign scan_offset = PASS_OFFSETS[3*scan_pass +: 3];
    assign scan_next   = (point > FINE_LAST - 7'(step_max)) ? FINE_LAST : point + 7'(step_max);

    always_comb begin
        pass = chk_locked & ~chk_failed;
        for (int s = 0; s < 18; s++)
            good_slicers[s] = !line_fail[s/2];
        for (int l = 0; l < LINES; l++)
            both_pass[l] = pass[2*l] && pass[2*l+1];
        vref_pass = (pass & good_slicers) == good_slicers;

        // Scan passes start at offsets 0, 4, 2, 6, 1, 5, 3, 7 within the step, skipping those beyond it.
        next_pass   = scan_pass;
        passes_left = 1'b0;
        for (int p = 7; p >= 1; p--) begin
            if (3'(p) > scan_pass && 4'(PASS_OFFSETS[3*p +: 3]) < step_max) begin
                next_pass   = 3'(p);
                passes_left = 1'b1;
            end
        end
    end

    // MEASUREMENT OUTPUTS
    assign busy      = state != S_IDLE;
    assign deser_rst = state == S_RESET || state == S_COARSE;
    assign chk_align = state == S_ALIGN;
    assign chk_run   = state == S_ALIGN || state == S_COUNT;

    // VREF TARGET
    // Each edge is sought from the last passing code (point) in steps of 8 until a point fails, then in
    // steps of 4, 2 and 1, so no probe lies more than 8 codes from the one before.
    logic [6:0] vref_target;
    logic [6:0] vref_probe;
    logic [7:0] vref_sum;

    assign vref_sum   = (phase == P_VUP) ? {1'b0, point} + {4'd0, 4'd8 >> vref_shift}
                                         : {1'b0, point} - {4'd0, 4'd8 >> vref_shift};
    assign vref_probe = !vref_sum[7] ? vref_sum[6:0] : (phase == P_VUP) ? FINE_LAST : 7'd0;

    always_comb begin
        case (phase)
            P_START, P_SCAN, P_CENTRE: vref_target = VREF_MID;
            P_VUP, P_VDOWN: vref_target = vref_probe;
            P_VSET:  vref_target = middle(last, point);
            default: vref_target = vref;
        endcase
    end

    // VREF STEP
    logic [6:0] vref_next;

    always_comb begin
        logic [7:0] difference;
        logic [6:0] size;
        difference = {1'b0, vref_target} - {1'b0, vref};
        size       = difference[7] ? 7'(-difference) : difference[6:0];
        vref_next  = (size <= 7'd8) ? vref_target : 7'({1'b0, vref} + (difference[7] ? -8'd8 : 8'd8));
    end

    // FINE CODE WALKER
    // The head line moves by at most the step, so a line moves at most every ninth cycle. The walk has
    // arrived once nine lines in a row were found, or left, at their targets.
    logic [3:0] walk_settled;
    logic [6:0] walk_target;
    logic       walk_done;
    logic       walk_far;
    logic [6:0] walk_next;

    always_comb begin
        logic [6:0] first, size;
        logic [7:0] difference;

        // Off the band's coarse setting the target is the middle of the band's two slicers; during the edge
        // search it is the middle of the bracket.
        first = (phase == P_EDGE && turn[0]) ? (turn[1] ? f_here : r_here) : r_away;
        case (phase)
            P_SCAN:  walk_target = advance ? scan_next : point;
            P_EDGE:  walk_target = middle(first, turn[0] ? r_away : f_away);
            P_CENTRE, P_VUP, P_VDOWN, P_VSET, P_VERIFY: walk_target = middle(first, f_away);
            default: walk_target = head_fine;
        endcase
        if (head_failed)
            walk_target = head_fine;

        difference = {1'b0, walk_target} - {1'b0, head_fine};
        size       = difference[7] ? 7'(-difference) : difference[6:0];
        walk_far   = size > 7'(step_max);
        walk_next  = !walk_far ? walk_target
                               : 7'({1'b0, head_fine} + (difference[7] ? -8'(step_max) : 8'(step_max)));
    end

    assign walk_done = walk_settled >= 4'(LINES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            walk_settled <= '0;
            fine         <= '0;
        end else if (state == S_WALK) begin
            if (walk_target != head_fine) begin
                for (int l = 0; l < LINES; l++)
                    if (head_line == 4'(l))
                        fine[7*l +: 7] <= walk_next;
                walk_settled <= walk_far ? '0 : walk_settled + 4'd1;
            end else if (!walk_done) begin
                walk_settled <= walk_settled + 4'd1;
            end
        end else begin
            walk_settled <= '0;
            if (state == S_IDLE && !start)
                for (int l = 0; l < LINES; l++)
                    if (load_line[l])
                        fine[7*l +: 7] <= load_data[6:0];
        end
    end

    // SERIAL ENGINE
    // One line a cycle for nine cycles, on the checker results of the last point, which hold until the
    // next point aligns.
    logic       engine_busy;
    (* fsm_encoding = "none" *) engine_t engine_op;
    logic [3:0] engine_count;
    logic       engine_flag;          // sweep: every line has a whole band; edges: a bracket is still open
    logic       line_flag;
    logic       pick;
    logic       no_band;

    always_comb begin
        logic [6:0] r_here_new, r_away_new, f_here_new, f_away_new;
        detect_t    r_detect_new, f_detect_new;
        logic [1:0] whole;
        logic [6:0] distance [2];
        logic [6:0] low, high, base, reach, sum_r, sum_f;
        logic       slicer_pass;

        low          = '0;
        high         = '0;
        r_here_new   = r_here;
        r_away_new   = r_away;
        f_here_new   = f_here;
        f_away_new   = f_away;
        r_detect_new = r_detect;
        f_detect_new = f_detect;
        line_flag    = 1'b0;

        // Two adders serve the scan (R and F), the band choice (coarse 0 and 1) and the end of an edge pair.
        case (engine_op)
            E_SCAN: begin
                sum_r = middle(r_here, last);
                sum_f = middle(f_here, last);
            end
            E_INIT: begin
                sum_r = middle(f_away, turn[2] ? f_here : r_here);
                sum_f = sum_r;
            end
            default: begin
                sum_r = middle(r_mid[0], f_mid[0]);
                sum_f = middle(r_mid[1], f_mid[1]);
            end
        endcase

        // Band choice: of two whole bands the one nearer mid-range leaves the edge search more room.
        // Both slicers' bands whole, and one crossing.
        whole[0]    = r_mid[0] != '0 && f_mid[0] != '0 && pair_near[0];
        whole[1]    = r_mid[1] != '0 && f_mid[1] != '0 && pair_near[1];
        distance[0] = sum_r[6] ? {1'b0, sum_r[5:0]} : 7'd64 - sum_r;
        distance[1] = sum_f[6] ? {1'b0, sum_f[5:0]} : 7'd64 - sum_f;
        pick        = whole[1] && (!whole[0] || distance[1] < distance[0]);
        no_band     = whole == 2'b00;

        base  = turn[1] ? f_here : r_here;
        reach = turn[0] ? ((base > FINE_LAST - EDGE_REACH) ? FINE_LAST : base + EDGE_REACH)
                        : ((base > EDGE_REACH) ? base - EDGE_REACH : 7'd0);
        slicer_pass = head_pass[turn[1]];

        case (engine_op)
            E_CLEAR: begin
                r_here_new   = '0;
                r_away_new   = '0;
                f_here_new   = '0;
                f_away_new   = '0;
                r_detect_new = D_NONE;
                f_detect_new = D_NONE;
            end

            // The scan runs on the line's own coarse setting.
            E_SCAN: begin
                case (r_detect)
                    D_NONE: if (head_pass[0]) r_detect_new = D_PASS;
                    D_PASS: if (!head_pass[0]) begin
                        r_detect_new = D_BAND;
                        r_here_new   = point;
                    end
                    D_BAND: if (head_pass[0]) begin
                        r_detect_new = D_WHOLE;
                        r_here_new   = sum_r;
                    end
                    default: ;
                endcase
                case (f_detect)
                    D_NONE: if (head_pass[1]) f_detect_new = D_PASS;
                    D_PASS: if (!head_pass[1]) begin
                        f_detect_new = D_BAND;
                        f_here_new   = point;
                    end
                    D_BAND: if (head_pass[1]) begin
                        f_detect_new = D_WHOLE;
                        f_here_new   = sum_f;
                    end
                    default: ;
                endcase
            end

            // END OF A SWEEP
            // A band still open is not whole. The next sweep, on the other coarse setting unless this was the
            // second of its pass, starts with a band found by an earlier pass.
            E_SWEEP: begin
                if (r_detect != D_WHOLE)
                    r_here_new = '0;
                if (f_detect != D_WHOLE)
                    f_here_new = '0;
                r_detect_new = detect_t'(((second ? r_here_new : r_away) != '0) ? D_WHOLE : D_NONE);
                f_detect_new = detect_t'(((second ? f_here_new : f_away) != '0) ? D_WHOLE : D_NONE);
                line_flag    = (r_here_new != '0 && f_here_new != '0 && near_here)
                               || (r_away != '0 && f_away != '0 && near_away);
            end

            // The line sits on its band's coarse setting. Left edge: low passes, high fails. Right edge: low
            // fails, high passes. The slicer's middle is the right edge's low bound, the other setting's R
            // register its high bound or the left edge's low bound, and the other setting's F register the
            // left edge's high bound.
            E_INIT: begin
                r_away_new = reach;
                if (!turn[0])
                    f_away_new = base;
                // Once a slicer's right edge is found, its left edge is still in the F register.
                if (turn == 3'd2)
                    r_here_new = sum_r;
                if (turn == 3'd4)
                    f_here_new = sum_r;
            end

            E_EDGE: begin
                low  = turn[0] ? base : r_away;
                high = turn[0] ? r_away : f_away;
                // An inverted bracket counts as closed, so the search always ends.
                if ({1'b0, high} > {1'b0, low} + 8'd1) begin
                    if (slicer_pass ^ turn[0])
                        low = head_fine;
                    else
                        high = head_fine;
                    line_flag = {1'b0, high} > {1'b0, low} + 8'd1;
                end
                if (!turn[0]) begin
                    r_away_new = low;
                    f_away_new = high;
                end else begin
                    r_away_new = high;
                    if (turn[1])
                        f_here_new = low;
                    else
                        r_here_new = low;
                end
            end

            default: ;
        endcase

        if (!engine_busy || (engine_op > E_SWEEP && head_failed))
            head_new = store[0];
        else if (head_coarse)
            head_new = {f_detect_new[0], r_detect_new[0], f_here_new, f_away_new, r_here_new, r_away_new};
        else
            head_new = {f_detect_new[0], r_detect_new[0], f_away_new, f_here_new, r_away_new, r_here_new};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            engine_busy  <= 1'b0;
            engine_op    <= E_CLEAR;
            engine_count <= '0;
            engine_flag  <= 1'b0;
        end else if (start) begin
            engine_busy  <= 1'b1;
            engine_op    <= E_CLEAR;
            engine_count <= '0;
        end else if (abort) begin
            engine_busy <= 1'b0;
        end else begin
            if (engine_busy) begin
                engine_count <= engine_count + 4'd1;
                if (engine_count == 4'(LINES - 1))
                    engine_busy <= 1'b0;
                if (engine_op == E_SWEEP && !line_flag)
                    engine_flag <= 1'b0;
                if (engine_op == E_EDGE && line_flag)
                    engine_flag <= 1'b1;
            end

            if (state == S_DECIDE && (phase == P_SCAN || phase == P_EDGE)) begin
                engine_busy  <= 1'b1;
                engine_op    <= engine_t'((phase == P_SCAN) ? E_SCAN : E_EDGE);
                engine_count <= '0;
                engine_flag  <= 1'b0;
            end else if (state == S_NEXT && phase == P_SCAN && engine_op == E_SCAN) begin
                engine_busy  <= 1'b1;
                engine_op    <= E_SWEEP;
                engine_count <= '0;
                engine_flag  <= 1'b1;
            end else if (state == S_RESET && count == RESET_CYCLES - 8'd1 && phase == P_CENTRE) begin
                engine_busy  <= 1'b1;
                engine_op    <= E_SELECT;
                engine_count <= '0;
            end else if ((state == S_RELEASE && phase == P_EDGE)
                         || (state == S_NEXT && phase == P_EDGE && engine_op == E_EDGE && !engine_flag)) begin
                engine_busy  <= 1'b1;
                engine_op    <= E_INIT;
                engine_count <= '0;
            end else if (done) begin
                // The store is cleared after training, so it holds still while it rotates.
                engine_busy  <= 1'b1;
                engine_op    <= E_CLEAR;
                engine_count <= '0;
            end
        end
    end

    // TRAINING SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= S_IDLE;
            phase      <= P_START;
            count      <= '0;
            point      <= '0;
            last       <= '0;
            advance    <= 1'b0;
            second     <= 1'b0;
            scan_pass  <= '0;
            vref_shift  <= '0;
            vref_gallop <= 1'b0;
            turn       <= '0;
            vref       <= VREF_MID;
            coarse     <= '0;
            line_fail  <= '0;
            done       <= 1'b0;
            progress   <= 1'b0;
        end else begin
            done     <= 1'b0;
            progress <= 1'b0;

            if (start) begin
                // COARSE 0, THEN THE SCAN AT MID VREF
                state     <= S_RESET;
                phase     <= P_START;
                count     <= '0;
                second    <= 1'b0;
                scan_pass <= '0;
                line_fail <= '0;
            end else if (abort) begin
                state <= S_IDLE;
            end else begin
                case (state)
                    // CODES WRITTEN WHILE IDLE
                    S_IDLE: begin
                        if (load_vref)
                            vref <= load_data[6:0];
                        for (int l = 0; l < LINES; l++)
                            if (load_line[l])
                                coarse[l] <= load_data[8];
                    end

                    // COARSE CHANGE, ONLY WITH THE DESERIALISERS IN RESET
                    S_RESET: begin
                        count <= count + 8'd1;
                        if (count == RESET_CYCLES - 8'd1) begin
                            count <= '0;
                            state <= S_COARSE;
                            if (phase == P_START) begin
                                coarse <= '0;
                                phase  <= P_SCAN;
                            end else if (phase != P_CENTRE) begin
                                coarse <= coarse ^ ~line_fail;
                            end
                        end
                    end

                    // The band choice sets each line's coarse bit from the engine, one line a cycle.
                    S_COARSE: begin
                        if (engine_busy && engine_op == E_SELECT) begin
                            for (int l = 0; l < LINES; l++) begin
                                if (head_line == 4'(l) && no_band)
                                    line_fail[l] <= 1'b1;
                                if (head_line == 4'(l) && !no_band)
                                    coarse[l] <= !pick;
                            end
                        end else begin
                            count <= count + 8'd1;
                            if (count == RESET_CYCLES - 8'd1) begin
                                count <= '0;
                                state <= S_RELEASE;
                            end
                        end
                    end

                    S_RELEASE: begin
                        case (phase)
                            P_SCAN: state <= S_SWEEP;
                            P_EDGE: begin
                                turn  <= '0;
                                state <= S_ENGINE;
                            end
                            default: begin
                                if (line_fail == '1) begin
                                    state <= S_IDLE;
                                    done  <= 1'b1;
                                end else begin
                                    state <= S_WALK;
                                end
                            end
                        endcase
                    end

                    // SCAN OF ONE COARSE SETTING
                    S_SWEEP: begin
                        if (!engine_busy) begin
                            point   <= 7'(scan_offset);
                            advance <= 1'b0;
                            state   <= S_WALK;
                        end
                    end

                    // WALK TO THE POINT
                    // VREF moves at most 8 codes, then waits the settle time before its next move.
                    S_WALK: begin
                        if (vref != vref_target) begin
                            if (count >= settle) begin
                                vref     <= vref_next;
                                count    <= '0;
                                progress <= 1'b1;
                            end else begin
                                count <= count + 8'd1;
                            end
                        end else if (walk_done) begin
                            count <= '0;
                            if (phase == P_VSET) begin
                                phase <= P_EDGE;
                                state <= S_RESET;
                            end else begin
                                state <= S_SETTLE;
                            end
                        end
                    end

                    // MEASUREMENT OF ONE POINT
                    S_SETTLE: begin
                        if (count < settle)
                            count <= count + 8'd1;
                        else if (!engine_busy) begin
                            count <= '0;
                            state <= S_ALIGN;
                            if (advance) begin
                                last    <= point;
                                point   <= scan_next;
                                advance <= 1'b0;
                            end
                        end
                    end

                    S_ALIGN: begin
                        if (word_valid) begin
                            count <= count + 8'd1;
                            if (count == ALIGN_WORDS - 8'd1) begin
                                count <= '0;
                                state <= S_COUNT;
                            end
                        end
                    end

                    S_COUNT: begin
                        if (word_valid) begin
                            count <= count + 8'd1;
                            if (count + 8'd1 >= count_words) begin
                                count <= '0;
                                state <= S_DECIDE;
                            end
                        end
                    end

                    S_DECIDE: begin
                        progress <= 1'b1;
                        case (phase)
                            // The engine takes the point while the walk goes on to the next one.
                            P_SCAN: begin
                                if (point == FINE_LAST) begin
                                    state <= S_ENGINE;
                                end else begin
                                    advance <= 1'b1;
                                    state   <= S_WALK;
                                end
                            end

                            // A line that fails at its centre has no eye there.
                            P_CENTRE: begin
                                line_fail <= line_fail | ~both_pass;
                                if ((line_fail | ~both_pass) == '1) begin
                                    state <= S_IDLE;
                                    done  <= 1'b1;
                                end else begin
                                    phase       <= P_VUP;
                                    point       <= VREF_MID;
                                    vref_shift  <= '0;
                                    vref_gallop <= 1'b1;
                                    state       <= S_WALK;
                                end
                            end

                            // VREF search, upward then downward from mid-range. A passing point becomes the
                            // base; steps are 8 codes until a point fails, then 4, 2 and 1. The search ends
                            // after its 1-code step, or on a passing end of the range.
                            P_VUP, P_VDOWN: begin
                                logic finished;
                                finished = vref_pass ? (vref_shift == 2'd3 || vref == 7'd0 || vref == FINE_LAST)
                                                     : vref_shift == 2'd3;
                                if (vref_pass)
                                    point <= vref;
                                if (!vref_pass)
                                    vref_gallop <= 1'b0;
                                if (!vref_pass || !vref_gallop)
                                    vref_shift <= vref_shift + 2'd1;
                                state <= S_NEXT;
                                if (finished && phase == P_VUP) begin
                                    last        <= vref_pass ? vref : point;
                                    point       <= VREF_MID;
                                    vref_shift  <= '0;
                                    vref_gallop <= 1'b1;
                                    phase       <= P_VDOWN;
                                end else if (finished) begin
                                    phase <= P_VSET;
                                end
                            end

                            P_EDGE: state <= S_ENGINE;

                            default: begin
                                line_fail <= line_fail | ~both_pass;
                                state     <= S_IDLE;
                                done      <= 1'b1;
                            end
                        endcase
                    end

                    S_ENGINE: begin
                        if (!engine_busy)
                            state <= S_NEXT;
                    end

                    S_NEXT: begin
                        case (phase)
                            // END OF A SWEEP, ONCE THE ENGINE HAS CLOSED ITS BANDS
                            P_SCAN: begin
                                if (engine_op == E_SCAN) begin
                                    state <= S_ENGINE;
                                end else if (!second) begin
                                    // SAME PASS AT THE OTHER COARSE SETTING
                                    second <= 1'b1;
                                    state  <= S_RESET;
                                end else if (!engine_flag && passes_left) begin
                                    // A band narrower than the step can fall between the points of a pass, so a
                                    // line without a whole band is scanned again between the earlier points.
                                    second    <= 1'b0;
                                    scan_pass <= next_pass;
                                    state     <= S_SWEEP;
                                end else begin
                                    // BAND CHOICE, THEN HALF A UI FROM ITS MIDDLE
                                    phase <= P_CENTRE;
                                    state <= S_RESET;
                                end
                            end

                            P_VUP, P_VDOWN, P_VSET: state <= S_WALK;

                            // EDGES, THEN THE FINAL POINT ON THE OTHER COARSE SETTING
                            P_EDGE: begin
                                if (engine_op == E_INIT) begin
                                    if (turn == 3'd4) begin
                                        phase <= P_VERIFY;
                                        state <= S_RESET;
                                    end else begin
                                        state <= S_WALK;
                                    end
                                end else if (engine_flag) begin
                                    state <= S_WALK;
                                end else begin
                                    turn  <= turn + 3'd1;
                                    state <= S_ENGINE;
                                end
                            end

                            default: state <= S_IDLE;
                        endcase
                    end

                    default: state <= S_IDLE;
                endcase
            end
        end
    end

endmodule
