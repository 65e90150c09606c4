// Unit testbench of dbi_dec.
`timescale 1ns / 1ps
module unit_dbi_dec;

    `include "checks.svh"

    logic [7:0] dq;
    logic       dbi_n;
    logic [7:0] data;

    dbi_dec u_dec (.dq, .dbi_n, .data);

    initial begin
        dq = 8'h3c; dbi_n = 1'b1; #1; check("3c sent plain", data, 8'h3c);
        dq = 8'h3c; dbi_n = 1'b0; #1; check("3c sent inverted", data, 8'hc3);
        dq = 8'hf8; dbi_n = 1'b0; #1; check("f8 sent inverted", data, 8'h07);
        dq = 8'h81; dbi_n = 1'b1; #1; check("81 sent plain", data, 8'h81);

        for (int value = 0; value < 256; value++) begin
            dq = 8'(value);
            dbi_n = 1'b0;
            #1;
            check($sformatf("inverted %02h", value), data, 8'(~dq));
            dbi_n = 1'b1;
            #1;
            check($sformatf("plain %02h", value), data, dq);
        end

        report_and_finish();
    end

endmodule
