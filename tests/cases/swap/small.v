// Swap step test netlist: two XOR levels and a delay cell, a spare XOR, NAND2s on short and
// long paths, two muxes, two cells of !A & B
module small (clk, rst_n, a, b, c, d, e, y0, y1, y2, y3, y4, y5, y6, y7);
    input clk, rst_n, a, b, c, d, e;
    output y0, y1, y2, y3, y4, y5, y6, y7;
    wire q0, q1, q2, q3, q4, x1, x2, x3, x4, n1, n2, n3, m1, m2, g1, g2;

    sky130_fd_sc_hd__dfrtp_1 r0 (.CLK(clk), .D(a), .RESET_B(rst_n), .Q(q0));
    sky130_fd_sc_hd__dfrtp_1 r1 (.CLK(clk), .D(b), .RESET_B(rst_n), .Q(q1));
    sky130_fd_sc_hd__dfrtp_1 r2 (.CLK(clk), .D(c), .RESET_B(rst_n), .Q(q2));
    sky130_fd_sc_hd__dfrtp_1 r3 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q3));
    sky130_fd_sc_hd__dfrtp_1 r4 (.CLK(clk), .D(e), .RESET_B(rst_n), .Q(q4));

    sky130_fd_sc_hd__xor2_1 x_first (.A(q0), .B(q1), .X(x1));
    sky130_fd_sc_hd__xor2_1 x_second (.A(x1), .B(q2), .X(x2));
    sky130_fd_sc_hd__xor2_1 x_spare (.A(q3), .B(q4), .X(x4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 d_long (.A(x2), .X(x3));
    sky130_fd_sc_hd__nand2_1 n_long (.A(x3), .B(q3), .Y(n1));
    sky130_fd_sc_hd__nand2_1 n_short (.A(q3), .B(q4), .Y(n2));
    sky130_fd_sc_hd__nand2_2 n_wide (.A(q4), .B(q0), .Y(n3));
    sky130_fd_sc_hd__mux2_1 m_select (.A0(x1), .A1(q2), .S(q4), .X(m1));
    sky130_fd_sc_hd__mux2i_1 m_inverting (.A0(q1), .A1(q3), .S(q0), .Y(m2));
    sky130_fd_sc_hd__and2b_1 g_and (.A_N(q0), .B(q3), .X(g1));
    sky130_fd_sc_hd__nor2b_1 g_nor (.A(q1), .B_N(x2), .Y(g2));

    sky130_fd_sc_hd__dfrtp_1 r5 (.CLK(clk), .D(n1), .RESET_B(rst_n), .Q(y0));
    sky130_fd_sc_hd__dfrtp_1 r6 (.CLK(clk), .D(n2), .RESET_B(rst_n), .Q(y1));
    sky130_fd_sc_hd__dfrtp_1 r7 (.CLK(clk), .D(n3), .RESET_B(rst_n), .Q(y2));
    sky130_fd_sc_hd__dfrtp_1 r8 (.CLK(clk), .D(m1), .RESET_B(rst_n), .Q(y3));
    sky130_fd_sc_hd__dfrtp_1 r9 (.CLK(clk), .D(m2), .RESET_B(rst_n), .Q(y4));
    sky130_fd_sc_hd__dfrtp_1 r10 (.CLK(clk), .D(g1), .RESET_B(rst_n), .Q(y5));
    sky130_fd_sc_hd__dfrtp_1 r11 (.CLK(clk), .D(g2), .RESET_B(rst_n), .Q(y6));
    sky130_fd_sc_hd__dfrtp_1 r12 (.CLK(clk), .D(x4), .RESET_B(rst_n), .Q(y7));
endmodule
