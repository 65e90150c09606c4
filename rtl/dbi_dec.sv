// DC bus inversion decoder.
module dbi_dec (
    input  logic [7:0] dq,
    input  logic       dbi_n,
    output logic [7:0] data
);

    assign data = dbi_n ? dq : ~dq;

endmodule
