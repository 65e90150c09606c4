// Unit testbench of reset_sync: release on the second clk edge, assertion without a clock.
`timescale 1ns / 1ps
module unit_reset_sync;

    `include "checks.svh"

    logic clk = 1'b0;
    logic clk_on = 1'b0;
    logic rst_n = 1'b0;
    logic rst_out_n;
    logic idle_out_n;

    always #5 if (clk_on) clk = !clk; else clk = 1'b0;

    reset_sync u_sync (.clk, .rst_n, .rst_out_n);
    reset_sync u_idle (.clk(1'b0), .rst_n(1'b0), .rst_out_n(idle_out_n));

    initial begin
        #1;
        check("low from time 0 without a clock", {idle_out_n, rst_out_n}, 2'b00);

        // RELEASE
        // rst_n rises 2 ns after a falling clk edge, so the output must rise on the second rising edge.
        clk_on = 1'b1;
        repeat (3) @(negedge clk);
        #2 rst_n = 1'b1;
        @(posedge clk);
        #1 check("low after the first edge", rst_out_n, 1'b0);
        @(posedge clk);
        #1 check("high after the second edge", rst_out_n, 1'b1);

        // ASSERTION WITHOUT A CLOCK
        clk_on = 1'b0;
        #20 rst_n = 1'b0;
        #0.1 check("low at once with the clock stopped", rst_out_n, 1'b0);
        #20 rst_n = 1'b1;
        #50 check("held low until the clock runs", rst_out_n, 1'b0);
        clk_on = 1'b1;
        @(posedge clk);
        #1 check("low one edge after the clock returns", rst_out_n, 1'b0);
        @(posedge clk);
        #1 check("high two edges after the clock returns", rst_out_n, 1'b1);
        check("idle instance still low", idle_out_n, 1'b0);

        report_and_finish();
    end

endmodule
