// Unit testbench of dbi_enc over every byte, with the round trip through dbi_dec.
`timescale 1ns / 1ps
module unit_dbi_enc;

    `include "checks.svh"

    logic [7:0] data;
    logic [7:0] dq;
    logic       dbi_n;
    logic [7:0] decoded;

    dbi_enc u_enc (.data, .dq, .dbi_n);
    dbi_dec u_dec (.dq, .dbi_n, .data(decoded));

    initial begin
        int worst_low;
        int inverted;

        // KNOWN BYTES
        // 0x0f has four zeros and stays, 0x07 has five and is inverted.
        data = 8'h00; #1; check("00", {dbi_n, dq}, {1'b0, 8'hff});
        data = 8'hff; #1; check("ff", {dbi_n, dq}, {1'b1, 8'hff});
        data = 8'h0f; #1; check("0f", {dbi_n, dq}, {1'b1, 8'h0f});
        data = 8'h07; #1; check("07", {dbi_n, dq}, {1'b0, 8'hf8});
        data = 8'he0; #1; check("e0", {dbi_n, dq}, {1'b0, 8'h1f});
        data = 8'h96; #1; check("96", {dbi_n, dq}, {1'b1, 8'h96});
        data = 8'h01; #1; check("01", {dbi_n, dq}, {1'b0, 8'hfe});

        // EVERY BYTE
        worst_low = 0;
        inverted = 0;
        for (int value = 0; value < 256; value++) begin
            int low;
            data = 8'(value);
            #1;
            low = 9 - $countones({dbi_n, dq});
            if (low > worst_low)
                worst_low = low;
            inverted += !dbi_n;
            check($sformatf("round trip %02h", value), decoded, data);
        end
        check("most lines low over 256 bytes", worst_low, 4);

        // Bytes with five or more zeros: C(8,5) + C(8,6) + C(8,7) + C(8,8) = 56 + 28 + 8 + 1.
        check("bytes inverted", inverted, 93);

        report_and_finish();
    end

endmodule
