// Closed-loop testbench of phy_logic around the table-driven front end.
`timescale 1ns/1ps

module logic_tb;

    localparam int LINES   = 9;
    localparam int SLICERS = 18;
    localparam int MARGIN  = 3;                  // codes kept from every edge of the passing region
    localparam int RESET_TO_TRAINED = 8000;      // 80 us in core cycles
    localparam int BRINGUP_LIMIT    = 20000;
    localparam int SLOW_LIMIT       = 400000;    // bring-up at the slowest training settings
    localparam int CAL_TIMEOUT      = 8191;      // step time-outs of phy_seq, core cycles
    localparam int POINT_TIMEOUT    = 4095;      // training, counted from its last point or VREF step
    localparam int STEP_SHORT       = 1000;      // cycles left to a time-out when the bench moves the counter on
    localparam int VREF_STEP        = 8;         // largest VREF move of one training step
    localparam int WATCHDOG_NS      = 5000000;   // longest case, train_slowest, takes about 1.7 ms

    // CTRL bits
    localparam logic [31:0] SKIP_DLL    = 32'h002;
    localparam logic [31:0] SKIP_CAL    = 32'h004;
    localparam logic [31:0] SKIP_ALIGN  = 32'h008;
    localparam logic [31:0] SKIP_TRAIN  = 32'h010;

    // TRAIN with 4 words a point (reset settings otherwise), for cases that only need training to finish
    localparam logic [31:0] TRAIN_FOUR_WORDS = 32'h0004_1008;
    // TRAIN at fine step 1 with the largest settle time and word count
    localparam logic [31:0] TRAIN_SLOWEST    = 32'h00FF_FF01;

    localparam logic [31:0] ALL_LOCKED = 32'h3FFFF;

    // CLOCKS
    // clk200 and clk rise together. rdclk comes from the strobe through the deserialisers: it has its own
    // phase, may run slightly off, toggles only while the host or the memory drives a strobe and stops while
    // the deserialisers are held in reset. rdclk_run lets a case stop it as a fault.
    logic clk = 1'b0, clk200 = 1'b0, rdclk = 1'b0;
    logic rdclk_run = 1'b1;
    logic rdclk_gate;
    real  rdclk_half = 5.0;
    real  rdclk_phase = 3.3;
    int   rdclk_edges_stopped = 0;           // rising rdclk edges while it should be stopped

    always #2.5 clk200 = !clk200;
    always @(posedge clk200) clk = !clk;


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

    // GATED RDCLK
    assign rdclk_gate = rdclk_run && (host_strobe_en === 1'b1 || mem_read_en === 1'b1) && deser_rst_n === 1'b1;

    initial begin
        #(rdclk_phase);
        forever begin
            #(rdclk_half);
            rdclk = rdclk_gate ? !rdclk : 1'b0;
        end
    end

    always @(posedge rdclk)
        if (!(host_strobe_en || mem_read_en) || !deser_rst_n)
            rdclk_edges_stopped++;

    afe_model afe (
        .clk            (clk),
        .rdclk          (rdclk),
        .dll_start      (dll_start),
        .dll_arm        (dll_arm),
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

    // An unknown result fails.
    task automatic check(input string what, input logic ok);
        checks++;
        if (ok !== 1'b1) begin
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
    int   fine_violations = 0, coarse_violations = 0, cal_violations = 0, vref_violations = 0;
    int   fine_changes = 0, coarse_changes = 0, cal_cycles = 0, vref_changes = 0;
    int   since_change [LINES];
    logic [62:0]  fine_before;
    logic [8:0]   coarse_before;
    logic         deser_before;
    logic [107:0] trim_before;
    logic [6:0]   vref_before;
    logic         code_written = 1'b0;          // a register write of a live code took effect at the last edge
    logic         training_before = 1'b0;
    logic         monitor_on = 1'b0;
    logic         lock_seen = 1'b0, align_seen = 1'b0, train_seen = 1'b0;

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
                if (now_code != was_code && !code_written) begin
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

            if (coarse !== coarse_before && !code_written) begin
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

            if (vref_code !== vref_before && training_before) begin
                int step;
                vref_changes++;
                step = (vref_code > vref_before) ? vref_code - vref_before : vref_before - vref_code;
                if (step > VREF_STEP) begin
                    vref_violations++;
                    $display("  rule: VREF %0d -> %0d during training at %0t", vref_before, vref_code, $time);
                end
            end

            if (dll_lock) lock_seen = 1'b1;
            if (dut.line_align) align_seen = 1'b1;
            if (dut.u_train.busy) train_seen = 1'b1;

            // Trims change during calibration, or by a register write.
            if (trim !== trim_before) begin
                if (!(cal_en && host_strobe_en && !mem_read_en) && !code_written) begin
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
        fine_before     <= fine;
        coarse_before   <= coarse;
        deser_before    <= deser_rst_n;
        trim_before     <= trim;
        vref_before     <= vref_code;
        training_before <= dut.u_train.busy;
        code_written    <= reg_we && (reg_addr == 8'h08 || (reg_addr >= 8'h10 && reg_addr < 8'h19)
                                      || (reg_addr >= 8'h30 && reg_addr < 8'h42));
    end

    // REGISTER BUS
    // Read data is registered: the address is set between edges and the value taken after the next edge.
    task automatic reg_read(input logic [7:0] addr, output logic [31:0] value);
        @(negedge clk);
        reg_addr = addr;
        @(posedge clk);
        #1 value = reg_rdata;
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
        clear_trails();
    endtask

    // Written start with further CTRL bits, returning once phy_seq has taken it
    task automatic restart(input logic [31:0] control);
        reg_write(8'h00, control | 32'h1);
        repeat (2) @(posedge clk);
    endtask

    task automatic clear_trails();
        for (int s = 0; s < SLICERS; s++)
            trail_length[s] = 0;
    endtask

    // Cycles from the fall of dll_start to the host strobe, which starts calibration once LOCK is left
    task automatic lock_wait(output int count);
        while (dll_start) @(posedge clk);
        count = 0;
        while (!host_strobe_en && count < 1000) begin
            @(posedge clk);
            count++;
        end
    endtask

    task automatic check_lock_waited();
        int count;
        lock_wait(count);
        check($sformatf("LOCK left %0d cycles after dll_start fell, lock at %0d", count, afe.lock_cycles()),
              count >= afe.lock_cycles() && count <= afe.lock_cycles() + 4);
    endtask

    // Cycles until status leaves 0, at most limit
    task automatic cycles_to_status(input int limit, output int count);
        count = 0;
        while (status == 4'd0 && count < limit) begin
            @(posedge clk);
            count++;
        end
    endtask

    // Cycles from reset release to ready, as counted by the CYCLES register.
    task automatic bring_up(output int cycles, input int limit = BRINGUP_LIMIT);
        int          count;
        logic [31:0] counted;
        count = 0;
        while (!ready && (status == 4'd0 || status === 4'bx) && count < limit) begin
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

    // Both slicers of a line pass MARGIN codes either side in fine and in VREF.
    function automatic logic open_point(input int line, input int c, input int f, input int v);
        logic open_region;
        open_region = 1'b1;
        for (int e = 0; e < 2; e++)
            for (int d = -MARGIN; d <= MARGIN; d++)
                open_region &= passes(line, e, c, f + d, v) && passes(line, e, c, f, v + d);
        return open_region;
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
            open_region = open_point(l, c, f, v);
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

    task automatic check_fifo_flags();
        logic [31:0] value;
        reg_read(8'h01, value);
        check($sformatf("no FIFO overflow or underflow (STATUS %08x)", value), value[6:5] == 2'b00);
    endtask

    task automatic check_trained(input int cycles);
        check("status 1 and ready", status == 4'd1 && ready);
        check_fifo_flags();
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
        check($sformatf("VREF moves at most %0d codes a step in training (%0d changes, %0d violations)", VREF_STEP,
                        vref_changes, vref_violations), vref_violations == 0);
        check($sformatf("rdclk stopped without a strobe and in deserialiser reset (%0d edges)", rdclk_edges_stopped),
              rdclk_edges_stopped == 0);
    endtask

    // Code 0 and code 63 first, then 32 and a trial a vote: the bit decided is kept or cleared by the
    // table's answer and the next lower bit set. Only changes of the code are in the trail.
    task automatic check_bisection();
        logic ok;
        ok = 1'b1;
        for (int s = 0; s < SLICERS; s++) begin
            int want [10];
            int count, code, flip;
            logic same;
            flip    = flip_of(s);
            want[0] = 0;
            want[1] = 63;
            want[2] = 32;
            count   = 3;
            code    = 32;
            for (int b = 5; b >= 0; b--) begin
                int kept, next;
                kept = (code < flip) ? code : code & ~(1 << b);
                next = (b > 0) ? kept | (1 << (b - 1)) : kept;
                if (next != code) begin
                    want[count] = next;
                    count++;
                end
                code = next;
            end
            same = trail_length[s] == count;
            for (int i = 0; i < count && i < trail_length[s]; i++)
                if (trim_trail[s][i] != want[i]) same = 1'b0;
            ok &= same;
            if (!same) begin
                $write("  slicer %0d flip %0d trail:", s, flip);
                for (int i = 0; i < trail_length[s]; i++) $write(" %0d", trim_trail[s][i]);
                $write(", wanted:");
                for (int i = 0; i < count; i++) $write(" %0d", want[i]);
                $write("\n");
            end
        end
        check("trim: code 0, code 63, then six trials MSB first from 32 on the monotonic code", ok);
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
            || case_name == "wide_range" || case_name == "lane") begin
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
            // rdclk runs slow against clk by 0.02 % and stops whenever the strobe or the deserialisers stop.
            logic [31:0] before_bits;
            int          words_read;
            bring_up(cycles);
            check_trained(cycles);
            reg_read(8'h80, before_bits);
            words_read = 0;
            repeat (1010) begin
                @(posedge clk);
                words_read += dut.word_valid;
            end
            reg_read(8'h80, value);
            check($sformatf("%0d words read in 1010 core cycles, BITS up by %0d", words_read, value - before_bits),
                  words_read >= 1000 && value - before_bits >= 16000);
            value2 = 0;
            for (int l = 0; l < LINES; l++) begin
                reg_read(8'h90 + l, value);
                if (value != 0) $display("  line %0d: %0d errors", l, value);
                value2 |= value;
            end
            check("no errors on any line through rd_fifo", value2 == 0);
            check_fifo_flags();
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
        end else if (case_name == "force_codes") begin
            logic [6:0]   forced_vref;
            logic [8:0]   forced_coarse;
            logic [62:0]  forced_fine;
            logic [107:0] forced_trim;
            logic         ok;

            // Forced point inside every line's eye, so word alignment can pass there
            forced_vref   = 7'd70;
            forced_coarse = 9'b1_0110_0101;
            ok = 1'b1;
            for (int l = 0; l < LINES; l++) begin
                int f, tried;
                f     = 9 + 13*l;
                tried = 0;
                while (tried < 128 && !open_point(l, forced_coarse[l], f, forced_vref)) begin
                    f = (f + 1) % 128;
                    tried++;
                end
                forced_fine[7*l +: 7] = f;
                ok &= tried < 128;
            end
            check("an open forced point on every line", ok);
            for (int s = 0; s < SLICERS; s++)
                forced_trim[6*s +: 6] = flip_of(s) - 1 + s % 3;

            // WRITES DURING TRAINING ARE IGNORED
            timeout_at = 0;
            while (!dut.u_train.busy && timeout_at < BRINGUP_LIMIT) begin
                @(posedge clk);
                timeout_at++;
            end
            check("training under way", dut.u_train.busy);
            repeat (50) @(posedge clk);
            reg_write(8'h08, 32'd3);
            reg_write(8'h10, 32'h105);
            reg_write(8'h30, 32'd5);
            check($sformatf("codes written during training not taken (VREF %0d, line 0 fine %0d, trim 0 %0d)",
                            vref_code, fine[6:0], trim[5:0]), vref_code != 7'd3 && fine[6:0] != 7'd5
                  && trim[5:0] != 6'd5);
            bring_up(cycles);
            check($sformatf("first bring-up: status %0d is 1", status), status == 4'd1);

            // CODES WRITTEN INTO THE LIVE REGISTERS
            reg_write(8'h08, forced_vref);
            for (int l = 0; l < LINES; l++) reg_write(8'h10 + l, {forced_coarse[l], 1'b0, forced_fine[7*l +: 7]});
            for (int s = 0; s < SLICERS; s++) reg_write(8'h30 + s, forced_trim[6*s +: 6]);
            @(posedge clk);
            check($sformatf("vref %0d is the written %0d", vref_code, forced_vref), vref_code == forced_vref);
            check($sformatf("coarse %b is the written %b", coarse, forced_coarse), coarse == forced_coarse);
            ok = 1'b1;
            for (int l = 0; l < LINES; l++) begin
                reg_read(8'h10 + l, value);
                if (fine[7*l +: 7] != forced_fine[7*l +: 7]
                    || value[8:0] != {forced_coarse[l], 1'b0, forced_fine[7*l +: 7]})
                    ok = 1'b0;
                $display("  line %0d written fine %0d coarse %0d, pins %0d %0d, LINE %03x", l,
                         forced_fine[7*l +: 7], forced_coarse[l], fine[7*l +: 7], coarse[l], value[8:0]);
            end
            check("every line's fine and coarse code written, on the pins and in LINE_L", ok);
            ok = 1'b1;
            for (int s = 0; s < SLICERS; s++) begin
                reg_read(8'h30 + s, value);
                if (trim[6*s +: 6] != forced_trim[6*s +: 6] || value[5:0] != forced_trim[6*s +: 6])
                    ok = 1'b0;
            end
            check("every trim written, on the pins and in TRIM_S", ok);
            reg_read(8'h08, value);
            check($sformatf("VREF register %0d", value), value == 32'(forced_vref));

            // BRING-UP WITHOUT CALIBRATION OR TRAINING KEEPS THEM
            restart(SKIP_CAL | SKIP_TRAIN);
            bring_up(cycles);
            check($sformatf("status %0d is 1 at the written point", status), status == 4'd1 && ready);
            reg_read(8'h07, value);
            check($sformatf("CHK_LOCKED %05x: every slicer aligned at the written point", value), value == ALL_LOCKED);
            check("codes unchanged by the bring-up", vref_code == forced_vref && coarse == forced_coarse
                  && fine == forced_fine && trim == forced_trim);
            check_fifo_flags();
        end else if (case_name == "skip_dll") begin
            // The tables never lock, so only skip_dll gets past LOCK.
            reg_write(8'h03, TRAIN_FOUR_WORDS);
            restart(SKIP_DLL);
            lock_wait(timeout_at);
            check($sformatf("LOCK left %0d cycles after dll_start fell", timeout_at), timeout_at <= 2);
            bring_up(cycles);
            check_trained(cycles);
            check("dll_lock never rose", !lock_seen);
            check("calibration, training and alignment ran", cal_cycles > 0 && train_seen && align_seen);
        end else if (case_name == "skip_cal") begin
            reg_write(8'h03, TRAIN_FOUR_WORDS);
            restart(SKIP_CAL);
            check_lock_waited();
            bring_up(cycles);
            check($sformatf("status %0d is 1 and ready", status), status == 4'd1 && ready && line_fail == '0);
            check($sformatf("no calibration (cal_en high %0d cycles)", cal_cycles), cal_cycles == 0);
            check("every trim still 32", trim == {SLICERS{6'd32}});
            check("training and alignment ran", train_seen && align_seen);
            check_trained_point();
        end else if (case_name == "skip_align") begin
            reg_write(8'h03, TRAIN_FOUR_WORDS);
            restart(SKIP_ALIGN);
            check_lock_waited();
            @(posedge dut.u_train.done);
            timeout_at = 0;
            while (!ready && timeout_at < 100) begin
                @(posedge clk);
                timeout_at++;
            end
            check($sformatf("ready %0d cycles after training", timeout_at), timeout_at <= 3);
            bring_up(cycles);
            check_trained(cycles);
            // The checkers are shared with training, so CHK_LOCKED still shows training's last point.
            reg_read(8'h07, value);
            check($sformatf("no alignment (line_align never high, CHK_LOCKED %05x)", value), !align_seen);
        end else if (case_name == "skip_train" || case_name == "skip_train_align") begin
            restart(case_name == "skip_train" ? SKIP_TRAIN : SKIP_TRAIN | SKIP_ALIGN);
            check_lock_waited();
            bring_up(cycles);
            check($sformatf("status %0d is 1 and ready", status), status == 4'd1 && ready);
            check("no training: codes as at reset, never moved", !train_seen && vref_code == 7'd64 && coarse == '0
                  && fine == '0 && fine_changes == 0 && coarse_changes == 0);
            check_trims();
            reg_read(8'h07, value);
            if (case_name == "skip_train")
                check($sformatf("alignment at the reset codes (CHK_LOCKED %05x)", value), align_seen
                      && value == ALL_LOCKED);
            else
                check($sformatf("no alignment (CHK_LOCKED %05x)", value), !align_seen && value == 32'h0);
        end else if (case_name == "cal_timeout" || case_name == "cal_timeout_resume") begin
            logic [107:0] trim_held;

            // Read words stop once calibration starts, so its votes never complete.
            @(posedge cal_en);
            rdclk_run = 1'b0;
            if (case_name == "cal_timeout") begin
                cycles_to_status(CAL_TIMEOUT + 100, timeout_at);
                $display("  status %0d %0d cycles after cal_en rose", status, timeout_at);
                check($sformatf("time-out %0d cycles after cal_en rose, %0d set", timeout_at, CAL_TIMEOUT),
                      timeout_at >= CAL_TIMEOUT && timeout_at <= CAL_TIMEOUT + 8);
            end else begin
                // cal_timeout times the whole wait, so here the step counter is moved on as in train_timeout.
                repeat (100) @(posedge clk);
                @(negedge clk);
                dut.u_seq.step_cycles = CAL_TIMEOUT - STEP_SHORT;
                cycles_to_status(STEP_SHORT + 100, timeout_at);
            end
            check($sformatf("status %0d is 3 (calibration failed)", status), status == 4'd3 && !ready);
            reg_read(8'h06, value);
            check($sformatf("CAL_FAIL %05x flags no slicer", value), value == 32'h0);
            check("cal_en, host strobe and memory drivers off, no training", !cal_en && !host_strobe_en
                  && !mem_read_en && !train_seen);
            if (case_name == "cal_timeout_resume") begin
                // After the failure the outputs must hold, even when words come again.
                trim_held = trim;
                rdclk_run = 1'b1;
                repeat (300) @(posedge clk);
                check($sformatf("status %0d still 3 with words flowing again", status), status == 4'd3);
                check("trims unchanged after the time-out", trim == trim_held);
            end
        end else if (case_name == "train_timeout" || case_name == "train_timeout_resume") begin
            logic [6:0]  vref_held;
            logic [8:0]  coarse_held;
            logic [62:0] fine_held;
            int          quiet;

            // Read words stop while training measures its first point, so the point never completes.
            // The time-out counts from the last point or VREF step.
            @(posedge dut.u_train.chk_align);
            rdclk_run = 1'b0;
            timeout_at = 0;
            quiet = 0;
            while (status == 4'd0 && timeout_at < POINT_TIMEOUT + 1000) begin
                @(posedge clk);
                timeout_at++;
                quiet = dut.train_progress ? 0 : quiet + 1;
            end
            $display("  status %0d %0d cycles after rdclk stopped, %0d after the last training step", status,
                     timeout_at, quiet);
            check($sformatf("status %0d is 4 (eye not found)", status), status == 4'd4 && !ready);
            check($sformatf("time-out %0d cycles after the last training step, limit %0d", quiet, POINT_TIMEOUT),
                  quiet >= POINT_TIMEOUT && quiet <= POINT_TIMEOUT + 8);
            check($sformatf("line_fail %03x: no line failed", line_fail), line_fail == '0);
            check("cal_en and host strobe off", !cal_en && !host_strobe_en);
            if (case_name == "train_timeout_resume") begin
                vref_held   = vref_code;
                coarse_held = coarse;
                fine_held   = fine;
                rdclk_run   = 1'b1;
                repeat (300) @(posedge clk);
                check($sformatf("status %0d still 4 with words flowing again", status), status == 4'd4);
                check($sformatf("codes unchanged after the time-out (VREF %0d to %0d, line 0 fine %0d to %0d)",
                                vref_held, vref_code, fine_held[6:0], fine[6:0]),
                      vref_code == vref_held && coarse == coarse_held && fine == fine_held);
            end
        end else if (case_name == "train_slowest") begin
            // Fine step 1, settle and word count 255: about 160000 cycles of training, each point well inside
            // the time-out.
            reg_write(8'h03, TRAIN_SLOWEST);
            restart(32'h0);
            bring_up(cycles, SLOW_LIMIT);
            $display("  reset to trained: %0d core cycles (%0.2f us) at fine step 1, settle 255, words 255", cycles,
                     cycles / 100.0);
            check($sformatf("status %0d is 1 and ready", status), status == 4'd1 && ready);
            check("no line_fail", line_fail == '0);
            check_trims();
            check_trained_point();
            check_fifo_flags();
        end else if (case_name == "reg_read_latency") begin
            // The address is set between edges; rdata still shows the old register until the next edge.
            reg_read(8'h02, value);
            check($sformatf("DLL_TIMEOUT reads %0d", value), value == 32'd500);
            @(negedge clk);
            reg_addr = 8'h03;
            #1;
            check($sformatf("rdata %08x still DLL_TIMEOUT before the edge", reg_rdata), reg_rdata == 32'd500);
            @(posedge clk);
            #1;
            check($sformatf("rdata %08x is TRAIN one edge after the address", reg_rdata), reg_rdata == 32'h0010_1008);
            @(negedge clk);
            reg_addr  = 8'h02;
            reg_wdata = 32'd777;
            reg_we    = 1'b1;
            @(posedge clk);
            #1;
            check($sformatf("rdata %08x read at the writing edge shows the old value", reg_rdata),
                  reg_rdata == 32'd500);
            @(negedge clk);
            reg_we = 1'b0;
            @(posedge clk);
            #1;
            check($sformatf("rdata %08x shows the write one edge later", reg_rdata), reg_rdata == 32'd777);
            reg_write(8'h02, 32'd500);
        end else if (case_name == "slicer_stuck_low" || case_name == "slicer_reversed") begin
            int bad;

            // The fault goes into the front end's trim table before calibration starts.
            if (case_name == "slicer_stuck_low") begin
                bad = 12;
                afe.trim_table[bad] = '0;
            end else begin
                bad = 7;
                afe.trim_table[bad] = ~afe.trim_table[bad];
            end
            bring_up(cycles);
            check($sformatf("status %0d is 3 (calibration failed)", status), status == 4'd3 && !ready);
            reg_read(8'h06, value);
            check($sformatf("CAL_FAIL %05x flags slicer %0d alone", value, bad), value == 32'h1 << bad);
            check("cal_en, host strobe and memory drivers off, no training", !cal_en && !host_strobe_en
                  && !mem_read_en && !train_seen);
        end else if (case_name == "reset_outputs") begin
            repeat (50) @(posedge clk);
        end else begin
            $display("unknown case %s", case_name);
            $finish(2);
        end

        if (case_name != "lane")
            check_monitors();

        finish_case();
    end

    // A case that waits for an event that never comes ends here and fails.
    initial begin
        #(WATCHDOG_NS);
        check($sformatf("case ended within %0d ns", WATCHDOG_NS), 1'b0);
        finish_case();
    end

    task automatic finish_case();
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
    endtask

endmodule
