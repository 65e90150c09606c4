// Closed-loop testbench of phy_logic around the table-driven front end.
`timescale 1ns/1ps

module logic_tb;

    localparam int LINES   = 9;
    localparam int SLICERS = 18;
    localparam int MARGIN  = 3;                  // codes kept from every edge of the passing region
    localparam int RESET_TO_TRAINED = 8000;      // 80 us in core cycles
    localparam int BRINGUP_LIMIT    = 20000;

    // CLOCKS
    // clk200 and clk rise together; rdclk has its own phase and may run slightly off.
    logic clk = 1'b0, clk200 = 1'b0, rdclk = 1'b0;
    logic rdclk_run = 1'b1;
    real  rdclk_half = 5.0;
    real  rdclk_phase = 3.3;

    always #2.5 clk200 = !clk200;
    always @(posedge clk200) clk = !clk;

    initial begin
        #(rdclk_phase);
        forever #(rdclk_half) if (rdclk_run) rdclk = !rdclk;
    end

    // DEVICE UNDER TEST AND FRONT END
    logic         rst_n = 1'b0;
    logic [7:0]   reg_addr = '0;
    logic [31:0]  reg_wdata = '0;
    logic         reg_we = 1'b0;
    logic [31:0]  reg_rdata;
    logic         dll_start, dll_arm, dll_lock;
    logic [6:0]   vref_code;
    logic [8:0]   coarse;
    logic [62:0]  fine;
    logic [107:0] trim;
    logic         cal_en, host_strobe_en, mem_read_en, deser_rst_n;
    logic [143:0] rdq;
    logic [71:0]  wr_word;
    logic         ready;
    logic [3:0]   status;
    logic [8:0]   line_fail;
    logic [8:0]   slip = '0;

    phy_logic dut (.*);

    afe_model afe (
        .clk            (clk),
        .rdclk          (rdclk),
        .dll_start      (dll_start),
        .vref_code      (vref_code),
        .coarse         (coarse),
        .fine           (fine),
        .trim           (trim),
        .cal_en         (cal_en),
        .host_strobe_en (host_strobe_en),
        .mem_read_en    (mem_read_en),
        .deser_rst_n    (deser_rst_n),
        .slip           (slip),
        .rdq            (rdq),
        .dll_lock       (dll_lock)
    );

    // RESULTS
    int    failures = 0;
    int    checks = 0;
    string case_name;
    logic  case_failed = 1'b0;

    task automatic check(input string what, input logic ok);
        checks++;
        if (!ok) begin
            failures++;
            case_failed = 1'b1;
            $display("  FAIL %s", what);
        end else begin
            $display("  ok   %s", what);
        end
    endtask

    // OUTPUTS UNKNOWN AFTER RESET
    logic [310:0] unknown_seen = '0;
    int           reset_x_outputs;

    function automatic logic [310:0] outputs_now();
        return {reg_rdata, dll_start, dll_arm, vref_code, coarse, fine, trim, cal_en, host_strobe_en,
                mem_read_en, deser_rst_n, wr_word, ready, status, line_fail};
    endfunction

    task automatic sample_unknown();
        logic [310:0] now;
        now = outputs_now();
        for (int i = 0; i < 311; i++)
            if (now[i] === 1'bx || now[i] === 1'bz)
                unknown_seen[i] = 1'b1;
    endtask

    // MONITORS OF THE SEQUENCING RULES
    int   fine_violations = 0, coarse_violations = 0, cal_violations = 0;
    int   fine_changes = 0, coarse_changes = 0, cal_cycles = 0;
    int   since_change [LINES];
    logic [62:0]  fine_before;
    logic [8:0]   coarse_before;
    logic         deser_before;
    logic [107:0] trim_before;
    logic         monitor_on = 1'b0;

    // Trim codes each slicer visits during calibration, in order.
    int   trim_trail [SLICERS][16];
    int   trail_length [SLICERS];

    always @(posedge clk) begin
        if (!rst_n || !monitor_on) begin
            for (int l = 0; l < LINES; l++)
                since_change[l] = 100;
        end else begin
            for (int l = 0; l < LINES; l++) begin
                int now_code, was_code, step;
                now_code = fine[7*l +: 7];
                was_code = fine_before[7*l +: 7];
                if (now_code != was_code) begin
                    fine_changes++;
                    step = (now_code > was_code) ? now_code - was_code : was_code - now_code;
                    if (step > 8 || since_change[l] < 4) begin
                        fine_violations++;
                        $display("  rule: line %0d fine %0d -> %0d after %0d cycles at %0t", l, was_code,
                                 now_code, since_change[l], $time);
                    end
                    since_change[l] = 1;
                end else if (since_change[l] < 100) begin
                    since_change[l]++;
                end
            end

            if (coarse !== coarse_before) begin
                coarse_changes++;
                if (deser_rst_n !== 1'b0 || deser_before !== 1'b0) begin
                    coarse_violations++;
                    $display("  rule: coarse %b -> %b with the deserialisers running at %0t", coarse_before, coarse,
                             $time);
                end
            end

            if (cal_en) begin
                cal_cycles++;
                if (mem_read_en !== 1'b0 || host_strobe_en !== 1'b1) begin
                    cal_violations++;
                    $display("  rule: calibration with mem_read_en %b host_strobe_en %b at %0t", mem_read_en,
                             host_strobe_en, $time);
                end
            end

            if (trim !== trim_before) begin
                if (!(cal_en && host_strobe_en && !mem_read_en)) begin
                    cal_violations++;
                    $display("  rule: trim changed outside calibration at %0t", $time);
                end
                for (int s = 0; s < SLICERS; s++)
                    if (trim[6*s +: 6] !== trim_before[6*s +: 6] && trail_length[s] < 16) begin
                        trim_trail[s][trail_length[s]] = trim[6*s +: 6];
                        trail_length[s]++;
                    end
            end
        end
        fine_before   <= fine;
        coarse_before <= coarse;
        deser_before  <= deser_rst_n;
        trim_before   <= trim;
    end

    // REGISTER BUS
    task automatic reg_read(input logic [7:0] addr, output logic [31:0] value);
        @(negedge clk);
        reg_addr = addr;
        #1;
        value = reg_rdata;
    endtask

    task automatic reg_write(input logic [7:0] addr, input logic [31:0] value);
        @(negedge clk);
        reg_addr  = addr;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

    // RESET WITH CLOCKS RUNNING
    task automatic apply_reset();
        rst_n = 1'b0;
        monitor_on = 1'b0;
        repeat (8) @(posedge clk);
        #1 sample_unknown();
        @(negedge clk);
        rst_n = 1'b1;
        for (int i = 0; i < 20; i++) begin
            @(posedge clk);
            #1 sample_unknown();
        end
        monitor_on = 1'b1;
        for (int s = 0; s < SLICERS; s++)
            trail_length[s] = 0;
    endtask

    // Cycles from reset release to ready, as counted by the CYCLES register.
    task automatic bring_up(output int cycles);
        int          count;
        logic [31:0] counted;
        count = 0;
        while (!ready && (status == 4'd0 || status === 4'bx) && count < BRINGUP_LIMIT) begin
            @(posedge clk);
            count++;
        end
        repeat (2) @(posedge clk);
        reg_read(8'h05, counted);
        cycles = counted;
    endtask

    // TABLE LOOK-UPS
    function automatic logic passes(input int line, input int edge_index, input int c, input int f, input int v);
        if (f < 0 || f > 127 || v < 0 || v > 127)
            return 1'b0;
        return afe.decision(((line*2 + edge_index)*2 + c)*128 + f, v);
    endfunction

    function automatic int flip_of(input int s);
        return afe.flip(s);
    endfunction

    // Trained point of every line inside the passing region, MARGIN codes from its edges, at the middle of
    // the failing band half a UI away (the other coarse setting), and VREF at the middle of its window.
    task automatic check_trained_point();
        int v, v_low, v_high;
        v      = vref_code;
        v_low  = 0;
        v_high = 127;
        for (int l = 0; l < LINES; l++) begin
            int    c, f, low, high, middle_sum;
            logic  open_region, whole_bands;
            string bands;
            c = coarse[l];
            f = fine[7*l +: 7];
            open_region = 1'b1;
            for (int e = 0; e < 2; e++)
                for (int d = -MARGIN; d <= MARGIN; d++)
                    open_region &= passes(l, e, c, f + d, v) && passes(l, e, c, f, v + d);
            check($sformatf("line %0d at coarse %0d fine %0d vref %0d passes with %0d codes to spare", l, c, f, v,
                            MARGIN), open_region);

            // Each slicer's own failing band nearest to the trained code, half a UI away.
            whole_bands = 1'b1;
            middle_sum  = 0;
            for (int e = 0; e < 2; e++) begin
                int start;
                start = -1;
                for (int d = 0; d < 128 && start < 0; d++) begin
                    if (f - d >= 0 && !passes(l, e, 1 - c, f - d, v)) start = f - d;
                    else if (f + d <= 127 && !passes(l, e, 1 - c, f + d, v)) start = f + d;
                end
                low  = start;
                high = start;
                while (low > 0 && !passes(l, e, 1 - c, low - 1, v)) low--;
                while (high < 127 && !passes(l, e, 1 - c, high + 1, v)) high++;
                whole_bands &= start >= 0 && low > 0 && high < 127;
                middle_sum += low + high;
                bands = {bands, $sformatf(" %0d to %0d", low, high)};
            end
            check($sformatf("line %0d fine %0d within %0d codes of the bands' middle (%s) at coarse %0d", l, f,
                            MARGIN, bands, 1 - c),
                  whole_bands && 4*f >= middle_sum - 4*MARGIN && 4*f <= middle_sum + 4*MARGIN);
            bands = "";

            for (int e = 0; e < 2; e++) begin
                int down, up;
                down = v;
                up   = v;
                while (down > 0 && passes(l, e, c, f, down - 1)) down--;
                while (up < 127 && passes(l, e, c, f, up + 1)) up++;
                if (down > v_low) v_low = down;
                if (up < v_high) v_high = up;
            end
        end
        check($sformatf("vref %0d within %0d codes of the middle of its window %0d to %0d", v, MARGIN, v_low, v_high),
              2*v >= v_low + v_high - 2*MARGIN && 2*v <= v_low + v_high + 2*MARGIN);
    endtask

    task automatic check_trims();
        logic ok;
        ok = 1'b1;
        for (int s = 0; s < SLICERS; s++) begin
            int diff;
            diff = trim[6*s +: 6] - flip_of(s);
            if (diff < -1 || diff > 1) begin
                ok = 1'b0;
                $display("  slicer %0d trim %0d, flip %0d", s, trim[6*s +: 6], flip_of(s));
            end
        end
        check("every trim within one code of its flip", ok);
    endtask

    task automatic check_trained(input int cycles);
        check("status 1 and ready", status == 4'd1 && ready);
        check("no line_fail", line_fail == '0);
        check_trims();
        check_trained_point();
        check($sformatf("reset to trained in %0d cycles, DLL lock included, within %0d", cycles, RESET_TO_TRAINED),
              cycles <= RESET_TO_TRAINED);
    endtask

    task automatic check_monitors();
        check($sformatf("fine steps legal (%0d changes, %0d violations)", fine_changes, fine_violations),
              fine_violations == 0);
        check($sformatf("coarse only in deserialiser reset (%0d changes, %0d violations)", coarse_changes,
                        coarse_violations), coarse_violations == 0);
        check($sformatf("calibration with host strobe and memory off (%0d violations)", cal_violations),
              cal_violations == 0);
    endtask

    // Six trials MSB first from 32, each kept or dropped by the table's answer, then the final code.
    task automatic check_bisection();
        logic ok;
        ok = 1'b1;
        for (int s = 0; s < SLICERS; s++) begin
            int result, trial, flip;
            flip   = flip_of(s);
            result = 0;
            for (int b = 5; b >= 0; b--) begin
                trial = result | (1 << b);
                // The first trial, 32, is also the reset code and shows no change.
                if (b == 5) begin
                    if (trail_length[s] != 0 && trim_trail[s][0] == 32) ok = 1'b0;
                end else if (trail_length[s] < 5 - b || trim_trail[s][5 - b - 1] != trial) begin
                    ok = 1'b0;
                end
                if (trial < flip)
                    result = trial;
            end
            if (!ok) begin
                $write("  slicer %0d flip %0d trail:", s, flip);
                for (int i = 0; i < trail_length[s]; i++) $write(" %0d", trim_trail[s][i]);
                $write("\n");
            end
        end
        check("trim bisection: six trials MSB first on the monotonic code", ok);
    endtask

    // Write words after ready: DBI keeps at most four of nine lines low in every UI, and every DQ line,
    // decoded, is a PRBS7 stream.
    task automatic check_write_path();
        logic [255:0] stream [8];
        int           crowded, broken;
        crowded = 0;
        broken  = 0;
        repeat (10) @(posedge clk);
        for (int cycle = 0; cycle < 32; cycle++) begin
            @(negedge clk200);
            for (int b = 0; b < 8; b++) begin
                int low;
                low = 0;
                for (int l = 0; l < LINES; l++)
                    if (!wr_word[8*l + b]) low++;
                if (low > 4) crowded++;
                for (int l = 0; l < 8; l++)
                    stream[l][8*cycle + b] = wr_word[64 + b] ? wr_word[8*l + b] : !wr_word[8*l + b];
            end
        end
        for (int l = 0; l < 8; l++)
            for (int n = 7; n < 256; n++)
                if (stream[l][n] != (stream[l][n-7] ^ stream[l][n-6])) broken++;
        check($sformatf("write words: %0d UIs with more than four lines low, %0d decoded bits off PRBS7", crowded,
                        broken), crowded == 0 && broken == 0);
    endtask

    // MAIN
    int    cycles;
    logic [31:0] value, value2;
    string out_file;
    int    timeout_at;
    int    fd;

    initial begin
        if (!$value$plusargs("case=%s", case_name)) case_name = "bringup";
        if (case_name == "fifo_stream") rdclk_half = 5.001;

        $display("case %s", case_name);
        apply_reset();

        // BRING-UP FROM RESET
        if (case_name == "bringup" || case_name == "bringup_model" || case_name == "band_range_end"
            || case_name == "band_seam" || case_name == "floor" || case_name == "narrow_band"
            || case_name == "lane") begin
            bring_up(cycles);
            $display("  reset to trained: %0d core cycles (%0.2f us), DLL lock %0d of them", cycles,
                     cycles / 100.0, afe.lock_cycles());
            if (case_name == "lane") begin
                if ($value$plusargs("out=%s", out_file)) begin
                    fd = $fopen(out_file, "w");
                    $fdisplay(fd, "vref = %0d", vref_code);
                    for (int l = 0; l < LINES; l++) $fdisplay(fd, "coarse_%0d = %0d", l, coarse[l]);
                    for (int l = 0; l < LINES; l++) $fdisplay(fd, "fine_%0d = %0d", l, fine[7*l +: 7]);
                    for (int s = 0; s < SLICERS; s++) $fdisplay(fd, "trim_%0d = %0d", s, trim[6*s +: 6]);
                    $fdisplay(fd, "status = %0d", status);
                    $fdisplay(fd, "cycles = %0d", cycles);
                    $fclose(fd);
                end
            end else begin
                check_trained(cycles);
                if (case_name == "bringup")
                    check_write_path();
            end
        end else if (case_name == "cal_fail") begin
            bring_up(cycles);
            check($sformatf("status %0d is 3 (calibration failed)", status), status == 4'd3 && !ready);
            reg_read(8'h06, value);
            check($sformatf("CAL_FAIL %05x flags slicer 5 alone", value), value == 32'h20);
        end else if (case_name == "dll_timeout") begin
            reg_read(8'h02, value);
            timeout_at = 0;
            while (dll_start) @(posedge clk);
            while (status == 4'd0 && timeout_at < 5000) begin
                @(posedge clk);
                timeout_at++;
            end
            $display("  status %0d after %0d cycles, time-out %0d", status, timeout_at, value);
            check("status 2 (DLL lock time-out)", status == 4'd2 && !ready);
            check("time-out not before its setting", timeout_at >= value && timeout_at <= value + 8);
            check("no calibration without lock", cal_cycles == 0 && !mem_read_en);
        end else if (case_name == "slip") begin
            bring_up(cycles);
            check_trained(cycles);
            repeat (100) @(posedge clk);
            value2 = 0;
            for (int l = 0; l < LINES; l++) begin
                reg_read(8'h90 + l, value);
                value2 |= value;
            end
            check("no errors on any line before the slip", value2 == 0);
            @(posedge rdclk) slip[3] = 1'b1;
            repeat (100) @(posedge clk);
            for (int l = 0; l < LINES; l++) begin
                reg_read(8'h90 + l, value);
                if (l == 3)
                    check($sformatf("line 3 counts %0d errors after a one-UI slip", value), value > 100);
                else if (value != 0)
                    check($sformatf("line %0d counts %0d errors", l, value), 1'b0);
            end
        end else if (case_name == "fifo_stream") begin
            logic [31:0] before_bits [LINES];
            bring_up(cycles);
            check_trained(cycles);
            for (int l = 0; l < LINES; l++) reg_read(8'h80 + l, before_bits[l]);
            repeat (1010) @(posedge rdclk);
            for (int l = 0; l < LINES; l++) begin
                reg_read(8'h80 + l, value);
                reg_read(8'h90 + l, value2);
                check($sformatf("line %0d: %0d bits, %0d errors through rd_fifo", l, value - before_bits[l],
                                value2), value - before_bits[l] >= 16000 && value2 == 0);
            end
            reg_read(8'h01, value);
            check("no FIFO overflow or underflow", value[6:5] == 2'b00);
        end else if (case_name == "reset_mid_training") begin
            while (!mem_read_en) @(posedge clk);
            repeat (900) @(posedge clk);
            check("training under way when reset arrives", !ready && status == 0 && dut.u_train.busy);
            apply_reset();
            bring_up(cycles);
            check_trained(cycles);
        end else if (case_name == "review_rules") begin
            bring_up(cycles);
            check("status 1", status == 4'd1);
            check($sformatf("calibration ran (%0d cycles)", cal_cycles), cal_cycles > 0);
            check_bisection();
            check_trims();
            check($sformatf("coarse changed %0d times, fine %0d times", coarse_changes, fine_changes),
                  coarse_changes > 0 && fine_changes > 0);
        end else if (case_name == "align_timeout") begin
            // Read words stop after training, so word alignment waits for words that never come.
            @(posedge dut.u_train.done);
            rdclk_run = 1'b0;
            timeout_at = 0;
            while (status == 4'd0 && timeout_at < 10000) begin
                @(posedge clk);
                timeout_at++;
            end
            $display("  status %0d %0d cycles after training", status, timeout_at);
            check("status 5 (alignment failed) after the step time-out", status == 4'd5 && !ready);
        end else if (case_name == "reset_outputs") begin
            repeat (50) @(posedge clk);
        end else begin
            $display("unknown case %s", case_name);
            $finish(2);
        end

        if (case_name != "lane")
            check_monitors();

        reset_x_outputs = 0;
        foreach (unknown_seen[i]) reset_x_outputs += unknown_seen[i];
        if (case_name == "reset_outputs")
            check($sformatf("%0d output bits unknown after reset", reset_x_outputs), reset_x_outputs == 0);

        $display("case %s: %s (%0d of %0d checks failed)", case_name, case_failed ? "fail" : "pass", failures,
                 checks);
        $display("failures = %0d", failures);
        $display("cases = 1");
        $display("reset_x_outputs = %0d", reset_x_outputs);
        $finish(0);
    end

endmodule
