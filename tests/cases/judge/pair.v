// Judge test netlist: an XOR that ptl_xor2_1 makes faster at both corners, an XOR behind a
// slow inverter where it is slower at tt only, and a cell of !A & B
module pair (clk, a, b, c, d, e, f, y0, y1, y2);
    input clk, a, b, c, d, e, f;
    output y0, y1, y2;
    wire qa, qb, qc, qd, qe, qf, ic, xh, xs, g;

    sky130_fd_sc_hd__dfxtp_1 ra (.CLK(clk), .D(a), .Q(qa));
    sky130_fd_sc_hd__dfxtp_1 rb (.CLK(clk), .D(b), .Q(qb));
    sky130_fd_sc_hd__dfxtp_1 rc (.CLK(clk), .D(c), .Q(qc));
    sky130_fd_sc_hd__dfxtp_1 rd (.CLK(clk), .D(d), .Q(qd));
    sky130_fd_sc_hd__dfxtp_1 re (.CLK(clk), .D(e), .Q(qe));
    sky130_fd_sc_hd__dfxtp_1 rf (.CLK(clk), .D(f), .Q(qf));

    sky130_fd_sc_hd__xor2_1 helps (.A(qa), .B(qb), .X(xh));
    sky130_fd_sc_hd__inv_1 slow_driver (.A(qc), .Y(ic));
    sky130_fd_sc_hd__xor2_1 tt_only (.A(ic), .B(qd), .X(xs));
    sky130_fd_sc_hd__and2b_1 renamed (.A_N(qe), .B(qf), .X(g));

    sky130_fd_sc_hd__dfxtp_1 r0 (.CLK(clk), .D(xh), .Q(y0));
    sky130_fd_sc_hd__dfxtp_1 r1 (.CLK(clk), .D(xs), .Q(y1));
    sky130_fd_sc_hd__dfxtp_1 r2 (.CLK(clk), .D(g), .Q(y2));
endmodule
