// DC bus inversion encoder that sends a byte with more than four zeros inverted.
module dbi_enc (
    input  logic [7:0] data,
    output logic [7:0] dq,
    output logic       dbi_n
);

    logic [3:0] zeros;

    always_comb begin
        zeros = '0;
        for (int k = 0; k < 8; k++)
            zeros = zeros + 4'(!data[k]);
        dbi_n = zeros <= 4'd4;
        dq    = dbi_n ? data : ~data;
    end

endmodule
