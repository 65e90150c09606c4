module flow_counts_part (
    input  clk,
    input  rst_n,
    input  d,
    output q
);
    wire n1, n2;

    sg13g2_buf_1 b1 (.A(d), .X(n1));
    sg13g2_nand2_1 g1 (.A(n1), .B(rst_n), .Y(n2));
    sg13g2_dfrbpq_1 f1 (.D(n2), .CLK(clk), .RESET_B(rst_n), .Q(q));
endmodule

module flow_counts (
    input  clk,
    input  rst_n,
    input  d,
    output q,
    output r
);
    wire a1_q, a2_q, a3_q, a3_qn, l1_q, g1_x, q_n, hi;

    sg13g2_dfrbpq_1 a1 (.D(d), .CLK(clk), .RESET_B(rst_n), .Q(a1_q));
    sg13g2_dfrbpq_2 a2 (.D(a1_q), .CLK(clk), .RESET_B(rst_n), .Q(a2_q));
    sg13g2_dfrbp_1 a3 (.D(a2_q), .CLK(clk), .RESET_B(rst_n), .Q(a3_q), .Q_N(a3_qn));
    sg13g2_sdfrbpq_1 s1 (.D(a3_q), .SCD(a3_qn), .SCE(hi), .CLK(clk), .RESET_B(rst_n), .Q(r));
    sg13g2_dlhq_1 l1 (.D(a1_q), .GATE(clk), .Q(l1_q));
    sg13g2_dlygate4sd3_1 g1 (.A(l1_q), .X(g1_x));
    sg13g2_tiehi t1 (.L_HI(hi));
    sg13g2_inv_1 i1 (.A(g1_x), .Y(q_n));
    flow_counts_part p1 (.clk(clk), .rst_n(rst_n), .d(q_n), .q(q));
endmodule
