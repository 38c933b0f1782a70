// The race bench's clock tree and flip-flops (clkbuf_4, two clkbuf_8, 30 dfrtp_1), for OpenSTA
module race_tree (clk, rst_n, d, ra2, ra1, ra0, ra2_n, ra1_n, ra0_n, rcol1_n, rcol0_n);
    input clk, rst_n, d;
    output ra2, ra1, ra0, ra2_n, ra1_n, ra0_n, rcol1_n, rcol0_n;
    wire ck_root, ck_a, ck_b;

    sky130_fd_sc_hd__clkbuf_4 ck_root_buf (.A(clk), .X(ck_root));
    sky130_fd_sc_hd__clkbuf_8 ck_a_buf (.A(ck_root), .X(ck_a));
    sky130_fd_sc_hd__clkbuf_8 ck_b_buf (.A(ck_root), .X(ck_b));

    sky130_fd_sc_hd__dfrtp_1 ra2_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q(ra2));
    sky130_fd_sc_hd__dfrtp_1 ra1_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q(ra1));
    sky130_fd_sc_hd__dfrtp_1 ra0_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q(ra0));
    sky130_fd_sc_hd__dfrtp_1 ra2_n_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q(ra2_n));
    sky130_fd_sc_hd__dfrtp_1 ra1_n_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q(ra1_n));
    sky130_fd_sc_hd__dfrtp_1 ra0_n_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q(ra0_n));
    sky130_fd_sc_hd__dfrtp_1 rcol1_n_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q(rcol1_n));
    sky130_fd_sc_hd__dfrtp_1 rcol0_n_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q(rcol0_n));
    sky130_fd_sc_hd__dfrtp_1 a6_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 a7_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 a8_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 a9_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 a10_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 a11_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 a12_reg (.CLK(ck_a), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b0_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b1_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b2_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b3_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b4_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b5_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b6_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b7_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b8_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b9_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b10_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b11_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b12_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b13_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
    sky130_fd_sc_hd__dfrtp_1 b14_reg (.CLK(ck_b), .D(d), .RESET_B(rst_n), .Q());
endmodule
