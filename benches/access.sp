* access: far row and column, reads of 0 and 1 in each speed at 125 MHz
* Written by scripts/gen_benches.py; edit the generator, not this deck.

.include ../circuits/ilmdice.sp

* clock and inputs, each through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 2e-09 1e-10 1e-10 3.9e-09 8e-09)
xb_clk clk_src vss vss vio vio clk sky130_fd_sc_hd__buf_1
vrst_n rst_n_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd})
xb_rst_n rst_n_src vss vss vio vio rst_n sky130_fd_sc_hd__buf_1
vcs cs_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd} 6.2e-08 {1*vdd} 6.21e-08 {0*vdd})
xb_cs cs_src vss vss vio vio cs sky130_fd_sc_hd__buf_1
vwe we_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd} 2.2e-08 {1*vdd} 2.21e-08 {0*vdd})
xb_we we_src vss vss vio vio we sky130_fd_sc_hd__buf_1
vrobust robust_src 0 pwl(0 {0*vdd} 4.6e-08 {0*vdd} 4.61e-08 {1*vdd} 6.2e-08 {1*vdd} 6.21e-08 {0*vdd})
xb_robust robust_src vss vss vio vio robust sky130_fd_sc_hd__buf_1
va0 a0_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd} 1.4e-08 {1*vdd} 1.41e-08 {0*vdd} 3e-08 {0*vdd} 3.01e-08 {1*vdd} 3.8e-08 {1*vdd} 3.81e-08 {0*vdd} 4.6e-08 {0*vdd} 4.61e-08 {1*vdd} 5.4e-08 {1*vdd} 5.41e-08 {0*vdd})
xb_a0 a0_src vss vss vio vio a0 sky130_fd_sc_hd__buf_1
va1 a1_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd} 6.2e-08 {1*vdd} 6.21e-08 {0*vdd})
xb_a1 a1_src vss vss vio vio a1 sky130_fd_sc_hd__buf_1
va2 a2_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd} 6.2e-08 {1*vdd} 6.21e-08 {0*vdd})
xb_a2 a2_src vss vss vio vio a2 sky130_fd_sc_hd__buf_1
va3 a3_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd} 6.2e-08 {1*vdd} 6.21e-08 {0*vdd})
xb_a3 a3_src vss vss vio vio a3 sky130_fd_sc_hd__buf_1
vdin0 din0_src 0 pwl(0 {0*vdd} 1.4e-08 {0*vdd} 1.41e-08 {1*vdd} 2.2e-08 {1*vdd} 2.21e-08 {0*vdd})
xb_din0 din0_src vss vss vio vio din0 sky130_fd_sc_hd__buf_1
vdin1 din1_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd} 1.4e-08 {1*vdd} 1.41e-08 {0*vdd})
xb_din1 din1_src vss vss vio vio din1 sky130_fd_sc_hd__buf_1
vdin2 din2_src 0 pwl(0 {0*vdd} 1.4e-08 {0*vdd} 1.41e-08 {1*vdd} 2.2e-08 {1*vdd} 2.21e-08 {0*vdd})
xb_din2 din2_src vss vss vio vio din2 sky130_fd_sc_hd__buf_1
vdin3 din3_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd} 1.4e-08 {1*vdd} 1.41e-08 {0*vdd})
xb_din3 din3_src vss vss vio vio din3 sky130_fd_sc_hd__buf_1
vdin4 din4_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd} 1.4e-08 {1*vdd} 1.41e-08 {0*vdd})
xb_din4 din4_src vss vss vio vio din4 sky130_fd_sc_hd__buf_1
vdin5 din5_src 0 pwl(0 {0*vdd} 1.4e-08 {0*vdd} 1.41e-08 {1*vdd} 2.2e-08 {1*vdd} 2.21e-08 {0*vdd})
xb_din5 din5_src vss vss vio vio din5 sky130_fd_sc_hd__buf_1
vdin6 din6_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd} 1.4e-08 {1*vdd} 1.41e-08 {0*vdd})
xb_din6 din6_src vss vss vio vio din6 sky130_fd_sc_hd__buf_1
vdin7 din7_src 0 pwl(0 {0*vdd} 1.4e-08 {0*vdd} 1.41e-08 {1*vdd} 2.2e-08 {1*vdd} 2.21e-08 {0*vdd})
xb_din7 din7_src vss vss vio vio din7 sky130_fd_sc_hd__buf_1
vdin8 din8_src 0 pwl(0 {0*vdd} 1.4e-08 {0*vdd} 1.41e-08 {1*vdd} 2.2e-08 {1*vdd} 2.21e-08 {0*vdd})
xb_din8 din8_src vss vss vio vio din8 sky130_fd_sc_hd__buf_1
vdin9 din9_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd} 1.4e-08 {1*vdd} 1.41e-08 {0*vdd})
xb_din9 din9_src vss vss vio vio din9 sky130_fd_sc_hd__buf_1
vdin10 din10_src 0 pwl(0 {0*vdd} 1.4e-08 {0*vdd} 1.41e-08 {1*vdd} 2.2e-08 {1*vdd} 2.21e-08 {0*vdd})
xb_din10 din10_src vss vss vio vio din10 sky130_fd_sc_hd__buf_1
vdin11 din11_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd} 1.4e-08 {1*vdd} 1.41e-08 {0*vdd})
xb_din11 din11_src vss vss vio vio din11 sky130_fd_sc_hd__buf_1
vdin12 din12_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd} 1.4e-08 {1*vdd} 1.41e-08 {0*vdd})
xb_din12 din12_src vss vss vio vio din12 sky130_fd_sc_hd__buf_1
vdin13 din13_src 0 pwl(0 {0*vdd} 1.4e-08 {0*vdd} 1.41e-08 {1*vdd} 2.2e-08 {1*vdd} 2.21e-08 {0*vdd})
xb_din13 din13_src vss vss vio vio din13 sky130_fd_sc_hd__buf_1
vdin14 din14_src 0 pwl(0 {0*vdd} 6e-09 {0*vdd} 6.1e-09 {1*vdd} 1.4e-08 {1*vdd} 1.41e-08 {0*vdd})
xb_din14 din14_src vss vss vio vio din14 sky130_fd_sc_hd__buf_1
vdin15 din15_src 0 pwl(0 {0*vdd} 1.4e-08 {0*vdd} 1.41e-08 {1*vdd} 2.2e-08 {1*vdd} 2.21e-08 {0*vdd})
xb_din15 din15_src vss vss vio vio din15 sky130_fd_sc_hd__buf_1

* macro and its loads
xdut clk rst_n cs we robust a3 a2 a1 a0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vddm vss ilmdice
cl0 dout0 vss 10f
cl1 dout1 vss 10f
cl2 dout2 vss 10f
cl3 dout3 vss 10f
cl4 dout4 vss 10f
cl5 dout5 vss 10f
cl6 dout6 vss 10f
cl7 dout7 vss 10f
cl8 dout8 vss 10f
cl9 dout9 vss 10f
cl10 dout10 vss 10f
cl11 dout11 vss 10f
cl12 dout12 vss 10f
cl13 dout13 vss 10f
cl14 dout14 vss 10f
cl15 dout15 vss 10f

* supplies: the macro's own, and one for the bench drivers
vddm vddm 0 {vdd}
vio vio 0 {vdd}
vss vss 0 0

* every cell starts as the complement of what is written to it
.ic v(xdut.xarr.xs0.xc0r0.n0)={vdd} v(xdut.xarr.xs0.xc0r0.n2)={vdd} v(xdut.xarr.xs0.xc0r0.n1)=0 v(xdut.xarr.xs0.xc0r0.n3)=0
.ic v(xdut.xarr.xs1.xc0r0.n0)=0 v(xdut.xarr.xs1.xc0r0.n2)=0 v(xdut.xarr.xs1.xc0r0.n1)={vdd} v(xdut.xarr.xs1.xc0r0.n3)={vdd}
.ic v(xdut.xarr.xs2.xc0r0.n0)={vdd} v(xdut.xarr.xs2.xc0r0.n2)={vdd} v(xdut.xarr.xs2.xc0r0.n1)=0 v(xdut.xarr.xs2.xc0r0.n3)=0
.ic v(xdut.xarr.xs3.xc0r0.n0)=0 v(xdut.xarr.xs3.xc0r0.n2)=0 v(xdut.xarr.xs3.xc0r0.n1)={vdd} v(xdut.xarr.xs3.xc0r0.n3)={vdd}
.ic v(xdut.xarr.xs4.xc0r0.n0)={vdd} v(xdut.xarr.xs4.xc0r0.n2)={vdd} v(xdut.xarr.xs4.xc0r0.n1)=0 v(xdut.xarr.xs4.xc0r0.n3)=0
.ic v(xdut.xarr.xs5.xc0r0.n0)=0 v(xdut.xarr.xs5.xc0r0.n2)=0 v(xdut.xarr.xs5.xc0r0.n1)={vdd} v(xdut.xarr.xs5.xc0r0.n3)={vdd}
.ic v(xdut.xarr.xs6.xc0r0.n0)={vdd} v(xdut.xarr.xs6.xc0r0.n2)={vdd} v(xdut.xarr.xs6.xc0r0.n1)=0 v(xdut.xarr.xs6.xc0r0.n3)=0
.ic v(xdut.xarr.xs7.xc0r0.n0)=0 v(xdut.xarr.xs7.xc0r0.n2)=0 v(xdut.xarr.xs7.xc0r0.n1)={vdd} v(xdut.xarr.xs7.xc0r0.n3)={vdd}
.ic v(xdut.xarr.xs8.xc0r0.n0)={vdd} v(xdut.xarr.xs8.xc0r0.n2)={vdd} v(xdut.xarr.xs8.xc0r0.n1)=0 v(xdut.xarr.xs8.xc0r0.n3)=0
.ic v(xdut.xarr.xs9.xc0r0.n0)=0 v(xdut.xarr.xs9.xc0r0.n2)=0 v(xdut.xarr.xs9.xc0r0.n1)={vdd} v(xdut.xarr.xs9.xc0r0.n3)={vdd}
.ic v(xdut.xarr.xs10.xc0r0.n0)={vdd} v(xdut.xarr.xs10.xc0r0.n2)={vdd} v(xdut.xarr.xs10.xc0r0.n1)=0 v(xdut.xarr.xs10.xc0r0.n3)=0
.ic v(xdut.xarr.xs11.xc0r0.n0)=0 v(xdut.xarr.xs11.xc0r0.n2)=0 v(xdut.xarr.xs11.xc0r0.n1)={vdd} v(xdut.xarr.xs11.xc0r0.n3)={vdd}
.ic v(xdut.xarr.xs12.xc0r0.n0)={vdd} v(xdut.xarr.xs12.xc0r0.n2)={vdd} v(xdut.xarr.xs12.xc0r0.n1)=0 v(xdut.xarr.xs12.xc0r0.n3)=0
.ic v(xdut.xarr.xs13.xc0r0.n0)=0 v(xdut.xarr.xs13.xc0r0.n2)=0 v(xdut.xarr.xs13.xc0r0.n1)={vdd} v(xdut.xarr.xs13.xc0r0.n3)={vdd}
.ic v(xdut.xarr.xs14.xc0r0.n0)={vdd} v(xdut.xarr.xs14.xc0r0.n2)={vdd} v(xdut.xarr.xs14.xc0r0.n1)=0 v(xdut.xarr.xs14.xc0r0.n3)=0
.ic v(xdut.xarr.xs15.xc0r0.n0)=0 v(xdut.xarr.xs15.xc0r0.n2)=0 v(xdut.xarr.xs15.xc0r0.n1)={vdd} v(xdut.xarr.xs15.xc0r0.n3)={vdd}
.ic v(xdut.xarr.xs0.xc1r0.n0)=0 v(xdut.xarr.xs0.xc1r0.n2)=0 v(xdut.xarr.xs0.xc1r0.n1)={vdd} v(xdut.xarr.xs0.xc1r0.n3)={vdd}
.ic v(xdut.xarr.xs1.xc1r0.n0)={vdd} v(xdut.xarr.xs1.xc1r0.n2)={vdd} v(xdut.xarr.xs1.xc1r0.n1)=0 v(xdut.xarr.xs1.xc1r0.n3)=0
.ic v(xdut.xarr.xs2.xc1r0.n0)=0 v(xdut.xarr.xs2.xc1r0.n2)=0 v(xdut.xarr.xs2.xc1r0.n1)={vdd} v(xdut.xarr.xs2.xc1r0.n3)={vdd}
.ic v(xdut.xarr.xs3.xc1r0.n0)={vdd} v(xdut.xarr.xs3.xc1r0.n2)={vdd} v(xdut.xarr.xs3.xc1r0.n1)=0 v(xdut.xarr.xs3.xc1r0.n3)=0
.ic v(xdut.xarr.xs4.xc1r0.n0)=0 v(xdut.xarr.xs4.xc1r0.n2)=0 v(xdut.xarr.xs4.xc1r0.n1)={vdd} v(xdut.xarr.xs4.xc1r0.n3)={vdd}
.ic v(xdut.xarr.xs5.xc1r0.n0)={vdd} v(xdut.xarr.xs5.xc1r0.n2)={vdd} v(xdut.xarr.xs5.xc1r0.n1)=0 v(xdut.xarr.xs5.xc1r0.n3)=0
.ic v(xdut.xarr.xs6.xc1r0.n0)=0 v(xdut.xarr.xs6.xc1r0.n2)=0 v(xdut.xarr.xs6.xc1r0.n1)={vdd} v(xdut.xarr.xs6.xc1r0.n3)={vdd}
.ic v(xdut.xarr.xs7.xc1r0.n0)={vdd} v(xdut.xarr.xs7.xc1r0.n2)={vdd} v(xdut.xarr.xs7.xc1r0.n1)=0 v(xdut.xarr.xs7.xc1r0.n3)=0
.ic v(xdut.xarr.xs8.xc1r0.n0)=0 v(xdut.xarr.xs8.xc1r0.n2)=0 v(xdut.xarr.xs8.xc1r0.n1)={vdd} v(xdut.xarr.xs8.xc1r0.n3)={vdd}
.ic v(xdut.xarr.xs9.xc1r0.n0)={vdd} v(xdut.xarr.xs9.xc1r0.n2)={vdd} v(xdut.xarr.xs9.xc1r0.n1)=0 v(xdut.xarr.xs9.xc1r0.n3)=0
.ic v(xdut.xarr.xs10.xc1r0.n0)=0 v(xdut.xarr.xs10.xc1r0.n2)=0 v(xdut.xarr.xs10.xc1r0.n1)={vdd} v(xdut.xarr.xs10.xc1r0.n3)={vdd}
.ic v(xdut.xarr.xs11.xc1r0.n0)={vdd} v(xdut.xarr.xs11.xc1r0.n2)={vdd} v(xdut.xarr.xs11.xc1r0.n1)=0 v(xdut.xarr.xs11.xc1r0.n3)=0
.ic v(xdut.xarr.xs12.xc1r0.n0)=0 v(xdut.xarr.xs12.xc1r0.n2)=0 v(xdut.xarr.xs12.xc1r0.n1)={vdd} v(xdut.xarr.xs12.xc1r0.n3)={vdd}
.ic v(xdut.xarr.xs13.xc1r0.n0)={vdd} v(xdut.xarr.xs13.xc1r0.n2)={vdd} v(xdut.xarr.xs13.xc1r0.n1)=0 v(xdut.xarr.xs13.xc1r0.n3)=0
.ic v(xdut.xarr.xs14.xc1r0.n0)=0 v(xdut.xarr.xs14.xc1r0.n2)=0 v(xdut.xarr.xs14.xc1r0.n1)={vdd} v(xdut.xarr.xs14.xc1r0.n3)={vdd}
.ic v(xdut.xarr.xs15.xc1r0.n0)={vdd} v(xdut.xarr.xs15.xc1r0.n2)={vdd} v(xdut.xarr.xs15.xc1r0.n1)=0 v(xdut.xarr.xs15.xc1r0.n3)=0
.ic v(xdut.xarr.xs0.xc0r1.n0)={vdd} v(xdut.xarr.xs0.xc0r1.n2)={vdd} v(xdut.xarr.xs0.xc0r1.n1)=0 v(xdut.xarr.xs0.xc0r1.n3)=0
.ic v(xdut.xarr.xs1.xc0r1.n0)=0 v(xdut.xarr.xs1.xc0r1.n2)=0 v(xdut.xarr.xs1.xc0r1.n1)={vdd} v(xdut.xarr.xs1.xc0r1.n3)={vdd}
.ic v(xdut.xarr.xs2.xc0r1.n0)={vdd} v(xdut.xarr.xs2.xc0r1.n2)={vdd} v(xdut.xarr.xs2.xc0r1.n1)=0 v(xdut.xarr.xs2.xc0r1.n3)=0
.ic v(xdut.xarr.xs3.xc0r1.n0)=0 v(xdut.xarr.xs3.xc0r1.n2)=0 v(xdut.xarr.xs3.xc0r1.n1)={vdd} v(xdut.xarr.xs3.xc0r1.n3)={vdd}
.ic v(xdut.xarr.xs4.xc0r1.n0)={vdd} v(xdut.xarr.xs4.xc0r1.n2)={vdd} v(xdut.xarr.xs4.xc0r1.n1)=0 v(xdut.xarr.xs4.xc0r1.n3)=0
.ic v(xdut.xarr.xs5.xc0r1.n0)=0 v(xdut.xarr.xs5.xc0r1.n2)=0 v(xdut.xarr.xs5.xc0r1.n1)={vdd} v(xdut.xarr.xs5.xc0r1.n3)={vdd}
.ic v(xdut.xarr.xs6.xc0r1.n0)={vdd} v(xdut.xarr.xs6.xc0r1.n2)={vdd} v(xdut.xarr.xs6.xc0r1.n1)=0 v(xdut.xarr.xs6.xc0r1.n3)=0
.ic v(xdut.xarr.xs7.xc0r1.n0)=0 v(xdut.xarr.xs7.xc0r1.n2)=0 v(xdut.xarr.xs7.xc0r1.n1)={vdd} v(xdut.xarr.xs7.xc0r1.n3)={vdd}
.ic v(xdut.xarr.xs8.xc0r1.n0)={vdd} v(xdut.xarr.xs8.xc0r1.n2)={vdd} v(xdut.xarr.xs8.xc0r1.n1)=0 v(xdut.xarr.xs8.xc0r1.n3)=0
.ic v(xdut.xarr.xs9.xc0r1.n0)=0 v(xdut.xarr.xs9.xc0r1.n2)=0 v(xdut.xarr.xs9.xc0r1.n1)={vdd} v(xdut.xarr.xs9.xc0r1.n3)={vdd}
.ic v(xdut.xarr.xs10.xc0r1.n0)={vdd} v(xdut.xarr.xs10.xc0r1.n2)={vdd} v(xdut.xarr.xs10.xc0r1.n1)=0 v(xdut.xarr.xs10.xc0r1.n3)=0
.ic v(xdut.xarr.xs11.xc0r1.n0)=0 v(xdut.xarr.xs11.xc0r1.n2)=0 v(xdut.xarr.xs11.xc0r1.n1)={vdd} v(xdut.xarr.xs11.xc0r1.n3)={vdd}
.ic v(xdut.xarr.xs12.xc0r1.n0)={vdd} v(xdut.xarr.xs12.xc0r1.n2)={vdd} v(xdut.xarr.xs12.xc0r1.n1)=0 v(xdut.xarr.xs12.xc0r1.n3)=0
.ic v(xdut.xarr.xs13.xc0r1.n0)=0 v(xdut.xarr.xs13.xc0r1.n2)=0 v(xdut.xarr.xs13.xc0r1.n1)={vdd} v(xdut.xarr.xs13.xc0r1.n3)={vdd}
.ic v(xdut.xarr.xs14.xc0r1.n0)={vdd} v(xdut.xarr.xs14.xc0r1.n2)={vdd} v(xdut.xarr.xs14.xc0r1.n1)=0 v(xdut.xarr.xs14.xc0r1.n3)=0
.ic v(xdut.xarr.xs15.xc0r1.n0)=0 v(xdut.xarr.xs15.xc0r1.n2)=0 v(xdut.xarr.xs15.xc0r1.n1)={vdd} v(xdut.xarr.xs15.xc0r1.n3)={vdd}
.ic v(xdut.xarr.xs0.xc1r1.n0)=0 v(xdut.xarr.xs0.xc1r1.n2)=0 v(xdut.xarr.xs0.xc1r1.n1)={vdd} v(xdut.xarr.xs0.xc1r1.n3)={vdd}
.ic v(xdut.xarr.xs1.xc1r1.n0)={vdd} v(xdut.xarr.xs1.xc1r1.n2)={vdd} v(xdut.xarr.xs1.xc1r1.n1)=0 v(xdut.xarr.xs1.xc1r1.n3)=0
.ic v(xdut.xarr.xs2.xc1r1.n0)=0 v(xdut.xarr.xs2.xc1r1.n2)=0 v(xdut.xarr.xs2.xc1r1.n1)={vdd} v(xdut.xarr.xs2.xc1r1.n3)={vdd}
.ic v(xdut.xarr.xs3.xc1r1.n0)={vdd} v(xdut.xarr.xs3.xc1r1.n2)={vdd} v(xdut.xarr.xs3.xc1r1.n1)=0 v(xdut.xarr.xs3.xc1r1.n3)=0
.ic v(xdut.xarr.xs4.xc1r1.n0)=0 v(xdut.xarr.xs4.xc1r1.n2)=0 v(xdut.xarr.xs4.xc1r1.n1)={vdd} v(xdut.xarr.xs4.xc1r1.n3)={vdd}
.ic v(xdut.xarr.xs5.xc1r1.n0)={vdd} v(xdut.xarr.xs5.xc1r1.n2)={vdd} v(xdut.xarr.xs5.xc1r1.n1)=0 v(xdut.xarr.xs5.xc1r1.n3)=0
.ic v(xdut.xarr.xs6.xc1r1.n0)=0 v(xdut.xarr.xs6.xc1r1.n2)=0 v(xdut.xarr.xs6.xc1r1.n1)={vdd} v(xdut.xarr.xs6.xc1r1.n3)={vdd}
.ic v(xdut.xarr.xs7.xc1r1.n0)={vdd} v(xdut.xarr.xs7.xc1r1.n2)={vdd} v(xdut.xarr.xs7.xc1r1.n1)=0 v(xdut.xarr.xs7.xc1r1.n3)=0
.ic v(xdut.xarr.xs8.xc1r1.n0)=0 v(xdut.xarr.xs8.xc1r1.n2)=0 v(xdut.xarr.xs8.xc1r1.n1)={vdd} v(xdut.xarr.xs8.xc1r1.n3)={vdd}
.ic v(xdut.xarr.xs9.xc1r1.n0)={vdd} v(xdut.xarr.xs9.xc1r1.n2)={vdd} v(xdut.xarr.xs9.xc1r1.n1)=0 v(xdut.xarr.xs9.xc1r1.n3)=0
.ic v(xdut.xarr.xs10.xc1r1.n0)=0 v(xdut.xarr.xs10.xc1r1.n2)=0 v(xdut.xarr.xs10.xc1r1.n1)={vdd} v(xdut.xarr.xs10.xc1r1.n3)={vdd}
.ic v(xdut.xarr.xs11.xc1r1.n0)={vdd} v(xdut.xarr.xs11.xc1r1.n2)={vdd} v(xdut.xarr.xs11.xc1r1.n1)=0 v(xdut.xarr.xs11.xc1r1.n3)=0
.ic v(xdut.xarr.xs12.xc1r1.n0)=0 v(xdut.xarr.xs12.xc1r1.n2)=0 v(xdut.xarr.xs12.xc1r1.n1)={vdd} v(xdut.xarr.xs12.xc1r1.n3)={vdd}
.ic v(xdut.xarr.xs13.xc1r1.n0)={vdd} v(xdut.xarr.xs13.xc1r1.n2)={vdd} v(xdut.xarr.xs13.xc1r1.n1)=0 v(xdut.xarr.xs13.xc1r1.n3)=0
.ic v(xdut.xarr.xs14.xc1r1.n0)=0 v(xdut.xarr.xs14.xc1r1.n2)=0 v(xdut.xarr.xs14.xc1r1.n1)={vdd} v(xdut.xarr.xs14.xc1r1.n3)={vdd}
.ic v(xdut.xarr.xs15.xc1r1.n0)={vdd} v(xdut.xarr.xs15.xc1r1.n2)={vdd} v(xdut.xarr.xs15.xc1r1.n1)=0 v(xdut.xarr.xs15.xc1r1.n3)=0
.ic v(xdut.xarr.xs0.xc0r2.n0)={vdd} v(xdut.xarr.xs0.xc0r2.n2)={vdd} v(xdut.xarr.xs0.xc0r2.n1)=0 v(xdut.xarr.xs0.xc0r2.n3)=0
.ic v(xdut.xarr.xs1.xc0r2.n0)=0 v(xdut.xarr.xs1.xc0r2.n2)=0 v(xdut.xarr.xs1.xc0r2.n1)={vdd} v(xdut.xarr.xs1.xc0r2.n3)={vdd}
.ic v(xdut.xarr.xs2.xc0r2.n0)={vdd} v(xdut.xarr.xs2.xc0r2.n2)={vdd} v(xdut.xarr.xs2.xc0r2.n1)=0 v(xdut.xarr.xs2.xc0r2.n3)=0
.ic v(xdut.xarr.xs3.xc0r2.n0)=0 v(xdut.xarr.xs3.xc0r2.n2)=0 v(xdut.xarr.xs3.xc0r2.n1)={vdd} v(xdut.xarr.xs3.xc0r2.n3)={vdd}
.ic v(xdut.xarr.xs4.xc0r2.n0)={vdd} v(xdut.xarr.xs4.xc0r2.n2)={vdd} v(xdut.xarr.xs4.xc0r2.n1)=0 v(xdut.xarr.xs4.xc0r2.n3)=0
.ic v(xdut.xarr.xs5.xc0r2.n0)=0 v(xdut.xarr.xs5.xc0r2.n2)=0 v(xdut.xarr.xs5.xc0r2.n1)={vdd} v(xdut.xarr.xs5.xc0r2.n3)={vdd}
.ic v(xdut.xarr.xs6.xc0r2.n0)={vdd} v(xdut.xarr.xs6.xc0r2.n2)={vdd} v(xdut.xarr.xs6.xc0r2.n1)=0 v(xdut.xarr.xs6.xc0r2.n3)=0
.ic v(xdut.xarr.xs7.xc0r2.n0)=0 v(xdut.xarr.xs7.xc0r2.n2)=0 v(xdut.xarr.xs7.xc0r2.n1)={vdd} v(xdut.xarr.xs7.xc0r2.n3)={vdd}
.ic v(xdut.xarr.xs8.xc0r2.n0)={vdd} v(xdut.xarr.xs8.xc0r2.n2)={vdd} v(xdut.xarr.xs8.xc0r2.n1)=0 v(xdut.xarr.xs8.xc0r2.n3)=0
.ic v(xdut.xarr.xs9.xc0r2.n0)=0 v(xdut.xarr.xs9.xc0r2.n2)=0 v(xdut.xarr.xs9.xc0r2.n1)={vdd} v(xdut.xarr.xs9.xc0r2.n3)={vdd}
.ic v(xdut.xarr.xs10.xc0r2.n0)={vdd} v(xdut.xarr.xs10.xc0r2.n2)={vdd} v(xdut.xarr.xs10.xc0r2.n1)=0 v(xdut.xarr.xs10.xc0r2.n3)=0
.ic v(xdut.xarr.xs11.xc0r2.n0)=0 v(xdut.xarr.xs11.xc0r2.n2)=0 v(xdut.xarr.xs11.xc0r2.n1)={vdd} v(xdut.xarr.xs11.xc0r2.n3)={vdd}
.ic v(xdut.xarr.xs12.xc0r2.n0)={vdd} v(xdut.xarr.xs12.xc0r2.n2)={vdd} v(xdut.xarr.xs12.xc0r2.n1)=0 v(xdut.xarr.xs12.xc0r2.n3)=0
.ic v(xdut.xarr.xs13.xc0r2.n0)=0 v(xdut.xarr.xs13.xc0r2.n2)=0 v(xdut.xarr.xs13.xc0r2.n1)={vdd} v(xdut.xarr.xs13.xc0r2.n3)={vdd}
.ic v(xdut.xarr.xs14.xc0r2.n0)={vdd} v(xdut.xarr.xs14.xc0r2.n2)={vdd} v(xdut.xarr.xs14.xc0r2.n1)=0 v(xdut.xarr.xs14.xc0r2.n3)=0
.ic v(xdut.xarr.xs15.xc0r2.n0)=0 v(xdut.xarr.xs15.xc0r2.n2)=0 v(xdut.xarr.xs15.xc0r2.n1)={vdd} v(xdut.xarr.xs15.xc0r2.n3)={vdd}
.ic v(xdut.xarr.xs0.xc1r2.n0)=0 v(xdut.xarr.xs0.xc1r2.n2)=0 v(xdut.xarr.xs0.xc1r2.n1)={vdd} v(xdut.xarr.xs0.xc1r2.n3)={vdd}
.ic v(xdut.xarr.xs1.xc1r2.n0)={vdd} v(xdut.xarr.xs1.xc1r2.n2)={vdd} v(xdut.xarr.xs1.xc1r2.n1)=0 v(xdut.xarr.xs1.xc1r2.n3)=0
.ic v(xdut.xarr.xs2.xc1r2.n0)=0 v(xdut.xarr.xs2.xc1r2.n2)=0 v(xdut.xarr.xs2.xc1r2.n1)={vdd} v(xdut.xarr.xs2.xc1r2.n3)={vdd}
.ic v(xdut.xarr.xs3.xc1r2.n0)={vdd} v(xdut.xarr.xs3.xc1r2.n2)={vdd} v(xdut.xarr.xs3.xc1r2.n1)=0 v(xdut.xarr.xs3.xc1r2.n3)=0
.ic v(xdut.xarr.xs4.xc1r2.n0)=0 v(xdut.xarr.xs4.xc1r2.n2)=0 v(xdut.xarr.xs4.xc1r2.n1)={vdd} v(xdut.xarr.xs4.xc1r2.n3)={vdd}
.ic v(xdut.xarr.xs5.xc1r2.n0)={vdd} v(xdut.xarr.xs5.xc1r2.n2)={vdd} v(xdut.xarr.xs5.xc1r2.n1)=0 v(xdut.xarr.xs5.xc1r2.n3)=0
.ic v(xdut.xarr.xs6.xc1r2.n0)=0 v(xdut.xarr.xs6.xc1r2.n2)=0 v(xdut.xarr.xs6.xc1r2.n1)={vdd} v(xdut.xarr.xs6.xc1r2.n3)={vdd}
.ic v(xdut.xarr.xs7.xc1r2.n0)={vdd} v(xdut.xarr.xs7.xc1r2.n2)={vdd} v(xdut.xarr.xs7.xc1r2.n1)=0 v(xdut.xarr.xs7.xc1r2.n3)=0
.ic v(xdut.xarr.xs8.xc1r2.n0)=0 v(xdut.xarr.xs8.xc1r2.n2)=0 v(xdut.xarr.xs8.xc1r2.n1)={vdd} v(xdut.xarr.xs8.xc1r2.n3)={vdd}
.ic v(xdut.xarr.xs9.xc1r2.n0)={vdd} v(xdut.xarr.xs9.xc1r2.n2)={vdd} v(xdut.xarr.xs9.xc1r2.n1)=0 v(xdut.xarr.xs9.xc1r2.n3)=0
.ic v(xdut.xarr.xs10.xc1r2.n0)=0 v(xdut.xarr.xs10.xc1r2.n2)=0 v(xdut.xarr.xs10.xc1r2.n1)={vdd} v(xdut.xarr.xs10.xc1r2.n3)={vdd}
.ic v(xdut.xarr.xs11.xc1r2.n0)={vdd} v(xdut.xarr.xs11.xc1r2.n2)={vdd} v(xdut.xarr.xs11.xc1r2.n1)=0 v(xdut.xarr.xs11.xc1r2.n3)=0
.ic v(xdut.xarr.xs12.xc1r2.n0)=0 v(xdut.xarr.xs12.xc1r2.n2)=0 v(xdut.xarr.xs12.xc1r2.n1)={vdd} v(xdut.xarr.xs12.xc1r2.n3)={vdd}
.ic v(xdut.xarr.xs13.xc1r2.n0)={vdd} v(xdut.xarr.xs13.xc1r2.n2)={vdd} v(xdut.xarr.xs13.xc1r2.n1)=0 v(xdut.xarr.xs13.xc1r2.n3)=0
.ic v(xdut.xarr.xs14.xc1r2.n0)=0 v(xdut.xarr.xs14.xc1r2.n2)=0 v(xdut.xarr.xs14.xc1r2.n1)={vdd} v(xdut.xarr.xs14.xc1r2.n3)={vdd}
.ic v(xdut.xarr.xs15.xc1r2.n0)={vdd} v(xdut.xarr.xs15.xc1r2.n2)={vdd} v(xdut.xarr.xs15.xc1r2.n1)=0 v(xdut.xarr.xs15.xc1r2.n3)=0
.ic v(xdut.xarr.xs0.xc0r3.n0)={vdd} v(xdut.xarr.xs0.xc0r3.n2)={vdd} v(xdut.xarr.xs0.xc0r3.n1)=0 v(xdut.xarr.xs0.xc0r3.n3)=0
.ic v(xdut.xarr.xs1.xc0r3.n0)=0 v(xdut.xarr.xs1.xc0r3.n2)=0 v(xdut.xarr.xs1.xc0r3.n1)={vdd} v(xdut.xarr.xs1.xc0r3.n3)={vdd}
.ic v(xdut.xarr.xs2.xc0r3.n0)={vdd} v(xdut.xarr.xs2.xc0r3.n2)={vdd} v(xdut.xarr.xs2.xc0r3.n1)=0 v(xdut.xarr.xs2.xc0r3.n3)=0
.ic v(xdut.xarr.xs3.xc0r3.n0)=0 v(xdut.xarr.xs3.xc0r3.n2)=0 v(xdut.xarr.xs3.xc0r3.n1)={vdd} v(xdut.xarr.xs3.xc0r3.n3)={vdd}
.ic v(xdut.xarr.xs4.xc0r3.n0)={vdd} v(xdut.xarr.xs4.xc0r3.n2)={vdd} v(xdut.xarr.xs4.xc0r3.n1)=0 v(xdut.xarr.xs4.xc0r3.n3)=0
.ic v(xdut.xarr.xs5.xc0r3.n0)=0 v(xdut.xarr.xs5.xc0r3.n2)=0 v(xdut.xarr.xs5.xc0r3.n1)={vdd} v(xdut.xarr.xs5.xc0r3.n3)={vdd}
.ic v(xdut.xarr.xs6.xc0r3.n0)={vdd} v(xdut.xarr.xs6.xc0r3.n2)={vdd} v(xdut.xarr.xs6.xc0r3.n1)=0 v(xdut.xarr.xs6.xc0r3.n3)=0
.ic v(xdut.xarr.xs7.xc0r3.n0)=0 v(xdut.xarr.xs7.xc0r3.n2)=0 v(xdut.xarr.xs7.xc0r3.n1)={vdd} v(xdut.xarr.xs7.xc0r3.n3)={vdd}
.ic v(xdut.xarr.xs8.xc0r3.n0)={vdd} v(xdut.xarr.xs8.xc0r3.n2)={vdd} v(xdut.xarr.xs8.xc0r3.n1)=0 v(xdut.xarr.xs8.xc0r3.n3)=0
.ic v(xdut.xarr.xs9.xc0r3.n0)=0 v(xdut.xarr.xs9.xc0r3.n2)=0 v(xdut.xarr.xs9.xc0r3.n1)={vdd} v(xdut.xarr.xs9.xc0r3.n3)={vdd}
.ic v(xdut.xarr.xs10.xc0r3.n0)={vdd} v(xdut.xarr.xs10.xc0r3.n2)={vdd} v(xdut.xarr.xs10.xc0r3.n1)=0 v(xdut.xarr.xs10.xc0r3.n3)=0
.ic v(xdut.xarr.xs11.xc0r3.n0)=0 v(xdut.xarr.xs11.xc0r3.n2)=0 v(xdut.xarr.xs11.xc0r3.n1)={vdd} v(xdut.xarr.xs11.xc0r3.n3)={vdd}
.ic v(xdut.xarr.xs12.xc0r3.n0)={vdd} v(xdut.xarr.xs12.xc0r3.n2)={vdd} v(xdut.xarr.xs12.xc0r3.n1)=0 v(xdut.xarr.xs12.xc0r3.n3)=0
.ic v(xdut.xarr.xs13.xc0r3.n0)=0 v(xdut.xarr.xs13.xc0r3.n2)=0 v(xdut.xarr.xs13.xc0r3.n1)={vdd} v(xdut.xarr.xs13.xc0r3.n3)={vdd}
.ic v(xdut.xarr.xs14.xc0r3.n0)={vdd} v(xdut.xarr.xs14.xc0r3.n2)={vdd} v(xdut.xarr.xs14.xc0r3.n1)=0 v(xdut.xarr.xs14.xc0r3.n3)=0
.ic v(xdut.xarr.xs15.xc0r3.n0)=0 v(xdut.xarr.xs15.xc0r3.n2)=0 v(xdut.xarr.xs15.xc0r3.n1)={vdd} v(xdut.xarr.xs15.xc0r3.n3)={vdd}
.ic v(xdut.xarr.xs0.xc1r3.n0)=0 v(xdut.xarr.xs0.xc1r3.n2)=0 v(xdut.xarr.xs0.xc1r3.n1)={vdd} v(xdut.xarr.xs0.xc1r3.n3)={vdd}
.ic v(xdut.xarr.xs1.xc1r3.n0)={vdd} v(xdut.xarr.xs1.xc1r3.n2)={vdd} v(xdut.xarr.xs1.xc1r3.n1)=0 v(xdut.xarr.xs1.xc1r3.n3)=0
.ic v(xdut.xarr.xs2.xc1r3.n0)=0 v(xdut.xarr.xs2.xc1r3.n2)=0 v(xdut.xarr.xs2.xc1r3.n1)={vdd} v(xdut.xarr.xs2.xc1r3.n3)={vdd}
.ic v(xdut.xarr.xs3.xc1r3.n0)={vdd} v(xdut.xarr.xs3.xc1r3.n2)={vdd} v(xdut.xarr.xs3.xc1r3.n1)=0 v(xdut.xarr.xs3.xc1r3.n3)=0
.ic v(xdut.xarr.xs4.xc1r3.n0)=0 v(xdut.xarr.xs4.xc1r3.n2)=0 v(xdut.xarr.xs4.xc1r3.n1)={vdd} v(xdut.xarr.xs4.xc1r3.n3)={vdd}
.ic v(xdut.xarr.xs5.xc1r3.n0)={vdd} v(xdut.xarr.xs5.xc1r3.n2)={vdd} v(xdut.xarr.xs5.xc1r3.n1)=0 v(xdut.xarr.xs5.xc1r3.n3)=0
.ic v(xdut.xarr.xs6.xc1r3.n0)=0 v(xdut.xarr.xs6.xc1r3.n2)=0 v(xdut.xarr.xs6.xc1r3.n1)={vdd} v(xdut.xarr.xs6.xc1r3.n3)={vdd}
.ic v(xdut.xarr.xs7.xc1r3.n0)={vdd} v(xdut.xarr.xs7.xc1r3.n2)={vdd} v(xdut.xarr.xs7.xc1r3.n1)=0 v(xdut.xarr.xs7.xc1r3.n3)=0
.ic v(xdut.xarr.xs8.xc1r3.n0)=0 v(xdut.xarr.xs8.xc1r3.n2)=0 v(xdut.xarr.xs8.xc1r3.n1)={vdd} v(xdut.xarr.xs8.xc1r3.n3)={vdd}
.ic v(xdut.xarr.xs9.xc1r3.n0)={vdd} v(xdut.xarr.xs9.xc1r3.n2)={vdd} v(xdut.xarr.xs9.xc1r3.n1)=0 v(xdut.xarr.xs9.xc1r3.n3)=0
.ic v(xdut.xarr.xs10.xc1r3.n0)=0 v(xdut.xarr.xs10.xc1r3.n2)=0 v(xdut.xarr.xs10.xc1r3.n1)={vdd} v(xdut.xarr.xs10.xc1r3.n3)={vdd}
.ic v(xdut.xarr.xs11.xc1r3.n0)={vdd} v(xdut.xarr.xs11.xc1r3.n2)={vdd} v(xdut.xarr.xs11.xc1r3.n1)=0 v(xdut.xarr.xs11.xc1r3.n3)=0
.ic v(xdut.xarr.xs12.xc1r3.n0)=0 v(xdut.xarr.xs12.xc1r3.n2)=0 v(xdut.xarr.xs12.xc1r3.n1)={vdd} v(xdut.xarr.xs12.xc1r3.n3)={vdd}
.ic v(xdut.xarr.xs13.xc1r3.n0)={vdd} v(xdut.xarr.xs13.xc1r3.n2)={vdd} v(xdut.xarr.xs13.xc1r3.n1)=0 v(xdut.xarr.xs13.xc1r3.n3)=0
.ic v(xdut.xarr.xs14.xc1r3.n0)=0 v(xdut.xarr.xs14.xc1r3.n2)=0 v(xdut.xarr.xs14.xc1r3.n1)={vdd} v(xdut.xarr.xs14.xc1r3.n3)={vdd}
.ic v(xdut.xarr.xs15.xc1r3.n0)={vdd} v(xdut.xarr.xs15.xc1r3.n2)={vdd} v(xdut.xarr.xs15.xc1r3.n1)=0 v(xdut.xarr.xs15.xc1r3.n3)=0
.ic v(xdut.xarr.xs0.xc0r4.n0)={vdd} v(xdut.xarr.xs0.xc0r4.n2)={vdd} v(xdut.xarr.xs0.xc0r4.n1)=0 v(xdut.xarr.xs0.xc0r4.n3)=0
.ic v(xdut.xarr.xs1.xc0r4.n0)=0 v(xdut.xarr.xs1.xc0r4.n2)=0 v(xdut.xarr.xs1.xc0r4.n1)={vdd} v(xdut.xarr.xs1.xc0r4.n3)={vdd}
.ic v(xdut.xarr.xs2.xc0r4.n0)={vdd} v(xdut.xarr.xs2.xc0r4.n2)={vdd} v(xdut.xarr.xs2.xc0r4.n1)=0 v(xdut.xarr.xs2.xc0r4.n3)=0
.ic v(xdut.xarr.xs3.xc0r4.n0)=0 v(xdut.xarr.xs3.xc0r4.n2)=0 v(xdut.xarr.xs3.xc0r4.n1)={vdd} v(xdut.xarr.xs3.xc0r4.n3)={vdd}
.ic v(xdut.xarr.xs4.xc0r4.n0)={vdd} v(xdut.xarr.xs4.xc0r4.n2)={vdd} v(xdut.xarr.xs4.xc0r4.n1)=0 v(xdut.xarr.xs4.xc0r4.n3)=0
.ic v(xdut.xarr.xs5.xc0r4.n0)=0 v(xdut.xarr.xs5.xc0r4.n2)=0 v(xdut.xarr.xs5.xc0r4.n1)={vdd} v(xdut.xarr.xs5.xc0r4.n3)={vdd}
.ic v(xdut.xarr.xs6.xc0r4.n0)={vdd} v(xdut.xarr.xs6.xc0r4.n2)={vdd} v(xdut.xarr.xs6.xc0r4.n1)=0 v(xdut.xarr.xs6.xc0r4.n3)=0
.ic v(xdut.xarr.xs7.xc0r4.n0)=0 v(xdut.xarr.xs7.xc0r4.n2)=0 v(xdut.xarr.xs7.xc0r4.n1)={vdd} v(xdut.xarr.xs7.xc0r4.n3)={vdd}
.ic v(xdut.xarr.xs8.xc0r4.n0)={vdd} v(xdut.xarr.xs8.xc0r4.n2)={vdd} v(xdut.xarr.xs8.xc0r4.n1)=0 v(xdut.xarr.xs8.xc0r4.n3)=0
.ic v(xdut.xarr.xs9.xc0r4.n0)=0 v(xdut.xarr.xs9.xc0r4.n2)=0 v(xdut.xarr.xs9.xc0r4.n1)={vdd} v(xdut.xarr.xs9.xc0r4.n3)={vdd}
.ic v(xdut.xarr.xs10.xc0r4.n0)={vdd} v(xdut.xarr.xs10.xc0r4.n2)={vdd} v(xdut.xarr.xs10.xc0r4.n1)=0 v(xdut.xarr.xs10.xc0r4.n3)=0
.ic v(xdut.xarr.xs11.xc0r4.n0)=0 v(xdut.xarr.xs11.xc0r4.n2)=0 v(xdut.xarr.xs11.xc0r4.n1)={vdd} v(xdut.xarr.xs11.xc0r4.n3)={vdd}
.ic v(xdut.xarr.xs12.xc0r4.n0)={vdd} v(xdut.xarr.xs12.xc0r4.n2)={vdd} v(xdut.xarr.xs12.xc0r4.n1)=0 v(xdut.xarr.xs12.xc0r4.n3)=0
.ic v(xdut.xarr.xs13.xc0r4.n0)=0 v(xdut.xarr.xs13.xc0r4.n2)=0 v(xdut.xarr.xs13.xc0r4.n1)={vdd} v(xdut.xarr.xs13.xc0r4.n3)={vdd}
.ic v(xdut.xarr.xs14.xc0r4.n0)={vdd} v(xdut.xarr.xs14.xc0r4.n2)={vdd} v(xdut.xarr.xs14.xc0r4.n1)=0 v(xdut.xarr.xs14.xc0r4.n3)=0
.ic v(xdut.xarr.xs15.xc0r4.n0)=0 v(xdut.xarr.xs15.xc0r4.n2)=0 v(xdut.xarr.xs15.xc0r4.n1)={vdd} v(xdut.xarr.xs15.xc0r4.n3)={vdd}
.ic v(xdut.xarr.xs0.xc1r4.n0)=0 v(xdut.xarr.xs0.xc1r4.n2)=0 v(xdut.xarr.xs0.xc1r4.n1)={vdd} v(xdut.xarr.xs0.xc1r4.n3)={vdd}
.ic v(xdut.xarr.xs1.xc1r4.n0)={vdd} v(xdut.xarr.xs1.xc1r4.n2)={vdd} v(xdut.xarr.xs1.xc1r4.n1)=0 v(xdut.xarr.xs1.xc1r4.n3)=0
.ic v(xdut.xarr.xs2.xc1r4.n0)=0 v(xdut.xarr.xs2.xc1r4.n2)=0 v(xdut.xarr.xs2.xc1r4.n1)={vdd} v(xdut.xarr.xs2.xc1r4.n3)={vdd}
.ic v(xdut.xarr.xs3.xc1r4.n0)={vdd} v(xdut.xarr.xs3.xc1r4.n2)={vdd} v(xdut.xarr.xs3.xc1r4.n1)=0 v(xdut.xarr.xs3.xc1r4.n3)=0
.ic v(xdut.xarr.xs4.xc1r4.n0)=0 v(xdut.xarr.xs4.xc1r4.n2)=0 v(xdut.xarr.xs4.xc1r4.n1)={vdd} v(xdut.xarr.xs4.xc1r4.n3)={vdd}
.ic v(xdut.xarr.xs5.xc1r4.n0)={vdd} v(xdut.xarr.xs5.xc1r4.n2)={vdd} v(xdut.xarr.xs5.xc1r4.n1)=0 v(xdut.xarr.xs5.xc1r4.n3)=0
.ic v(xdut.xarr.xs6.xc1r4.n0)=0 v(xdut.xarr.xs6.xc1r4.n2)=0 v(xdut.xarr.xs6.xc1r4.n1)={vdd} v(xdut.xarr.xs6.xc1r4.n3)={vdd}
.ic v(xdut.xarr.xs7.xc1r4.n0)={vdd} v(xdut.xarr.xs7.xc1r4.n2)={vdd} v(xdut.xarr.xs7.xc1r4.n1)=0 v(xdut.xarr.xs7.xc1r4.n3)=0
.ic v(xdut.xarr.xs8.xc1r4.n0)=0 v(xdut.xarr.xs8.xc1r4.n2)=0 v(xdut.xarr.xs8.xc1r4.n1)={vdd} v(xdut.xarr.xs8.xc1r4.n3)={vdd}
.ic v(xdut.xarr.xs9.xc1r4.n0)={vdd} v(xdut.xarr.xs9.xc1r4.n2)={vdd} v(xdut.xarr.xs9.xc1r4.n1)=0 v(xdut.xarr.xs9.xc1r4.n3)=0
.ic v(xdut.xarr.xs10.xc1r4.n0)=0 v(xdut.xarr.xs10.xc1r4.n2)=0 v(xdut.xarr.xs10.xc1r4.n1)={vdd} v(xdut.xarr.xs10.xc1r4.n3)={vdd}
.ic v(xdut.xarr.xs11.xc1r4.n0)={vdd} v(xdut.xarr.xs11.xc1r4.n2)={vdd} v(xdut.xarr.xs11.xc1r4.n1)=0 v(xdut.xarr.xs11.xc1r4.n3)=0
.ic v(xdut.xarr.xs12.xc1r4.n0)=0 v(xdut.xarr.xs12.xc1r4.n2)=0 v(xdut.xarr.xs12.xc1r4.n1)={vdd} v(xdut.xarr.xs12.xc1r4.n3)={vdd}
.ic v(xdut.xarr.xs13.xc1r4.n0)={vdd} v(xdut.xarr.xs13.xc1r4.n2)={vdd} v(xdut.xarr.xs13.xc1r4.n1)=0 v(xdut.xarr.xs13.xc1r4.n3)=0
.ic v(xdut.xarr.xs14.xc1r4.n0)=0 v(xdut.xarr.xs14.xc1r4.n2)=0 v(xdut.xarr.xs14.xc1r4.n1)={vdd} v(xdut.xarr.xs14.xc1r4.n3)={vdd}
.ic v(xdut.xarr.xs15.xc1r4.n0)={vdd} v(xdut.xarr.xs15.xc1r4.n2)={vdd} v(xdut.xarr.xs15.xc1r4.n1)=0 v(xdut.xarr.xs15.xc1r4.n3)=0
.ic v(xdut.xarr.xs0.xc0r5.n0)={vdd} v(xdut.xarr.xs0.xc0r5.n2)={vdd} v(xdut.xarr.xs0.xc0r5.n1)=0 v(xdut.xarr.xs0.xc0r5.n3)=0
.ic v(xdut.xarr.xs1.xc0r5.n0)=0 v(xdut.xarr.xs1.xc0r5.n2)=0 v(xdut.xarr.xs1.xc0r5.n1)={vdd} v(xdut.xarr.xs1.xc0r5.n3)={vdd}
.ic v(xdut.xarr.xs2.xc0r5.n0)={vdd} v(xdut.xarr.xs2.xc0r5.n2)={vdd} v(xdut.xarr.xs2.xc0r5.n1)=0 v(xdut.xarr.xs2.xc0r5.n3)=0
.ic v(xdut.xarr.xs3.xc0r5.n0)=0 v(xdut.xarr.xs3.xc0r5.n2)=0 v(xdut.xarr.xs3.xc0r5.n1)={vdd} v(xdut.xarr.xs3.xc0r5.n3)={vdd}
.ic v(xdut.xarr.xs4.xc0r5.n0)={vdd} v(xdut.xarr.xs4.xc0r5.n2)={vdd} v(xdut.xarr.xs4.xc0r5.n1)=0 v(xdut.xarr.xs4.xc0r5.n3)=0
.ic v(xdut.xarr.xs5.xc0r5.n0)=0 v(xdut.xarr.xs5.xc0r5.n2)=0 v(xdut.xarr.xs5.xc0r5.n1)={vdd} v(xdut.xarr.xs5.xc0r5.n3)={vdd}
.ic v(xdut.xarr.xs6.xc0r5.n0)={vdd} v(xdut.xarr.xs6.xc0r5.n2)={vdd} v(xdut.xarr.xs6.xc0r5.n1)=0 v(xdut.xarr.xs6.xc0r5.n3)=0
.ic v(xdut.xarr.xs7.xc0r5.n0)=0 v(xdut.xarr.xs7.xc0r5.n2)=0 v(xdut.xarr.xs7.xc0r5.n1)={vdd} v(xdut.xarr.xs7.xc0r5.n3)={vdd}
.ic v(xdut.xarr.xs8.xc0r5.n0)={vdd} v(xdut.xarr.xs8.xc0r5.n2)={vdd} v(xdut.xarr.xs8.xc0r5.n1)=0 v(xdut.xarr.xs8.xc0r5.n3)=0
.ic v(xdut.xarr.xs9.xc0r5.n0)=0 v(xdut.xarr.xs9.xc0r5.n2)=0 v(xdut.xarr.xs9.xc0r5.n1)={vdd} v(xdut.xarr.xs9.xc0r5.n3)={vdd}
.ic v(xdut.xarr.xs10.xc0r5.n0)={vdd} v(xdut.xarr.xs10.xc0r5.n2)={vdd} v(xdut.xarr.xs10.xc0r5.n1)=0 v(xdut.xarr.xs10.xc0r5.n3)=0
.ic v(xdut.xarr.xs11.xc0r5.n0)=0 v(xdut.xarr.xs11.xc0r5.n2)=0 v(xdut.xarr.xs11.xc0r5.n1)={vdd} v(xdut.xarr.xs11.xc0r5.n3)={vdd}
.ic v(xdut.xarr.xs12.xc0r5.n0)={vdd} v(xdut.xarr.xs12.xc0r5.n2)={vdd} v(xdut.xarr.xs12.xc0r5.n1)=0 v(xdut.xarr.xs12.xc0r5.n3)=0
.ic v(xdut.xarr.xs13.xc0r5.n0)=0 v(xdut.xarr.xs13.xc0r5.n2)=0 v(xdut.xarr.xs13.xc0r5.n1)={vdd} v(xdut.xarr.xs13.xc0r5.n3)={vdd}
.ic v(xdut.xarr.xs14.xc0r5.n0)={vdd} v(xdut.xarr.xs14.xc0r5.n2)={vdd} v(xdut.xarr.xs14.xc0r5.n1)=0 v(xdut.xarr.xs14.xc0r5.n3)=0
.ic v(xdut.xarr.xs15.xc0r5.n0)=0 v(xdut.xarr.xs15.xc0r5.n2)=0 v(xdut.xarr.xs15.xc0r5.n1)={vdd} v(xdut.xarr.xs15.xc0r5.n3)={vdd}
.ic v(xdut.xarr.xs0.xc1r5.n0)=0 v(xdut.xarr.xs0.xc1r5.n2)=0 v(xdut.xarr.xs0.xc1r5.n1)={vdd} v(xdut.xarr.xs0.xc1r5.n3)={vdd}
.ic v(xdut.xarr.xs1.xc1r5.n0)={vdd} v(xdut.xarr.xs1.xc1r5.n2)={vdd} v(xdut.xarr.xs1.xc1r5.n1)=0 v(xdut.xarr.xs1.xc1r5.n3)=0
.ic v(xdut.xarr.xs2.xc1r5.n0)=0 v(xdut.xarr.xs2.xc1r5.n2)=0 v(xdut.xarr.xs2.xc1r5.n1)={vdd} v(xdut.xarr.xs2.xc1r5.n3)={vdd}
.ic v(xdut.xarr.xs3.xc1r5.n0)={vdd} v(xdut.xarr.xs3.xc1r5.n2)={vdd} v(xdut.xarr.xs3.xc1r5.n1)=0 v(xdut.xarr.xs3.xc1r5.n3)=0
.ic v(xdut.xarr.xs4.xc1r5.n0)=0 v(xdut.xarr.xs4.xc1r5.n2)=0 v(xdut.xarr.xs4.xc1r5.n1)={vdd} v(xdut.xarr.xs4.xc1r5.n3)={vdd}
.ic v(xdut.xarr.xs5.xc1r5.n0)={vdd} v(xdut.xarr.xs5.xc1r5.n2)={vdd} v(xdut.xarr.xs5.xc1r5.n1)=0 v(xdut.xarr.xs5.xc1r5.n3)=0
.ic v(xdut.xarr.xs6.xc1r5.n0)=0 v(xdut.xarr.xs6.xc1r5.n2)=0 v(xdut.xarr.xs6.xc1r5.n1)={vdd} v(xdut.xarr.xs6.xc1r5.n3)={vdd}
.ic v(xdut.xarr.xs7.xc1r5.n0)={vdd} v(xdut.xarr.xs7.xc1r5.n2)={vdd} v(xdut.xarr.xs7.xc1r5.n1)=0 v(xdut.xarr.xs7.xc1r5.n3)=0
.ic v(xdut.xarr.xs8.xc1r5.n0)=0 v(xdut.xarr.xs8.xc1r5.n2)=0 v(xdut.xarr.xs8.xc1r5.n1)={vdd} v(xdut.xarr.xs8.xc1r5.n3)={vdd}
.ic v(xdut.xarr.xs9.xc1r5.n0)={vdd} v(xdut.xarr.xs9.xc1r5.n2)={vdd} v(xdut.xarr.xs9.xc1r5.n1)=0 v(xdut.xarr.xs9.xc1r5.n3)=0
.ic v(xdut.xarr.xs10.xc1r5.n0)=0 v(xdut.xarr.xs10.xc1r5.n2)=0 v(xdut.xarr.xs10.xc1r5.n1)={vdd} v(xdut.xarr.xs10.xc1r5.n3)={vdd}
.ic v(xdut.xarr.xs11.xc1r5.n0)={vdd} v(xdut.xarr.xs11.xc1r5.n2)={vdd} v(xdut.xarr.xs11.xc1r5.n1)=0 v(xdut.xarr.xs11.xc1r5.n3)=0
.ic v(xdut.xarr.xs12.xc1r5.n0)=0 v(xdut.xarr.xs12.xc1r5.n2)=0 v(xdut.xarr.xs12.xc1r5.n1)={vdd} v(xdut.xarr.xs12.xc1r5.n3)={vdd}
.ic v(xdut.xarr.xs13.xc1r5.n0)={vdd} v(xdut.xarr.xs13.xc1r5.n2)={vdd} v(xdut.xarr.xs13.xc1r5.n1)=0 v(xdut.xarr.xs13.xc1r5.n3)=0
.ic v(xdut.xarr.xs14.xc1r5.n0)=0 v(xdut.xarr.xs14.xc1r5.n2)=0 v(xdut.xarr.xs14.xc1r5.n1)={vdd} v(xdut.xarr.xs14.xc1r5.n3)={vdd}
.ic v(xdut.xarr.xs15.xc1r5.n0)={vdd} v(xdut.xarr.xs15.xc1r5.n2)={vdd} v(xdut.xarr.xs15.xc1r5.n1)=0 v(xdut.xarr.xs15.xc1r5.n3)=0
.ic v(xdut.xarr.xs0.xc0r6.n0)={vdd} v(xdut.xarr.xs0.xc0r6.n2)={vdd} v(xdut.xarr.xs0.xc0r6.n1)=0 v(xdut.xarr.xs0.xc0r6.n3)=0
.ic v(xdut.xarr.xs1.xc0r6.n0)=0 v(xdut.xarr.xs1.xc0r6.n2)=0 v(xdut.xarr.xs1.xc0r6.n1)={vdd} v(xdut.xarr.xs1.xc0r6.n3)={vdd}
.ic v(xdut.xarr.xs2.xc0r6.n0)={vdd} v(xdut.xarr.xs2.xc0r6.n2)={vdd} v(xdut.xarr.xs2.xc0r6.n1)=0 v(xdut.xarr.xs2.xc0r6.n3)=0
.ic v(xdut.xarr.xs3.xc0r6.n0)=0 v(xdut.xarr.xs3.xc0r6.n2)=0 v(xdut.xarr.xs3.xc0r6.n1)={vdd} v(xdut.xarr.xs3.xc0r6.n3)={vdd}
.ic v(xdut.xarr.xs4.xc0r6.n0)={vdd} v(xdut.xarr.xs4.xc0r6.n2)={vdd} v(xdut.xarr.xs4.xc0r6.n1)=0 v(xdut.xarr.xs4.xc0r6.n3)=0
.ic v(xdut.xarr.xs5.xc0r6.n0)=0 v(xdut.xarr.xs5.xc0r6.n2)=0 v(xdut.xarr.xs5.xc0r6.n1)={vdd} v(xdut.xarr.xs5.xc0r6.n3)={vdd}
.ic v(xdut.xarr.xs6.xc0r6.n0)={vdd} v(xdut.xarr.xs6.xc0r6.n2)={vdd} v(xdut.xarr.xs6.xc0r6.n1)=0 v(xdut.xarr.xs6.xc0r6.n3)=0
.ic v(xdut.xarr.xs7.xc0r6.n0)=0 v(xdut.xarr.xs7.xc0r6.n2)=0 v(xdut.xarr.xs7.xc0r6.n1)={vdd} v(xdut.xarr.xs7.xc0r6.n3)={vdd}
.ic v(xdut.xarr.xs8.xc0r6.n0)={vdd} v(xdut.xarr.xs8.xc0r6.n2)={vdd} v(xdut.xarr.xs8.xc0r6.n1)=0 v(xdut.xarr.xs8.xc0r6.n3)=0
.ic v(xdut.xarr.xs9.xc0r6.n0)=0 v(xdut.xarr.xs9.xc0r6.n2)=0 v(xdut.xarr.xs9.xc0r6.n1)={vdd} v(xdut.xarr.xs9.xc0r6.n3)={vdd}
.ic v(xdut.xarr.xs10.xc0r6.n0)={vdd} v(xdut.xarr.xs10.xc0r6.n2)={vdd} v(xdut.xarr.xs10.xc0r6.n1)=0 v(xdut.xarr.xs10.xc0r6.n3)=0
.ic v(xdut.xarr.xs11.xc0r6.n0)=0 v(xdut.xarr.xs11.xc0r6.n2)=0 v(xdut.xarr.xs11.xc0r6.n1)={vdd} v(xdut.xarr.xs11.xc0r6.n3)={vdd}
.ic v(xdut.xarr.xs12.xc0r6.n0)={vdd} v(xdut.xarr.xs12.xc0r6.n2)={vdd} v(xdut.xarr.xs12.xc0r6.n1)=0 v(xdut.xarr.xs12.xc0r6.n3)=0
.ic v(xdut.xarr.xs13.xc0r6.n0)=0 v(xdut.xarr.xs13.xc0r6.n2)=0 v(xdut.xarr.xs13.xc0r6.n1)={vdd} v(xdut.xarr.xs13.xc0r6.n3)={vdd}
.ic v(xdut.xarr.xs14.xc0r6.n0)={vdd} v(xdut.xarr.xs14.xc0r6.n2)={vdd} v(xdut.xarr.xs14.xc0r6.n1)=0 v(xdut.xarr.xs14.xc0r6.n3)=0
.ic v(xdut.xarr.xs15.xc0r6.n0)=0 v(xdut.xarr.xs15.xc0r6.n2)=0 v(xdut.xarr.xs15.xc0r6.n1)={vdd} v(xdut.xarr.xs15.xc0r6.n3)={vdd}
.ic v(xdut.xarr.xs0.xc1r6.n0)=0 v(xdut.xarr.xs0.xc1r6.n2)=0 v(xdut.xarr.xs0.xc1r6.n1)={vdd} v(xdut.xarr.xs0.xc1r6.n3)={vdd}
.ic v(xdut.xarr.xs1.xc1r6.n0)={vdd} v(xdut.xarr.xs1.xc1r6.n2)={vdd} v(xdut.xarr.xs1.xc1r6.n1)=0 v(xdut.xarr.xs1.xc1r6.n3)=0
.ic v(xdut.xarr.xs2.xc1r6.n0)=0 v(xdut.xarr.xs2.xc1r6.n2)=0 v(xdut.xarr.xs2.xc1r6.n1)={vdd} v(xdut.xarr.xs2.xc1r6.n3)={vdd}
.ic v(xdut.xarr.xs3.xc1r6.n0)={vdd} v(xdut.xarr.xs3.xc1r6.n2)={vdd} v(xdut.xarr.xs3.xc1r6.n1)=0 v(xdut.xarr.xs3.xc1r6.n3)=0
.ic v(xdut.xarr.xs4.xc1r6.n0)=0 v(xdut.xarr.xs4.xc1r6.n2)=0 v(xdut.xarr.xs4.xc1r6.n1)={vdd} v(xdut.xarr.xs4.xc1r6.n3)={vdd}
.ic v(xdut.xarr.xs5.xc1r6.n0)={vdd} v(xdut.xarr.xs5.xc1r6.n2)={vdd} v(xdut.xarr.xs5.xc1r6.n1)=0 v(xdut.xarr.xs5.xc1r6.n3)=0
.ic v(xdut.xarr.xs6.xc1r6.n0)=0 v(xdut.xarr.xs6.xc1r6.n2)=0 v(xdut.xarr.xs6.xc1r6.n1)={vdd} v(xdut.xarr.xs6.xc1r6.n3)={vdd}
.ic v(xdut.xarr.xs7.xc1r6.n0)={vdd} v(xdut.xarr.xs7.xc1r6.n2)={vdd} v(xdut.xarr.xs7.xc1r6.n1)=0 v(xdut.xarr.xs7.xc1r6.n3)=0
.ic v(xdut.xarr.xs8.xc1r6.n0)=0 v(xdut.xarr.xs8.xc1r6.n2)=0 v(xdut.xarr.xs8.xc1r6.n1)={vdd} v(xdut.xarr.xs8.xc1r6.n3)={vdd}
.ic v(xdut.xarr.xs9.xc1r6.n0)={vdd} v(xdut.xarr.xs9.xc1r6.n2)={vdd} v(xdut.xarr.xs9.xc1r6.n1)=0 v(xdut.xarr.xs9.xc1r6.n3)=0
.ic v(xdut.xarr.xs10.xc1r6.n0)=0 v(xdut.xarr.xs10.xc1r6.n2)=0 v(xdut.xarr.xs10.xc1r6.n1)={vdd} v(xdut.xarr.xs10.xc1r6.n3)={vdd}
.ic v(xdut.xarr.xs11.xc1r6.n0)={vdd} v(xdut.xarr.xs11.xc1r6.n2)={vdd} v(xdut.xarr.xs11.xc1r6.n1)=0 v(xdut.xarr.xs11.xc1r6.n3)=0
.ic v(xdut.xarr.xs12.xc1r6.n0)=0 v(xdut.xarr.xs12.xc1r6.n2)=0 v(xdut.xarr.xs12.xc1r6.n1)={vdd} v(xdut.xarr.xs12.xc1r6.n3)={vdd}
.ic v(xdut.xarr.xs13.xc1r6.n0)={vdd} v(xdut.xarr.xs13.xc1r6.n2)={vdd} v(xdut.xarr.xs13.xc1r6.n1)=0 v(xdut.xarr.xs13.xc1r6.n3)=0
.ic v(xdut.xarr.xs14.xc1r6.n0)=0 v(xdut.xarr.xs14.xc1r6.n2)=0 v(xdut.xarr.xs14.xc1r6.n1)={vdd} v(xdut.xarr.xs14.xc1r6.n3)={vdd}
.ic v(xdut.xarr.xs15.xc1r6.n0)={vdd} v(xdut.xarr.xs15.xc1r6.n2)={vdd} v(xdut.xarr.xs15.xc1r6.n1)=0 v(xdut.xarr.xs15.xc1r6.n3)=0
.ic v(xdut.xarr.xs0.xc0r7.n0)=0 v(xdut.xarr.xs0.xc0r7.n2)=0 v(xdut.xarr.xs0.xc0r7.n1)={vdd} v(xdut.xarr.xs0.xc0r7.n3)={vdd}
.ic v(xdut.xarr.xs1.xc0r7.n0)={vdd} v(xdut.xarr.xs1.xc0r7.n2)={vdd} v(xdut.xarr.xs1.xc0r7.n1)=0 v(xdut.xarr.xs1.xc0r7.n3)=0
.ic v(xdut.xarr.xs2.xc0r7.n0)=0 v(xdut.xarr.xs2.xc0r7.n2)=0 v(xdut.xarr.xs2.xc0r7.n1)={vdd} v(xdut.xarr.xs2.xc0r7.n3)={vdd}
.ic v(xdut.xarr.xs3.xc0r7.n0)={vdd} v(xdut.xarr.xs3.xc0r7.n2)={vdd} v(xdut.xarr.xs3.xc0r7.n1)=0 v(xdut.xarr.xs3.xc0r7.n3)=0
.ic v(xdut.xarr.xs4.xc0r7.n0)={vdd} v(xdut.xarr.xs4.xc0r7.n2)={vdd} v(xdut.xarr.xs4.xc0r7.n1)=0 v(xdut.xarr.xs4.xc0r7.n3)=0
.ic v(xdut.xarr.xs5.xc0r7.n0)=0 v(xdut.xarr.xs5.xc0r7.n2)=0 v(xdut.xarr.xs5.xc0r7.n1)={vdd} v(xdut.xarr.xs5.xc0r7.n3)={vdd}
.ic v(xdut.xarr.xs6.xc0r7.n0)={vdd} v(xdut.xarr.xs6.xc0r7.n2)={vdd} v(xdut.xarr.xs6.xc0r7.n1)=0 v(xdut.xarr.xs6.xc0r7.n3)=0
.ic v(xdut.xarr.xs7.xc0r7.n0)=0 v(xdut.xarr.xs7.xc0r7.n2)=0 v(xdut.xarr.xs7.xc0r7.n1)={vdd} v(xdut.xarr.xs7.xc0r7.n3)={vdd}
.ic v(xdut.xarr.xs8.xc0r7.n0)=0 v(xdut.xarr.xs8.xc0r7.n2)=0 v(xdut.xarr.xs8.xc0r7.n1)={vdd} v(xdut.xarr.xs8.xc0r7.n3)={vdd}
.ic v(xdut.xarr.xs9.xc0r7.n0)={vdd} v(xdut.xarr.xs9.xc0r7.n2)={vdd} v(xdut.xarr.xs9.xc0r7.n1)=0 v(xdut.xarr.xs9.xc0r7.n3)=0
.ic v(xdut.xarr.xs10.xc0r7.n0)=0 v(xdut.xarr.xs10.xc0r7.n2)=0 v(xdut.xarr.xs10.xc0r7.n1)={vdd} v(xdut.xarr.xs10.xc0r7.n3)={vdd}
.ic v(xdut.xarr.xs11.xc0r7.n0)={vdd} v(xdut.xarr.xs11.xc0r7.n2)={vdd} v(xdut.xarr.xs11.xc0r7.n1)=0 v(xdut.xarr.xs11.xc0r7.n3)=0
.ic v(xdut.xarr.xs12.xc0r7.n0)={vdd} v(xdut.xarr.xs12.xc0r7.n2)={vdd} v(xdut.xarr.xs12.xc0r7.n1)=0 v(xdut.xarr.xs12.xc0r7.n3)=0
.ic v(xdut.xarr.xs13.xc0r7.n0)=0 v(xdut.xarr.xs13.xc0r7.n2)=0 v(xdut.xarr.xs13.xc0r7.n1)={vdd} v(xdut.xarr.xs13.xc0r7.n3)={vdd}
.ic v(xdut.xarr.xs14.xc0r7.n0)={vdd} v(xdut.xarr.xs14.xc0r7.n2)={vdd} v(xdut.xarr.xs14.xc0r7.n1)=0 v(xdut.xarr.xs14.xc0r7.n3)=0
.ic v(xdut.xarr.xs15.xc0r7.n0)=0 v(xdut.xarr.xs15.xc0r7.n2)=0 v(xdut.xarr.xs15.xc0r7.n1)={vdd} v(xdut.xarr.xs15.xc0r7.n3)={vdd}
.ic v(xdut.xarr.xs0.xc1r7.n0)={vdd} v(xdut.xarr.xs0.xc1r7.n2)={vdd} v(xdut.xarr.xs0.xc1r7.n1)=0 v(xdut.xarr.xs0.xc1r7.n3)=0
.ic v(xdut.xarr.xs1.xc1r7.n0)=0 v(xdut.xarr.xs1.xc1r7.n2)=0 v(xdut.xarr.xs1.xc1r7.n1)={vdd} v(xdut.xarr.xs1.xc1r7.n3)={vdd}
.ic v(xdut.xarr.xs2.xc1r7.n0)={vdd} v(xdut.xarr.xs2.xc1r7.n2)={vdd} v(xdut.xarr.xs2.xc1r7.n1)=0 v(xdut.xarr.xs2.xc1r7.n3)=0
.ic v(xdut.xarr.xs3.xc1r7.n0)=0 v(xdut.xarr.xs3.xc1r7.n2)=0 v(xdut.xarr.xs3.xc1r7.n1)={vdd} v(xdut.xarr.xs3.xc1r7.n3)={vdd}
.ic v(xdut.xarr.xs4.xc1r7.n0)=0 v(xdut.xarr.xs4.xc1r7.n2)=0 v(xdut.xarr.xs4.xc1r7.n1)={vdd} v(xdut.xarr.xs4.xc1r7.n3)={vdd}
.ic v(xdut.xarr.xs5.xc1r7.n0)={vdd} v(xdut.xarr.xs5.xc1r7.n2)={vdd} v(xdut.xarr.xs5.xc1r7.n1)=0 v(xdut.xarr.xs5.xc1r7.n3)=0
.ic v(xdut.xarr.xs6.xc1r7.n0)=0 v(xdut.xarr.xs6.xc1r7.n2)=0 v(xdut.xarr.xs6.xc1r7.n1)={vdd} v(xdut.xarr.xs6.xc1r7.n3)={vdd}
.ic v(xdut.xarr.xs7.xc1r7.n0)={vdd} v(xdut.xarr.xs7.xc1r7.n2)={vdd} v(xdut.xarr.xs7.xc1r7.n1)=0 v(xdut.xarr.xs7.xc1r7.n3)=0
.ic v(xdut.xarr.xs8.xc1r7.n0)={vdd} v(xdut.xarr.xs8.xc1r7.n2)={vdd} v(xdut.xarr.xs8.xc1r7.n1)=0 v(xdut.xarr.xs8.xc1r7.n3)=0
.ic v(xdut.xarr.xs9.xc1r7.n0)=0 v(xdut.xarr.xs9.xc1r7.n2)=0 v(xdut.xarr.xs9.xc1r7.n1)={vdd} v(xdut.xarr.xs9.xc1r7.n3)={vdd}
.ic v(xdut.xarr.xs10.xc1r7.n0)={vdd} v(xdut.xarr.xs10.xc1r7.n2)={vdd} v(xdut.xarr.xs10.xc1r7.n1)=0 v(xdut.xarr.xs10.xc1r7.n3)=0
.ic v(xdut.xarr.xs11.xc1r7.n0)=0 v(xdut.xarr.xs11.xc1r7.n2)=0 v(xdut.xarr.xs11.xc1r7.n1)={vdd} v(xdut.xarr.xs11.xc1r7.n3)={vdd}
.ic v(xdut.xarr.xs12.xc1r7.n0)=0 v(xdut.xarr.xs12.xc1r7.n2)=0 v(xdut.xarr.xs12.xc1r7.n1)={vdd} v(xdut.xarr.xs12.xc1r7.n3)={vdd}
.ic v(xdut.xarr.xs13.xc1r7.n0)={vdd} v(xdut.xarr.xs13.xc1r7.n2)={vdd} v(xdut.xarr.xs13.xc1r7.n1)=0 v(xdut.xarr.xs13.xc1r7.n3)=0
.ic v(xdut.xarr.xs14.xc1r7.n0)=0 v(xdut.xarr.xs14.xc1r7.n2)=0 v(xdut.xarr.xs14.xc1r7.n1)={vdd} v(xdut.xarr.xs14.xc1r7.n3)={vdd}
.ic v(xdut.xarr.xs15.xc1r7.n0)={vdd} v(xdut.xarr.xs15.xc1r7.n2)={vdd} v(xdut.xarr.xs15.xc1r7.n1)=0 v(xdut.xarr.xs15.xc1r7.n3)=0

.options klu bypass=1
.save v(clk) v(xdut.sae) v(xdut.xarr.xs15.sa_bl) v(xdut.xarr.xs15.sa_blb) v(dout15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 0.1n 7.4e-08

* results
.meas tran q3_0 find v(dout0) at=3.37e-08
.meas tran q3_1 find v(dout1) at=3.37e-08
.meas tran q3_2 find v(dout2) at=3.37e-08
.meas tran q3_3 find v(dout3) at=3.37e-08
.meas tran q3_4 find v(dout4) at=3.37e-08
.meas tran q3_5 find v(dout5) at=3.37e-08
.meas tran q3_6 find v(dout6) at=3.37e-08
.meas tran q3_7 find v(dout7) at=3.37e-08
.meas tran q3_8 find v(dout8) at=3.37e-08
.meas tran q3_9 find v(dout9) at=3.37e-08
.meas tran q3_10 find v(dout10) at=3.37e-08
.meas tran q3_11 find v(dout11) at=3.37e-08
.meas tran q3_12 find v(dout12) at=3.37e-08
.meas tran q3_13 find v(dout13) at=3.37e-08
.meas tran q3_14 find v(dout14) at=3.37e-08
.meas tran q3_15 find v(dout15) at=3.37e-08
.meas tran ok3 param='(q3_0 > vdd/2) + (q3_1 < vdd/2) + (q3_2 > vdd/2) + (q3_3 < vdd/2) + (q3_4 < vdd/2) + (q3_5 > vdd/2) + (q3_6 < vdd/2) + (q3_7 > vdd/2) + (q3_8 > vdd/2) + (q3_9 < vdd/2) + (q3_10 > vdd/2) + (q3_11 < vdd/2) + (q3_12 < vdd/2) + (q3_13 > vdd/2) + (q3_14 < vdd/2) + (q3_15 > vdd/2)'
.meas tran acc3 trig v(clk) val='vdd/2' td=2.55e-08 rise=1 targ v(dout15) val='vdd/2' td=2.6e-08 rise=1
.meas tran bl3 find v(xdut.xarr.xs15.sa_bl) when v(xdut.sae)='vdd/2' td=2.6e-08 rise=1
.meas tran blb3 find v(xdut.xarr.xs15.sa_blb) when v(xdut.sae)='vdd/2' td=2.6e-08 rise=1
.meas tran split3 param='bl3 - blb3'
.meas tran q4_0 find v(dout0) at=4.17e-08
.meas tran q4_1 find v(dout1) at=4.17e-08
.meas tran q4_2 find v(dout2) at=4.17e-08
.meas tran q4_3 find v(dout3) at=4.17e-08
.meas tran q4_4 find v(dout4) at=4.17e-08
.meas tran q4_5 find v(dout5) at=4.17e-08
.meas tran q4_6 find v(dout6) at=4.17e-08
.meas tran q4_7 find v(dout7) at=4.17e-08
.meas tran q4_8 find v(dout8) at=4.17e-08
.meas tran q4_9 find v(dout9) at=4.17e-08
.meas tran q4_10 find v(dout10) at=4.17e-08
.meas tran q4_11 find v(dout11) at=4.17e-08
.meas tran q4_12 find v(dout12) at=4.17e-08
.meas tran q4_13 find v(dout13) at=4.17e-08
.meas tran q4_14 find v(dout14) at=4.17e-08
.meas tran q4_15 find v(dout15) at=4.17e-08
.meas tran ok4 param='(q4_0 < vdd/2) + (q4_1 > vdd/2) + (q4_2 < vdd/2) + (q4_3 > vdd/2) + (q4_4 > vdd/2) + (q4_5 < vdd/2) + (q4_6 > vdd/2) + (q4_7 < vdd/2) + (q4_8 < vdd/2) + (q4_9 > vdd/2) + (q4_10 < vdd/2) + (q4_11 > vdd/2) + (q4_12 > vdd/2) + (q4_13 < vdd/2) + (q4_14 > vdd/2) + (q4_15 < vdd/2)'
.meas tran acc4 trig v(clk) val='vdd/2' td=3.35e-08 rise=1 targ v(dout15) val='vdd/2' td=3.4e-08 fall=1
.meas tran bl4 find v(xdut.xarr.xs15.sa_bl) when v(xdut.sae)='vdd/2' td=3.4e-08 rise=1
.meas tran blb4 find v(xdut.xarr.xs15.sa_blb) when v(xdut.sae)='vdd/2' td=3.4e-08 rise=1
.meas tran split4 param='blb4 - bl4'
.meas tran q5_0 find v(dout0) at=4.97e-08
.meas tran q5_1 find v(dout1) at=4.97e-08
.meas tran q5_2 find v(dout2) at=4.97e-08
.meas tran q5_3 find v(dout3) at=4.97e-08
.meas tran q5_4 find v(dout4) at=4.97e-08
.meas tran q5_5 find v(dout5) at=4.97e-08
.meas tran q5_6 find v(dout6) at=4.97e-08
.meas tran q5_7 find v(dout7) at=4.97e-08
.meas tran q5_8 find v(dout8) at=4.97e-08
.meas tran q5_9 find v(dout9) at=4.97e-08
.meas tran q5_10 find v(dout10) at=4.97e-08
.meas tran q5_11 find v(dout11) at=4.97e-08
.meas tran q5_12 find v(dout12) at=4.97e-08
.meas tran q5_13 find v(dout13) at=4.97e-08
.meas tran q5_14 find v(dout14) at=4.97e-08
.meas tran q5_15 find v(dout15) at=4.97e-08
.meas tran ok5 param='(q5_0 > vdd/2) + (q5_1 < vdd/2) + (q5_2 > vdd/2) + (q5_3 < vdd/2) + (q5_4 < vdd/2) + (q5_5 > vdd/2) + (q5_6 < vdd/2) + (q5_7 > vdd/2) + (q5_8 > vdd/2) + (q5_9 < vdd/2) + (q5_10 > vdd/2) + (q5_11 < vdd/2) + (q5_12 < vdd/2) + (q5_13 > vdd/2) + (q5_14 < vdd/2) + (q5_15 > vdd/2)'
.meas tran acc5 trig v(clk) val='vdd/2' td=4.15e-08 rise=1 targ v(dout15) val='vdd/2' td=4.2e-08 rise=1
.meas tran bl5 find v(xdut.xarr.xs15.sa_bl) when v(xdut.sae)='vdd/2' td=4.2e-08 rise=1
.meas tran blb5 find v(xdut.xarr.xs15.sa_blb) when v(xdut.sae)='vdd/2' td=4.2e-08 rise=1
.meas tran split5 param='bl5 - blb5'
.meas tran q6_0 find v(dout0) at=5.77e-08
.meas tran q6_1 find v(dout1) at=5.77e-08
.meas tran q6_2 find v(dout2) at=5.77e-08
.meas tran q6_3 find v(dout3) at=5.77e-08
.meas tran q6_4 find v(dout4) at=5.77e-08
.meas tran q6_5 find v(dout5) at=5.77e-08
.meas tran q6_6 find v(dout6) at=5.77e-08
.meas tran q6_7 find v(dout7) at=5.77e-08
.meas tran q6_8 find v(dout8) at=5.77e-08
.meas tran q6_9 find v(dout9) at=5.77e-08
.meas tran q6_10 find v(dout10) at=5.77e-08
.meas tran q6_11 find v(dout11) at=5.77e-08
.meas tran q6_12 find v(dout12) at=5.77e-08
.meas tran q6_13 find v(dout13) at=5.77e-08
.meas tran q6_14 find v(dout14) at=5.77e-08
.meas tran q6_15 find v(dout15) at=5.77e-08
.meas tran ok6 param='(q6_0 < vdd/2) + (q6_1 > vdd/2) + (q6_2 < vdd/2) + (q6_3 > vdd/2) + (q6_4 > vdd/2) + (q6_5 < vdd/2) + (q6_6 > vdd/2) + (q6_7 < vdd/2) + (q6_8 < vdd/2) + (q6_9 > vdd/2) + (q6_10 < vdd/2) + (q6_11 > vdd/2) + (q6_12 > vdd/2) + (q6_13 < vdd/2) + (q6_14 > vdd/2) + (q6_15 < vdd/2)'
.meas tran acc6 trig v(clk) val='vdd/2' td=4.95e-08 rise=1 targ v(dout15) val='vdd/2' td=5e-08 fall=1
.meas tran bl6 find v(xdut.xarr.xs15.sa_bl) when v(xdut.sae)='vdd/2' td=5e-08 rise=1
.meas tran blb6 find v(xdut.xarr.xs15.sa_blb) when v(xdut.sae)='vdd/2' td=5e-08 rise=1
.meas tran split6 param='blb6 - bl6'
.meas tran q7_0 find v(dout0) at=6.57e-08
.meas tran q7_1 find v(dout1) at=6.57e-08
.meas tran q7_2 find v(dout2) at=6.57e-08
.meas tran q7_3 find v(dout3) at=6.57e-08
.meas tran q7_4 find v(dout4) at=6.57e-08
.meas tran q7_5 find v(dout5) at=6.57e-08
.meas tran q7_6 find v(dout6) at=6.57e-08
.meas tran q7_7 find v(dout7) at=6.57e-08
.meas tran q7_8 find v(dout8) at=6.57e-08
.meas tran q7_9 find v(dout9) at=6.57e-08
.meas tran q7_10 find v(dout10) at=6.57e-08
.meas tran q7_11 find v(dout11) at=6.57e-08
.meas tran q7_12 find v(dout12) at=6.57e-08
.meas tran q7_13 find v(dout13) at=6.57e-08
.meas tran q7_14 find v(dout14) at=6.57e-08
.meas tran q7_15 find v(dout15) at=6.57e-08
.meas tran ok7 param='(q7_0 > vdd/2) + (q7_1 < vdd/2) + (q7_2 > vdd/2) + (q7_3 < vdd/2) + (q7_4 < vdd/2) + (q7_5 > vdd/2) + (q7_6 < vdd/2) + (q7_7 > vdd/2) + (q7_8 > vdd/2) + (q7_9 < vdd/2) + (q7_10 > vdd/2) + (q7_11 < vdd/2) + (q7_12 < vdd/2) + (q7_13 > vdd/2) + (q7_14 < vdd/2) + (q7_15 > vdd/2)'
.meas tran acc7 trig v(clk) val='vdd/2' td=5.75e-08 rise=1 targ v(dout15) val='vdd/2' td=5.8e-08 rise=1
.meas tran bl7 find v(xdut.xarr.xs15.sa_bl) when v(xdut.sae)='vdd/2' td=5.8e-08 rise=1
.meas tran blb7 find v(xdut.xarr.xs15.sa_blb) when v(xdut.sae)='vdd/2' td=5.8e-08 rise=1
.meas tran split7 param='bl7 - blb7'
.meas tran bits_ok param='ok3 + ok4 + ok5 + ok6 + ok7'
.meas tran fast_ns param='max(acc4, acc5) * 1e9'
.meas tran robust_ns param='max(acc6, acc7) * 1e9'
.meas tran split_fast_mv param='min(split4, split5) * 1e3'
.meas tran split_robust_mv param='min(split6, split7) * 1e3'
.end
