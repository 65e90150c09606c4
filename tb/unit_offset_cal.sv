// Unit testbench of offset_cal: flips across the code range, the codes visited, faults, noise, abort and load.
`timescale 1ns / 1ps
module unit_offset_cal;

    `include "checks.svh"

    localparam int SLICERS = 18;
    localparam int DELAY = 3;              // cycles from a trim change to the words it shapes

    typedef enum int {
        SHARP, NOISY, MIXED, STUCK_0, STUCK_1, REVERSED
    } kind_t;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         start = 1'b0;
    logic         abort = 1'b0;
    logic [7:0]   votes = 8'd5;
    logic [7:0]   settle = 8'd4;
    logic         word_valid = 1'b0;
    logic [143:0] word = '0;
    logic [17:0]  load = '0;
    logic [5:0]   load_code = '0;
    logic         busy, done;
    logic [107:0] trim;
    logic [17:0]  fail;

    always #5 clk = !clk;

    offset_cal u_cal (.clk, .rst_n, .start, .abort, .votes, .settle, .word_valid, .word, .load, .load_code,
                      .busy, .done, .trim, .fail);

    // SLICER MODEL
    // flip is the first code that reads 0. A noisy slicer reads at random at codes flip - 1 and flip.
    // A mixed one sends whole words of ones and zeros, 3 in 5 words of ones below its flip, 2 in 5 above.
    kind_t       kind [SLICERS];
    int          flip [SLICERS];
    logic [107:0] seen [DELAY];
    logic [31:0] random = 32'h2468_ace1;
    int          word_number = 0;

    function automatic logic [7:0] slicer_bits(input int s, input int code, input int n);
        case (kind[s])
            STUCK_0:  return 8'h00;
            STUCK_1:  return 8'hff;
            REVERSED: return code < flip[s] ? 8'h00 : 8'hff;
            MIXED:    return (n % 5) < (code < flip[s] ? 3 : 2) ? 8'hff : 8'h00;
            NOISY: begin
                if (code < flip[s] - 1)
                    return 8'hff;
                if (code > flip[s])
                    return 8'h00;
                random = random * 32'd1664525 + 32'd1013904223;
                return random[31:24];
            end
            default:  return code < flip[s] ? 8'hff : 8'h00;
        endcase
    endfunction

    // Words come three of every four cycles.
    always @(posedge clk) begin
        for (int d = DELAY - 1; d > 0; d--)
            seen[d] <= seen[d - 1];
        seen[0] <= trim;
        #1;
        word_valid = (word_number % 4) != 3;
        for (int s = 0; s < SLICERS; s++) begin
            logic [7:0] bits;
            bits = slicer_bits(s, int'(seen[DELAY - 1][6*s +: 6]), word_number);
            for (int k = 0; k < 8; k++)
                word[16*(s/2) + 2*k + (s%2)] = bits[k];
        end
        word_number++;
    end

    // CODES VISITED
    string visited [SLICERS];
    int    last_code [SLICERS];

    always @(trim) begin
        for (int s = 0; s < SLICERS; s++) begin
            if (last_code[s] != int'(trim[6*s +: 6])) begin
                last_code[s] = int'(trim[6*s +: 6]);
                visited[s] = {visited[s], $sformatf(" %0d", last_code[s])};
            end
        end
    end

    // Codes a sharp slicer with this flip must visit: 0, 63, then the trials, then the result if it differs.
    function automatic string expected_visits(input int f);
        int code;
        string text;
        text = "32 0 63";
        code = 0;
        for (int b = 5; b >= 0; b--) begin
            int trial;
            trial = code | (1 << b);
            text = {text, $sformatf(" %0d", trial)};
            if (trial < f)
                code = trial;
        end
        if (code != (code | 1) || (code | 1) >= f)
            text = {text, $sformatf(" %0d", code)};
        return text;
    endfunction

    task automatic run_calibration(output int cycles);
        for (int s = 0; s < SLICERS; s++) begin
            last_code[s] = int'(trim[6*s +: 6]);
            visited[s] = $sformatf("%0d", last_code[s]);
        end
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 1;
        while (!done && cycles < 5000) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    task automatic check_str(input string what, input string got, input string want);
        cases++;
        if (got != want) begin
            failures++;
            $display("FAIL %s: got \"%s\", want \"%s\"", what, got, want);
        end
    endtask

    int flips_run [SLICERS] = '{0, 1, 2, 31, 32, 33, 62, 63, 16, 17, 47, 48, 5, 40, 24, 8, 55, 30};

    // Done pulses since the last start
    int done_seen = 0;

    always @(posedge clk) begin
        if (start)
            done_seen <= 0;
        else if (done)
            done_seen <= done_seen + 1;
    end

    initial begin
        int cycles;
        logic [107:0] held;

        // RESET
        repeat (2) @(negedge clk);
        check("outputs in reset", {busy, done, fail}, 0);
        for (int s = 0; s < SLICERS; s++)
            check_count($sformatf("slicer %0d trim in reset", s), trim[6*s +: 6], 32);
        rst_n = 1'b1;

        // SHARP SLICERS ACROSS THE RANGE
        // A flip at 0 reads 0 at every code, so that slicer ends at 0 and is flagged.
        for (int s = 0; s < SLICERS; s++) begin
            kind[s] = SHARP;
            flip[s] = flips_run[s];
        end
        run_calibration(cycles);
        check_count("sharp: done", done, 1);
        check_count("sharp: busy after done", busy, 0);
        // Eight votes, each of (settle + 1) cycles and votes words at three words in four cycles.
        check_range("sharp: cycles to done", cycles, 8 * (4 + 1 + 6), 8 * (4 + 1 + 7) + 1);
        check("sharp: fail", fail, 18'h1);
        for (int s = 0; s < SLICERS; s++) begin
            int want;
            want = flip[s] == 0 ? 0 : flip[s] - 1;
            check_count($sformatf("sharp flip %0d: result", flip[s]), trim[6*s +: 6], want);
            check_str($sformatf("sharp flip %0d: codes visited", flip[s]), visited[s], expected_visits(flip[s]));
        end
        @(negedge clk);
        check_count("done is one cycle", done, 0);

        // NOISY AND MIXED SLICERS
        for (int s = 0; s < SLICERS; s++) begin
            kind[s] = kind_t'((s % 2) ? MIXED : NOISY);
            flip[s] = flips_run[(s + 3) % SLICERS] < 2 ? 20 + s : flips_run[(s + 3) % SLICERS];
        end
        run_calibration(cycles);
        check("noisy and mixed: fail", fail, 18'h0);
        for (int s = 0; s < SLICERS; s++) begin
            int got;
            got = int'(trim[6*s +: 6]);
            if (kind[s] == MIXED)
                check_count($sformatf("mixed flip %0d: result", flip[s]), got, flip[s] - 1);
            else
                check_range($sformatf("noisy flip %0d: result", flip[s]), got, flip[s] - 2, flip[s]);
        end

        // FAULTS
        // Each fault is flagged alone; the other slicers calibrate as before.
        for (int s = 0; s < SLICERS; s++) begin
            kind[s] = SHARP;
            flip[s] = 20 + s;
        end
        kind[3]  = STUCK_0;
        kind[10] = STUCK_1;
        kind[14] = REVERSED;
        run_calibration(cycles);
        check("faults: fail", fail, 18'b00_0100_0100_0000_1000);
        for (int s = 0; s < SLICERS; s++)
            if (kind[s] == SHARP)
                check_count($sformatf("faults: slicer %0d result", s), trim[6*s +: 6], flip[s] - 1);
        kind[3] = SHARP;
        run_calibration(cycles);
        check("stuck at 0 removed: fail", fail, 18'b00_0100_0100_0000_0000);
        kind[10] = SHARP;
        kind[14] = SHARP;
        run_calibration(cycles);
        check("all sharp: fail", fail, 18'h0);

        // VOTES OF 0 AND 1
        // One word decides each step, so a slicer that reads 4 of 8 ones counts as 0.
        votes = 8'd0;
        run_calibration(cycles);
        check_range("votes 0: cycles to done", cycles, 8 * (4 + 1 + 1), 8 * (4 + 1 + 2) + 1);
        check_count("votes 0: slicer 0 result", trim[5:0], flip[0] - 1);

        // Settle 0 against the 3-cycle delay of the words votes on codes already left, so results go wrong.
        settle = 8'd0;
        run_calibration(cycles);
        begin
            int right;
            right = 0;
            for (int s = 0; s < SLICERS; s++)
                right += trim[6*s +: 6] == 6'(flip[s] - 1);
            check_count("settle 0: slicers with the right result", right, 0);
        end
        settle = 8'd4;
        votes = 8'd5;
        run_calibration(cycles);
        check("settle 4 again: fail", fail, 18'h0);

        // ABORT
        // Abort during the fifth step's vote, when the trials of the slicers differ: the trials stay.
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait (u_cal.step == 3'd4 && u_cal.state == u_cal.VOTE);
        @(negedge clk);
        held = trim;
        abort = 1'b1;
        @(negedge clk);
        abort = 1'b0;
        check_count("abort: busy", busy, 0);
        check("abort: slicers 0 and 1 at their trial 24", {trim[11:6], trim[5:0]}, {6'd24, 6'd24});
        repeat (100) @(negedge clk);
        check_count("abort: busy 100 cycles on", busy, 0);
        check_count("abort: done never set", done_seen, 0);
        check("abort: trims held", trim != held, 0);

        // LOAD
        // The other slicers keep the trials held at the abort.
        held[30 +: 6] = 6'd17;
        load_code = 6'd17;
        load = 18'h00020;
        @(negedge clk);
        load = '0;
        check_count("load while idle: slicer 5", trim[30 +: 6], 17);
        check("load while idle: other slicers unchanged", trim != held, 0);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (3) @(negedge clk);
        load_code = 6'd45;
        load = 18'h00020;
        @(negedge clk);
        load = '0;
        check_count("load while busy: slicer 5 ignored", trim[30 +: 6], 0);
        wait (done);
        @(negedge clk);
        check_count("load while busy: slicer 5 calibrated", trim[30 +: 6], flip[5] - 1);

        report_and_finish();
    end

endmodule
