module flow_tiny (
    input  clk_a,
    input  clk_b,
    input  rst_n,
    input  d,
    output q
);
    wire a1_q, n1, a2_d, a2_q, b1_q;

    sg13g2_dfrbpq_1 a1 (.D(d), .CLK(clk_a), .RESET_B(rst_n), .Q(a1_q));
    sg13g2_buf_1 u1 (.A(a1_q), .X(n1));
    sg13g2_buf_1 u2 (.A(n1), .X(a2_d));
    sg13g2_dfrbpq_1 a2 (.D(a2_d), .CLK(clk_a), .RESET_B(rst_n), .Q(a2_q));
    sg13g2_dfrbpq_1 b1_meta (.D(a2_q), .CLK(clk_b), .RESET_B(rst_n), .Q(b1_q));
    sg13g2_dfrbpq_1 b2 (.D(b1_q), .CLK(clk_b), .RESET_B(rst_n), .Q(q));
endmodule
