// Unit testbench of phy_regs: reset values, read back, clamps, packing of codes and counters, start and cycles.
`timescale 1ns / 1ps
module unit_phy_regs;

    `include "checks.svh"

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [7:0]   addr = '0;
    logic [31:0]  wdata = '0;
    logic         we = 1'b0;
    logic [31:0]  rdata;

    logic         start, skip_dll, skip_cal, skip_align, skip_train, force_codes, chk_align;
    logic [15:0]  dll_timeout;
    logic [3:0]   fine_step;
    logic [7:0]   train_settle, train_words, cal_votes, cal_settle;
    logic [6:0]   force_vref;
    logic [8:0]   force_coarse;
    logic [62:0]  force_fine;
    logic [107:0] force_trim;

    logic [3:0]   status = 4'd5;
    logic         ready = 1'b0;
    logic [8:0]   line_fail = 9'h101;
    logic         fifo_overflow = 1'b1;
    logic         fifo_underflow = 1'b0;
    logic [17:0]  cal_fail = 18'h2_0001;
    logic [8:0]   chk_locked = 9'h0a5;
    logic [6:0]   vref_code = 7'd93;
    logic [8:0]   coarse = 9'b1_0000_0101;
    logic [62:0]  fine;
    logic [107:0] trim;
    logic [287:0] chk_bits, chk_errors;

    always #5 clk = !clk;

    phy_regs u_regs (.*);

    // DISTINCT INPUT PATTERNS
    // Each line and slicer gets its own value so that an address or packing off by one reads a neighbour.
    initial begin
        for (int line = 0; line < 9; line++) begin
            fine[7 * line +: 7]        = 7'(10 + 11 * line);
            chk_bits[32 * line +: 32]  = 32'h1000_0000 * (line + 1) + 32'(line);
            chk_errors[32 * line +: 32] = 32'h0100_0000 * (line + 1) + 32'(3 * line);
        end
        for (int slicer = 0; slicer < 18; slicer++)
            trim[6 * slicer +: 6] = 6'(5 + 3 * slicer);
    end

    task automatic write(input logic [7:0] address, input logic [31:0] value);
        @(negedge clk);
        addr = address;
        wdata = value;
        we = 1'b1;
        @(negedge clk);
        we = 1'b0;
    endtask

    // Reads are combinational, so the address is set between clock edges and rdata taken 1 ns later.
    logic [31:0] value_read;
    task automatic read(input logic [7:0] address);
        addr = address;
        #1;
        value_read = rdata;
    endtask

    int starts = 0;
    always @(posedge clk) starts += start;

    initial begin
        // RESET VALUES
        #12;
        read(8'h00);
        check("CTRL at reset", value_read, 32'h0);
        read(8'h02);
        check("DLL_TIMEOUT at reset", value_read, 32'd500);
        read(8'h03);
        check("TRAIN at reset", value_read, 32'h0010_1008);
        read(8'h04);
        check("CAL at reset", value_read, 32'h0000_1007);
        read(8'h09);
        check("FORCE_VREF at reset", value_read, 32'd64);
        read(8'h20);
        check("FORCE_LINE_0 at reset", value_read, 32'd64);
        read(8'h28);
        check("FORCE_LINE_8 at reset", value_read, 32'd64);
        read(8'h50);
        check("FORCE_TRIM_0 at reset", value_read, 32'd32);
        read(8'h61);
        check("FORCE_TRIM_17 at reset", value_read, 32'd32);
        check("force_trim pins at reset", force_trim, {18{6'd32}});
        check("start during reset", start, 0);

        // START AFTER RESET
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check("start pulses after reset", starts, 1);

        // STATUS INPUTS
        read(8'h01);
        check("STATUS", value_read, {7'd0, 9'h101, 9'd0, 1'b0, 1'b1, 1'b0, 4'd5});
        read(8'h06);
        check("CAL_FAIL", value_read, 32'h2_0001);
        read(8'h07);
        check("CHK_LOCKED", value_read, 32'h0a5);
        read(8'h08);
        check("VREF", value_read, 32'd93);
        for (int line = 0; line < 9; line++) begin
            read(8'h10 + 8'(line));
            check($sformatf("LINE_%0d", line), value_read, {23'd0, coarse[line], 1'b0, 7'(10 + 11 * line)});
            read(8'h80 + 8'(line));
            check($sformatf("BITS_%0d", line), value_read, 32'h1000_0000 * (line + 1) + 32'(line));
            read(8'h90 + 8'(line));
            check($sformatf("ERRORS_%0d", line), value_read, 32'h0100_0000 * (line + 1) + 32'(3 * line));
        end
        for (int slicer = 0; slicer < 18; slicer++) begin
            read(8'h30 + 8'(slicer));
            check($sformatf("TRIM_%0d", slicer), value_read, 32'(5 + 3 * slicer));
        end
        read(8'h0a);
        check("unused address 0x0a", value_read, 0);
        read(8'h19);
        check("unused address 0x19", value_read, 0);
        read(8'h42);
        check("unused address 0x42", value_read, 0);
        read(8'hff);
        check("unused address 0xff", value_read, 0);

        // CONTROL
        write(8'h00, 32'h0000_0316);
        read(8'h00);
        check("CTRL read back", value_read, 32'h0000_0316);
        check("control pins", {chk_align, force_codes, skip_train, skip_align, skip_cal, skip_dll}, 6'b11_1011);
        check("no start from a write with bit 0 clear", starts, 1);
        write(8'h00, 32'h0000_0001);
        @(negedge clk);
        check("start from a write", starts, 2);
        read(8'h00);
        check("CTRL after start", value_read, 32'h0);

        // SETTINGS AND CLAMPS
        write(8'h02, 32'hdead_1234);
        read(8'h02);
        check("DLL_TIMEOUT read back", value_read, 32'h1234);
        check("dll_timeout pins", dll_timeout, 16'h1234);
        write(8'h03, 32'h0020_0605);
        read(8'h03);
        check("TRAIN read back", value_read, 32'h0020_0605);
        write(8'h03, 32'h0020_020c);
        read(8'h03);
        check("TRAIN clamped high step, short settle", value_read, 32'h0020_0408);
        write(8'h03, 32'h0020_0000);
        read(8'h03);
        check("TRAIN clamped zero step", value_read, 32'h0020_0401);
        write(8'h04, 32'h0000_2009);
        read(8'h04);
        check("CAL read back", value_read, 32'h2009);
        check("cal pins", {cal_settle, cal_votes}, 16'h2009);

        // FORCED CODES
        write(8'h09, 32'hffff_ff85);
        read(8'h09);
        check("FORCE_VREF read back", value_read, 32'h05);
        write(8'h23, 32'h0000_017b);
        read(8'h23);
        check("FORCE_LINE_3 read back", value_read, 32'h17b);
        check("force_fine line 3", force_fine[27:21], 7'h7b);
        check("force_coarse", force_coarse, 9'b0_0000_1000);
        check("force_fine line 2 untouched", force_fine[20:14], 7'd64);
        check("force_fine line 4 untouched", force_fine[34:28], 7'd64);
        write(8'h28, 32'h0000_0105);
        check("force line 8", {force_coarse[8], force_fine[62:56]}, {1'b1, 7'h05});
        write(8'h61, 32'h0000_0011);
        read(8'h61);
        check("FORCE_TRIM_17 read back", value_read, 32'h11);
        check("force_trim slicer 17", force_trim[107:102], 6'h11);
        check("force_trim slicer 16 untouched", force_trim[101:96], 6'd32);
        write(8'h50, 32'h0000_003f);
        check("force_trim slicer 0", force_trim[5:0], 6'h3f);
        check("force_trim slicer 1 untouched", force_trim[11:6], 6'd32);
        write(8'h19, 32'hffff_ffff);
        read(8'h19);
        check("write to unused address", value_read, 0);
        write(8'h10, 32'h0000_0000);
        read(8'h10);
        check("write to read-only LINE_0", value_read, {23'd0, coarse[0], 1'b0, 7'd10});

        // BRING-UP CYCLES
        // The edge with start high clears the count, and the 19 edges after it count.
        write(8'h00, 32'h1);
        repeat (20) @(negedge clk);
        read(8'h05);
        check("cycles after start", value_read, 19);
        ready = 1'b1;
        repeat (5) @(negedge clk);
        read(8'h05);
        check("cycles held while ready", value_read, 19);

        report_and_finish();
    end

endmodule
