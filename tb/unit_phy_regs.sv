// Unit testbench of phy_regs: reset values, registered reads, clamps, code writes, counters, start and cycles.
`timescale 1ns / 1ps
module unit_phy_regs;

    `include "checks.svh"

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [7:0]   addr = '0;
    logic [31:0]  wdata = '0;
    logic         we = 1'b0;
    logic [31:0]  rdata;

    logic         start, skip_dll, skip_cal, skip_align, skip_train, chk_align;
    logic [15:0]  dll_timeout;
    logic [3:0]   fine_step;
    logic [7:0]   train_settle, train_words, cal_votes, cal_settle;
    logic         codes_busy = 1'b0;
    logic         load_vref;
    logic [8:0]   load_line;
    logic [17:0]  load_trim;

    logic [3:0]   status = 4'd5;
    logic         ready = 1'b0;
    logic [8:0]   line_fail = 9'h101;
    logic         fifo_overflow = 1'b1;
    logic         fifo_underflow = 1'b0;
    logic [17:0]  cal_fail = 18'h2_0001;
    logic [17:0]  chk_locked = 18'h2_30a5;
    logic [6:0]   vref_code = 7'd93;
    logic [8:0]   coarse = 9'b1_0000_0101;
    logic [62:0]  fine;
    logic [107:0] trim;
    logic [31:0]  chk_bits = 32'hcafe_0123;
    logic [143:0] chk_errors;

    always #5 clk = !clk;

    phy_regs u_regs (.*);

    // DISTINCT INPUT PATTERNS
    // Each line and slicer gets its own value so that an address or packing off by one reads a neighbour.
    initial begin
        for (int line = 0; line < 9; line++) begin
            fine[7 * line +: 7]         = 7'(10 + 11 * line);
            chk_errors[16 * line +: 16] = 16'h1100 * 16'(line + 1) + 16'(3 * line);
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

    // Reads are registered: the address is set between edges and rdata taken 1 ns after the next edge.
    logic [31:0] value_read;
    task automatic read(input logic [7:0] address);
        @(negedge clk);
        addr = address;
        @(posedge clk);
        #1 value_read = rdata;
    endtask

    int starts = 0;
    always @(posedge clk) if (rst_n) starts += start;

    // Load pulses seen at clock edges, one bit per code register
    logic [27:0] loads_seen = '0;
    always @(posedge clk) loads_seen |= {load_trim, load_line, load_vref};

    initial begin
        // RESET VALUES
        #12;
        check("rdata in reset", rdata, 32'h0);
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #1 check("start pulses once after reset", starts, 1);
        repeat (3) @(posedge clk);
        check("no further start", starts, 1);

        read(8'h00);
        check("CTRL at reset", value_read, 32'h0);
        read(8'h02);
        check("DLL_TIMEOUT at reset", value_read, 32'd500);
        read(8'h03);
        check("TRAIN at reset", value_read, 32'h0010_1008);
        read(8'h04);
        check("CAL at reset", value_read, 32'h0000_1007);

        // ONE CYCLE OF READ LATENCY
        @(negedge clk);
        addr = 8'h07;
        #1 check("rdata holds CAL until the edge", rdata, 32'h0000_1007);
        @(posedge clk);
        #1 check("CHK_LOCKED one edge after its address", rdata, 32'h2_30a5);
        chk_locked = 18'h1_0001;
        #1 check("rdata holds while the register changes", rdata, 32'h2_30a5);
        @(posedge clk);
        #1 check("rdata follows the register at the next edge", rdata, 32'h1_0001);

        // STATUS INPUTS
        read(8'h01);
        check("STATUS", value_read, {7'd0, 9'h101, 9'd0, 1'b0, 1'b1, 1'b0, 4'd5});
        read(8'h06);
        check("CAL_FAIL", value_read, 32'h2_0001);
        read(8'h08);
        check("VREF", value_read, 32'd93);
        read(8'h80);
        check("BITS", value_read, 32'hcafe_0123);
        for (int line = 0; line < 9; line++) begin
            read(8'h10 + 8'(line));
            check($sformatf("LINE_%0d", line), value_read, {23'd0, coarse[line], 1'b0, 7'(10 + 11 * line)});
            read(8'h90 + 8'(line));
            check($sformatf("ERRORS_%0d", line), value_read, 32'(16'h1100 * 16'(line + 1) + 16'(3 * line)));
        end
        for (int slicer = 0; slicer < 18; slicer++) begin
            read(8'h30 + 8'(slicer));
            check($sformatf("TRIM_%0d", slicer), value_read, 32'(5 + 3 * slicer));
        end
        read(8'h09);
        check("unused address 0x09 (FORCE_VREF before)", value_read, 0);
        read(8'h20);
        check("unused address 0x20 (FORCE_LINE_0 before)", value_read, 0);
        read(8'h50);
        check("unused address 0x50 (FORCE_TRIM_0 before)", value_read, 0);
        read(8'h81);
        check("unused address 0x81 (BITS_1 before)", value_read, 0);
        read(8'h19);
        check("unused address 0x19", value_read, 0);
        read(8'h42);
        check("unused address 0x42", value_read, 0);
        read(8'h99);
        check("unused address 0x99", value_read, 0);
        read(8'hff);
        check("unused address 0xff", value_read, 0);

        // CONTROL
        write(8'h00, 32'h0000_031e);
        read(8'h00);
        check("CTRL read back, bit 8 unused", value_read, 32'h0000_021e);
        check("control pins", {chk_align, skip_train, skip_align, skip_cal, skip_dll}, 5'b1_1111);
        check("no start from a write with bit 0 clear", starts, 1);
        write(8'h00, 32'h0000_0001);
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
        write(8'h03, 32'h00ff_ff01);
        read(8'h03);
        check("TRAIN at its slowest", value_read, 32'h00ff_ff01);
        write(8'h04, 32'h0000_2009);
        read(8'h04);
        check("CAL read back", value_read, 32'h2009);
        check("cal pins", {cal_settle, cal_votes}, 16'h2009);

        // CODE WRITES
        // Each write pulses the load of its own code for one edge, and none while the codes are busy.
        check("no load before the code writes", loads_seen, 0);
        write(8'h08, 32'hffff_ff85);
        check("VREF write loads vref alone", loads_seen, 28'h1);
        loads_seen = '0;
        write(8'h13, 32'h0000_017b);
        check("LINE_3 write loads line 3 alone", loads_seen, 28'h1 << 4);
        loads_seen = '0;
        write(8'h18, 32'h0000_0105);
        check("LINE_8 write loads line 8 alone", loads_seen, 28'h1 << 9);
        loads_seen = '0;
        write(8'h30, 32'h0000_003f);
        check("TRIM_0 write loads slicer 0 alone", loads_seen, 28'h1 << 10);
        loads_seen = '0;
        write(8'h41, 32'h0000_0011);
        check("TRIM_17 write loads slicer 17 alone", loads_seen, 28'h1 << 27);
        loads_seen = '0;
        codes_busy = 1'b1;
        write(8'h08, 32'h5);
        write(8'h10, 32'h5);
        write(8'h35, 32'h5);
        check("no load while calibration or training runs", loads_seen, 0);
        codes_busy = 1'b0;
        write(8'h19, 32'hffff_ffff);
        write(8'h2f, 32'hffff_ffff);
        check("no load from the addresses beside the codes", loads_seen, 0);
        read(8'h19);
        check("write to unused address", value_read, 0);

        // BRING-UP CYCLES
        // The edge with start high clears the count, and the 19 edges after it count.
        write(8'h00, 32'h1);
        repeat (19) @(negedge clk);
        read(8'h05);
        check("cycles after start", value_read, 20);
        ready = 1'b1;
        repeat (5) @(negedge clk);
        read(8'h05);
        check("cycles held while ready", value_read, 21);
        // The count is set 16 short of its top rather than run for a million cycles.
        ready = 1'b0;
        @(negedge clk);
        force u_regs.cycles = 20'hf_fff0;
        @(negedge clk);
        release u_regs.cycles;
        repeat (30) @(negedge clk);
        read(8'h05);
        check("cycles saturate at 20 bits", value_read, 32'h000f_ffff);

        report_and_finish();
    end

endmodule
