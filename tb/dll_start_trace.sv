// Trace of phy_logic's dll_start and dll_arm from reset release, one line a core cycle.
`timescale 1ns / 1ps
module dll_start_trace;

    localparam int CYCLES = 200;

    logic         clk = 1'b0;
    logic         clk200 = 1'b0;
    logic         rst_n = 1'b0;
    logic [31:0]  reg_rdata;
    logic         dll_start, dll_arm;
    logic [6:0]   vref_code;
    logic [8:0]   coarse;
    logic [62:0]  fine;
    logic [107:0] trim;
    logic         cal_en, host_strobe_en, mem_read_en, deser_rst_n;
    logic [71:0]  wr_word;
    logic         ready;
    logic [3:0]   status;
    logic [8:0]   line_fail;

    always #2.5 clk200 = !clk200;
    always @(posedge clk200) clk = !clk;

    // No lock and no read words, so the sequencer waits in its lock step.
    phy_logic dut (
        .clk, .rst_n, .rdclk(1'b0), .reg_addr(8'h00), .reg_wdata(32'h0), .reg_we(1'b0), .reg_rdata,
        .dll_start, .dll_arm, .dll_lock(1'b0), .vref_code, .coarse, .fine, .trim, .cal_en, .host_strobe_en,
        .mem_read_en, .deser_rst_n, .rdq(144'h0), .clk200, .wr_word, .ready, .status, .line_fail
    );

    initial begin
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge clk);
            #1 $display("cycle %0d dll_start %b dll_arm %b", cycle, dll_start, dll_arm);
        end
        $finish;
    end

endmodule
