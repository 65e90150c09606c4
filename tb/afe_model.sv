// Read front end of the nine lines, answering from the model's decision tables.
module afe_model (
    input  logic         clk,
    input  logic         rdclk,
    input  logic         dll_start,
    input  logic         dll_arm,
    input  logic [6:0]   vref_code,
    input  logic [8:0]   coarse,
    input  logic [62:0]  fine,
    input  logic [107:0] trim,
    input  logic         cal_en,
    input  logic         host_strobe_en,
    input  logic         mem_read_en,
    input  logic         deser_rst_n,
    input  logic [8:0]   slip,            // a rising bit drops one UI from that line's stream
    output logic [143:0] rdq,
    output logic         dll_lock
);

    localparam int LINES = 9;
    localparam int SLICERS = 18;

    // Fixed per-line seeds of the memory's PRBS7.
    localparam logic [62:0] MEMORY_SEEDS = {7'h11, 7'h5A, 7'h23, 7'h6C, 7'h47, 7'h0F, 7'h72, 7'h39, 7'h7F};

    logic [127:0] decide_table [0:4607];
    logic [63:0]  trim_table [0:17];
    logic [31:0]  timing_table [0:0];

    logic [253:0] pattern [LINES];       // two periods of each line's PRBS7, bit 0 sent first
    int           position [LINES];
    logic [LINES-1:0] swapped;
    logic [LINES-1:0] slip_seen;
    logic         framing_due;
    logic [31:0]  lock_count;
    logic         arm_spoiled;
    logic [159:0] word;
    integer       noise_seed;
    integer       frame_seed;
    string        tables;

    // TABLES
    initial begin
        if (!$value$plusargs("tables=%s", tables)) begin
            $display("afe_model: no +tables=DIR given");
            $finish(2);
        end
        for (int i = 0; i < 4608; i++)
            decide_table[i] = 'x;
        $readmemh({tables, "/decide.hex"}, decide_table);
        $readmemh({tables, "/trim.hex"}, trim_table);
        $readmemh({tables, "/timing.hex"}, timing_table);
        if ($isunknown(decide_table[4607]) || $isunknown(trim_table[17]) || $isunknown(timing_table[0])) begin
            $display("afe_model: tables in %s are missing or short", tables);
            $finish(2);
        end
        noise_seed  = 1234;
        frame_seed  = 77;
        framing_due = 1'b1;
        swapped     = '0;
        slip_seen   = '0;
        rdq         = '0;
        for (int l = 0; l < LINES; l++) begin
            logic [6:0] state;
            state = MEMORY_SEEDS[7*l +: 7];
            for (int n = 0; n < 254; n++) begin
                pattern[l][n] = state[6];
                state         = {state[5:0], state[6] ^ state[5]};
            end
            position[l] = 0;
        end
    end

    // LOOK-UPS FOR THE TESTBENCH
    function automatic logic decision(input int entry, input int v);
        return decide_table[entry][v];
    endfunction

    // First trim code at which the slicer reads 0 with its inputs at VREF, 64 if none.
    function automatic int flip(input int s);
        for (int t = 0; t < 64; t++)
            if (!trim_table[s][t])
                return t;
        return 64;
    endfunction

    function automatic logic [31:0] lock_cycles();
        return timing_table[0];
    endfunction

    // DLL LOCK, COUNTED IN CORE CYCLES FROM THE RELEASE OF START
    // arm lifts the PFD's start mask. Still high as start falls, or raised before lock, it lets one edge
    // detector pair the wrong edges from the clamp, and the loop then never locks (dll_master_tb).
    always @(posedge clk) begin
        if (dll_start) begin
            lock_count  <= 0;
            dll_lock    <= 1'b0;
            arm_spoiled <= dll_arm;
        end else begin
            logic spoiled;
            spoiled = arm_spoiled || (dll_arm && !dll_lock);
            if (lock_count != 32'hFFFF_FFFF)
                lock_count <= lock_count + 1;
            arm_spoiled <= spoiled;
            dll_lock    <= !spoiled && timing_table[0] != 32'hFFFF_FFFF && lock_count + 1 >= timing_table[0];
        end
    end

    // DESERIALISER RESET
    // rdclk stops during the reset, so the outputs clear at once and the word boundary is drawn afresh.
    always @(negedge deser_rst_n) begin
        rdq         <= '0;
        framing_due <= 1'b1;
    end

    // WORDS ON RDCLK
    always @(posedge rdclk) begin
        if (cal_en && host_strobe_en && !mem_read_en) begin
            // Inputs shorted to VREF: every bit is the slicer's output at its trim code.
            for (int s = 0; s < SLICERS; s++)
                for (int k = 0; k < 8; k++)
                    word[16*(s/2) + 2*k + (s%2)] = trim_table[s][trim[6*s +: 6]];
            rdq <= word[143:0];
        end else if (mem_read_en) begin
            // After a deserialiser reset the word boundary and the order of each pair start afresh.
            if (framing_due) begin
                for (int l = 0; l < LINES; l++) begin
                    int skip;
                    skip = $unsigned($random(frame_seed)) % 16;
                    swapped[l] = $unsigned($random(frame_seed)) % 2;
                    position[l] = (position[l] + skip) % 127;
                end
                framing_due <= 1'b0;
            end
            for (int l = 0; l < LINES; l++) begin
                logic [15:0] sent, keep;
                logic [31:0] noise;
                if (slip[l] && !slip_seen[l])
                    position[l] = (position[l] + 1) % 127;
                sent        = pattern[l][position[l] +: 16];
                position[l] = (position[l] + 16) % 127;
                // Bits of a slicer that decides wrong at these codes are replaced by noise.
                if (swapped[l])
                    sent = ((sent & 16'h5555) << 1) | ((sent >> 1) & 16'h5555);
                keep = 16'h0000;
                if (decide_table[((l*2 + 0)*2 + coarse[l])*128 + fine[7*l +: 7]][vref_code]) keep |= 16'h5555;
                if (decide_table[((l*2 + 1)*2 + coarse[l])*128 + fine[7*l +: 7]][vref_code]) keep |= 16'hAAAA;
                noise = $random(noise_seed);
                word[16*l +: 16] = (sent & keep) | (noise[15:0] & ~keep);
            end
            rdq <= word[143:0];
            slip_seen <= slip;
        end else if (host_strobe_en) begin
            // Slicers clocked on an undriven line decide on noise.
            for (int i = 0; i < 144; i += 32)
                word[i +: 32] = $random(noise_seed);
            rdq <= word[143:0];
        end
        // No strobe: the slicers are not clocked and the words hold.
    end

endmodule
