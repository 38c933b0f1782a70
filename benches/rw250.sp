* rw250: 16 write and fast read pairs at 250 MHz from a supply ramp
* Written by scripts/gen_benches.py; edit the generator, not this deck.

.include ../circuits/ilmdice.sp

* clock and inputs, each through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 2e-09 1e-10 1e-10 1.9e-09 4e-09)
xb_clk clk_src vss vss vio vio clk sky130_fd_sc_hd__buf_1
vrst_n rst_n_src 0 pwl(0 {0*vdd} 8e-09 {0*vdd} 8.1e-09 {1*vdd})
xb_rst_n rst_n_src vss vss vio vio rst_n sky130_fd_sc_hd__buf_1
vcs cs_src 0 pwl(0 {0*vdd} 8e-09 {0*vdd} 8.1e-09 {1*vdd} 1.36e-07 {1*vdd} 1.361e-07 {0*vdd})
xb_cs cs_src vss vss vio vio cs sky130_fd_sc_hd__buf_1
vwe we_src 0 pwl(0 {0*vdd} 8e-09 {0*vdd} 8.1e-09 {1*vdd} 1.2e-08 {1*vdd} 1.21e-08 {0*vdd} 1.6e-08 {0*vdd} 1.61e-08 {1*vdd} 2e-08 {1*vdd} 2.01e-08 {0*vdd} 2.4e-08 {0*vdd} 2.41e-08 {1*vdd} 2.8e-08 {1*vdd} 2.81e-08 {0*vdd} 3.2e-08 {0*vdd} 3.21e-08 {1*vdd} 3.6e-08 {1*vdd} 3.61e-08 {0*vdd} 4e-08 {0*vdd} 4.01e-08 {1*vdd} 4.4e-08 {1*vdd} 4.41e-08 {0*vdd} 4.8e-08 {0*vdd} 4.81e-08 {1*vdd} 5.2e-08 {1*vdd} 5.21e-08 {0*vdd} 5.6e-08 {0*vdd} 5.61e-08 {1*vdd} 6e-08 {1*vdd} 6.01e-08 {0*vdd} 6.4e-08 {0*vdd} 6.41e-08 {1*vdd} 6.8e-08 {1*vdd} 6.81e-08 {0*vdd} 7.2e-08 {0*vdd} 7.21e-08 {1*vdd} 7.6e-08 {1*vdd} 7.61e-08 {0*vdd} 8e-08 {0*vdd} 8.01e-08 {1*vdd} 8.4e-08 {1*vdd} 8.41e-08 {0*vdd} 8.8e-08 {0*vdd} 8.81e-08 {1*vdd} 9.2e-08 {1*vdd} 9.21e-08 {0*vdd} 9.6e-08 {0*vdd} 9.61e-08 {1*vdd} 1e-07 {1*vdd} 1.001e-07 {0*vdd} 1.04e-07 {0*vdd} 1.041e-07 {1*vdd} 1.08e-07 {1*vdd} 1.081e-07 {0*vdd} 1.12e-07 {0*vdd} 1.121e-07 {1*vdd} 1.16e-07 {1*vdd} 1.161e-07 {0*vdd} 1.2e-07 {0*vdd} 1.201e-07 {1*vdd} 1.24e-07 {1*vdd} 1.241e-07 {0*vdd} 1.28e-07 {0*vdd} 1.281e-07 {1*vdd} 1.32e-07 {1*vdd} 1.321e-07 {0*vdd})
xb_we we_src vss vss vio vio we sky130_fd_sc_hd__buf_1
vrobust robust_src 0 pwl(0 {0*vdd})
xb_robust robust_src vss vss vio vio robust sky130_fd_sc_hd__buf_1
va0 a0_src 0 pwl(0 {0*vdd} 1.6e-08 {0*vdd} 1.61e-08 {1*vdd} 2.4e-08 {1*vdd} 2.41e-08 {0*vdd} 3.2e-08 {0*vdd} 3.21e-08 {1*vdd} 4e-08 {1*vdd} 4.01e-08 {0*vdd} 4.8e-08 {0*vdd} 4.81e-08 {1*vdd} 5.6e-08 {1*vdd} 5.61e-08 {0*vdd} 6.4e-08 {0*vdd} 6.41e-08 {1*vdd} 7.2e-08 {1*vdd} 7.21e-08 {0*vdd} 8e-08 {0*vdd} 8.01e-08 {1*vdd} 8.8e-08 {1*vdd} 8.81e-08 {0*vdd} 9.6e-08 {0*vdd} 9.61e-08 {1*vdd} 1.04e-07 {1*vdd} 1.041e-07 {0*vdd} 1.12e-07 {0*vdd} 1.121e-07 {1*vdd} 1.2e-07 {1*vdd} 1.201e-07 {0*vdd} 1.28e-07 {0*vdd} 1.281e-07 {1*vdd} 1.36e-07 {1*vdd} 1.361e-07 {0*vdd})
xb_a0 a0_src vss vss vio vio a0 sky130_fd_sc_hd__buf_1
va1 a1_src 0 pwl(0 {0*vdd} 2.4e-08 {0*vdd} 2.41e-08 {1*vdd} 4e-08 {1*vdd} 4.01e-08 {0*vdd} 5.6e-08 {0*vdd} 5.61e-08 {1*vdd} 7.2e-08 {1*vdd} 7.21e-08 {0*vdd} 8.8e-08 {0*vdd} 8.81e-08 {1*vdd} 1.04e-07 {1*vdd} 1.041e-07 {0*vdd} 1.2e-07 {0*vdd} 1.201e-07 {1*vdd} 1.36e-07 {1*vdd} 1.361e-07 {0*vdd})
xb_a1 a1_src vss vss vio vio a1 sky130_fd_sc_hd__buf_1
va2 a2_src 0 pwl(0 {0*vdd} 4e-08 {0*vdd} 4.01e-08 {1*vdd} 7.2e-08 {1*vdd} 7.21e-08 {0*vdd} 1.04e-07 {0*vdd} 1.041e-07 {1*vdd} 1.36e-07 {1*vdd} 1.361e-07 {0*vdd})
xb_a2 a2_src vss vss vio vio a2 sky130_fd_sc_hd__buf_1
va3 a3_src 0 pwl(0 {0*vdd} 7.2e-08 {0*vdd} 7.21e-08 {1*vdd} 1.36e-07 {1*vdd} 1.361e-07 {0*vdd})
xb_a3 a3_src vss vss vio vio a3 sky130_fd_sc_hd__buf_1
vdin0 din0_src 0 pwl(0 {0*vdd} 1.6e-08 {0*vdd} 1.61e-08 {1*vdd} 2e-08 {1*vdd} 2.01e-08 {0*vdd} 3.2e-08 {0*vdd} 3.21e-08 {1*vdd} 3.6e-08 {1*vdd} 3.61e-08 {0*vdd} 4.8e-08 {0*vdd} 4.81e-08 {1*vdd} 5.2e-08 {1*vdd} 5.21e-08 {0*vdd} 6.4e-08 {0*vdd} 6.41e-08 {1*vdd} 6.8e-08 {1*vdd} 6.81e-08 {0*vdd} 8e-08 {0*vdd} 8.01e-08 {1*vdd} 8.4e-08 {1*vdd} 8.41e-08 {0*vdd} 9.6e-08 {0*vdd} 9.61e-08 {1*vdd} 1e-07 {1*vdd} 1.001e-07 {0*vdd} 1.12e-07 {0*vdd} 1.121e-07 {1*vdd} 1.16e-07 {1*vdd} 1.161e-07 {0*vdd} 1.28e-07 {0*vdd} 1.281e-07 {1*vdd} 1.32e-07 {1*vdd} 1.321e-07 {0*vdd})
xb_din0 din0_src vss vss vio vio din0 sky130_fd_sc_hd__buf_1
vdin1 din1_src 0 pwl(0 {0*vdd} 8e-09 {0*vdd} 8.1e-09 {1*vdd} 1.2e-08 {1*vdd} 1.21e-08 {0*vdd} 2.4e-08 {0*vdd} 2.41e-08 {1*vdd} 2.8e-08 {1*vdd} 2.81e-08 {0*vdd} 4e-08 {0*vdd} 4.01e-08 {1*vdd} 4.4e-08 {1*vdd} 4.41e-08 {0*vdd} 5.6e-08 {0*vdd} 5.61e-08 {1*vdd} 6e-08 {1*vdd} 6.01e-08 {0*vdd} 7.2e-08 {0*vdd} 7.21e-08 {1*vdd} 7.6e-08 {1*vdd} 7.61e-08 {0*vdd} 8.8e-08 {0*vdd} 8.81e-08 {1*vdd} 9.2e-08 {1*vdd} 9.21e-08 {0*vdd} 1.04e-07 {0*vdd} 1.041e-07 {1*vdd} 1.08e-07 {1*vdd} 1.081e-07 {0*vdd} 1.2e-07 {0*vdd} 1.201e-07 {1*vdd} 1.24e-07 {1*vdd} 1.241e-07 {0*vdd})
xb_din1 din1_src vss vss vio vio din1 sky130_fd_sc_hd__buf_1
vdin2 din2_src 0 pwl(0 {0*vdd} 1.6e-08 {0*vdd} 1.61e-08 {1*vdd} 2e-08 {1*vdd} 2.01e-08 {0*vdd} 3.2e-08 {0*vdd} 3.21e-08 {1*vdd} 3.6e-08 {1*vdd} 3.61e-08 {0*vdd} 4.8e-08 {0*vdd} 4.81e-08 {1*vdd} 5.2e-08 {1*vdd} 5.21e-08 {0*vdd} 6.4e-08 {0*vdd} 6.41e-08 {1*vdd} 6.8e-08 {1*vdd} 6.81e-08 {0*vdd} 8e-08 {0*vdd} 8.01e-08 {1*vdd} 8.4e-08 {1*vdd} 8.41e-08 {0*vdd} 9.6e-08 {0*vdd} 9.61e-08 {1*vdd} 1e-07 {1*vdd} 1.001e-07 {0*vdd} 1.12e-07 {0*vdd} 1.121e-07 {1*vdd} 1.16e-07 {1*vdd} 1.161e-07 {0*vdd} 1.28e-07 {0*vdd} 1.281e-07 {1*vdd} 1.32e-07 {1*vdd} 1.321e-07 {0*vdd})
xb_din2 din2_src vss vss vio vio din2 sky130_fd_sc_hd__buf_1
vdin3 din3_src 0 pwl(0 {0*vdd} 8e-09 {0*vdd} 8.1e-09 {1*vdd} 1.2e-08 {1*vdd} 1.21e-08 {0*vdd} 2.4e-08 {0*vdd} 2.41e-08 {1*vdd} 2.8e-08 {1*vdd} 2.81e-08 {0*vdd} 4e-08 {0*vdd} 4.01e-08 {1*vdd} 4.4e-08 {1*vdd} 4.41e-08 {0*vdd} 5.6e-08 {0*vdd} 5.61e-08 {1*vdd} 6e-08 {1*vdd} 6.01e-08 {0*vdd} 7.2e-08 {0*vdd} 7.21e-08 {1*vdd} 7.6e-08 {1*vdd} 7.61e-08 {0*vdd} 8.8e-08 {0*vdd} 8.81e-08 {1*vdd} 9.2e-08 {1*vdd} 9.21e-08 {0*vdd} 1.04e-07 {0*vdd} 1.041e-07 {1*vdd} 1.08e-07 {1*vdd} 1.081e-07 {0*vdd} 1.2e-07 {0*vdd} 1.201e-07 {1*vdd} 1.24e-07 {1*vdd} 1.241e-07 {0*vdd})
xb_din3 din3_src vss vss vio vio din3 sky130_fd_sc_hd__buf_1
vdin4 din4_src 0 pwl(0 {0*vdd} 1.6e-08 {0*vdd} 1.61e-08 {1*vdd} 2e-08 {1*vdd} 2.01e-08 {0*vdd} 3.2e-08 {0*vdd} 3.21e-08 {1*vdd} 3.6e-08 {1*vdd} 3.61e-08 {0*vdd} 4.8e-08 {0*vdd} 4.81e-08 {1*vdd} 5.2e-08 {1*vdd} 5.21e-08 {0*vdd} 6.4e-08 {0*vdd} 6.41e-08 {1*vdd} 6.8e-08 {1*vdd} 6.81e-08 {0*vdd} 8e-08 {0*vdd} 8.01e-08 {1*vdd} 8.4e-08 {1*vdd} 8.41e-08 {0*vdd} 9.6e-08 {0*vdd} 9.61e-08 {1*vdd} 1e-07 {1*vdd} 1.001e-07 {0*vdd} 1.12e-07 {0*vdd} 1.121e-07 {1*vdd} 1.16e-07 {1*vdd} 1.161e-07 {0*vdd} 1.28e-07 {0*vdd} 1.281e-07 {1*vdd} 1.32e-07 {1*vdd} 1.321e-07 {0*vdd})
xb_din4 din4_src vss vss vio vio din4 sky130_fd_sc_hd__buf_1
vdin5 din5_src 0 pwl(0 {0*vdd} 8e-09 {0*vdd} 8.1e-09 {1*vdd} 1.2e-08 {1*vdd} 1.21e-08 {0*vdd} 2.4e-08 {0*vdd} 2.41e-08 {1*vdd} 2.8e-08 {1*vdd} 2.81e-08 {0*vdd} 4e-08 {0*vdd} 4.01e-08 {1*vdd} 4.4e-08 {1*vdd} 4.41e-08 {0*vdd} 5.6e-08 {0*vdd} 5.61e-08 {1*vdd} 6e-08 {1*vdd} 6.01e-08 {0*vdd} 7.2e-08 {0*vdd} 7.21e-08 {1*vdd} 7.6e-08 {1*vdd} 7.61e-08 {0*vdd} 8.8e-08 {0*vdd} 8.81e-08 {1*vdd} 9.2e-08 {1*vdd} 9.21e-08 {0*vdd} 1.04e-07 {0*vdd} 1.041e-07 {1*vdd} 1.08e-07 {1*vdd} 1.081e-07 {0*vdd} 1.2e-07 {0*vdd} 1.201e-07 {1*vdd} 1.24e-07 {1*vdd} 1.241e-07 {0*vdd})
xb_din5 din5_src vss vss vio vio din5 sky130_fd_sc_hd__buf_1
vdin6 din6_src 0 pwl(0 {0*vdd} 1.6e-08 {0*vdd} 1.61e-08 {1*vdd} 2e-08 {1*vdd} 2.01e-08 {0*vdd} 3.2e-08 {0*vdd} 3.21e-08 {1*vdd} 3.6e-08 {1*vdd} 3.61e-08 {0*vdd} 4.8e-08 {0*vdd} 4.81e-08 {1*vdd} 5.2e-08 {1*vdd} 5.21e-08 {0*vdd} 6.4e-08 {0*vdd} 6.41e-08 {1*vdd} 6.8e-08 {1*vdd} 6.81e-08 {0*vdd} 8e-08 {0*vdd} 8.01e-08 {1*vdd} 8.4e-08 {1*vdd} 8.41e-08 {0*vdd} 9.6e-08 {0*vdd} 9.61e-08 {1*vdd} 1e-07 {1*vdd} 1.001e-07 {0*vdd} 1.12e-07 {0*vdd} 1.121e-07 {1*vdd} 1.16e-07 {1*vdd} 1.161e-07 {0*vdd} 1.28e-07 {0*vdd} 1.281e-07 {1*vdd} 1.32e-07 {1*vdd} 1.321e-07 {0*vdd})
xb_din6 din6_src vss vss vio vio din6 sky130_fd_sc_hd__buf_1
vdin7 din7_src 0 pwl(0 {0*vdd} 8e-09 {0*vdd} 8.1e-09 {1*vdd} 1.2e-08 {1*vdd} 1.21e-08 {0*vdd} 2.4e-08 {0*vdd} 2.41e-08 {1*vdd} 2.8e-08 {1*vdd} 2.81e-08 {0*vdd} 4e-08 {0*vdd} 4.01e-08 {1*vdd} 4.4e-08 {1*vdd} 4.41e-08 {0*vdd} 5.6e-08 {0*vdd} 5.61e-08 {1*vdd} 6e-08 {1*vdd} 6.01e-08 {0*vdd} 7.2e-08 {0*vdd} 7.21e-08 {1*vdd} 7.6e-08 {1*vdd} 7.61e-08 {0*vdd} 8.8e-08 {0*vdd} 8.81e-08 {1*vdd} 9.2e-08 {1*vdd} 9.21e-08 {0*vdd} 1.04e-07 {0*vdd} 1.041e-07 {1*vdd} 1.08e-07 {1*vdd} 1.081e-07 {0*vdd} 1.2e-07 {0*vdd} 1.201e-07 {1*vdd} 1.24e-07 {1*vdd} 1.241e-07 {0*vdd})
xb_din7 din7_src vss vss vio vio din7 sky130_fd_sc_hd__buf_1
vdin8 din8_src 0 pwl(0 {0*vdd} 1.6e-08 {0*vdd} 1.61e-08 {1*vdd} 2e-08 {1*vdd} 2.01e-08 {0*vdd} 3.2e-08 {0*vdd} 3.21e-08 {1*vdd} 3.6e-08 {1*vdd} 3.61e-08 {0*vdd} 4.8e-08 {0*vdd} 4.81e-08 {1*vdd} 5.2e-08 {1*vdd} 5.21e-08 {0*vdd} 6.4e-08 {0*vdd} 6.41e-08 {1*vdd} 6.8e-08 {1*vdd} 6.81e-08 {0*vdd} 8e-08 {0*vdd} 8.01e-08 {1*vdd} 8.4e-08 {1*vdd} 8.41e-08 {0*vdd} 9.6e-08 {0*vdd} 9.61e-08 {1*vdd} 1e-07 {1*vdd} 1.001e-07 {0*vdd} 1.12e-07 {0*vdd} 1.121e-07 {1*vdd} 1.16e-07 {1*vdd} 1.161e-07 {0*vdd} 1.28e-07 {0*vdd} 1.281e-07 {1*vdd} 1.32e-07 {1*vdd} 1.321e-07 {0*vdd})
xb_din8 din8_src vss vss vio vio din8 sky130_fd_sc_hd__buf_1
vdin9 din9_src 0 pwl(0 {0*vdd} 8e-09 {0*vdd} 8.1e-09 {1*vdd} 1.2e-08 {1*vdd} 1.21e-08 {0*vdd} 2.4e-08 {0*vdd} 2.41e-08 {1*vdd} 2.8e-08 {1*vdd} 2.81e-08 {0*vdd} 4e-08 {0*vdd} 4.01e-08 {1*vdd} 4.4e-08 {1*vdd} 4.41e-08 {0*vdd} 5.6e-08 {0*vdd} 5.61e-08 {1*vdd} 6e-08 {1*vdd} 6.01e-08 {0*vdd} 7.2e-08 {0*vdd} 7.21e-08 {1*vdd} 7.6e-08 {1*vdd} 7.61e-08 {0*vdd} 8.8e-08 {0*vdd} 8.81e-08 {1*vdd} 9.2e-08 {1*vdd} 9.21e-08 {0*vdd} 1.04e-07 {0*vdd} 1.041e-07 {1*vdd} 1.08e-07 {1*vdd} 1.081e-07 {0*vdd} 1.2e-07 {0*vdd} 1.201e-07 {1*vdd} 1.24e-07 {1*vdd} 1.241e-07 {0*vdd})
xb_din9 din9_src vss vss vio vio din9 sky130_fd_sc_hd__buf_1
vdin10 din10_src 0 pwl(0 {0*vdd} 1.6e-08 {0*vdd} 1.61e-08 {1*vdd} 2e-08 {1*vdd} 2.01e-08 {0*vdd} 3.2e-08 {0*vdd} 3.21e-08 {1*vdd} 3.6e-08 {1*vdd} 3.61e-08 {0*vdd} 4.8e-08 {0*vdd} 4.81e-08 {1*vdd} 5.2e-08 {1*vdd} 5.21e-08 {0*vdd} 6.4e-08 {0*vdd} 6.41e-08 {1*vdd} 6.8e-08 {1*vdd} 6.81e-08 {0*vdd} 8e-08 {0*vdd} 8.01e-08 {1*vdd} 8.4e-08 {1*vdd} 8.41e-08 {0*vdd} 9.6e-08 {0*vdd} 9.61e-08 {1*vdd} 1e-07 {1*vdd} 1.001e-07 {0*vdd} 1.12e-07 {0*vdd} 1.121e-07 {1*vdd} 1.16e-07 {1*vdd} 1.161e-07 {0*vdd} 1.28e-07 {0*vdd} 1.281e-07 {1*vdd} 1.32e-07 {1*vdd} 1.321e-07 {0*vdd})
xb_din10 din10_src vss vss vio vio din10 sky130_fd_sc_hd__buf_1
vdin11 din11_src 0 pwl(0 {0*vdd} 8e-09 {0*vdd} 8.1e-09 {1*vdd} 1.2e-08 {1*vdd} 1.21e-08 {0*vdd} 2.4e-08 {0*vdd} 2.41e-08 {1*vdd} 2.8e-08 {1*vdd} 2.81e-08 {0*vdd} 4e-08 {0*vdd} 4.01e-08 {1*vdd} 4.4e-08 {1*vdd} 4.41e-08 {0*vdd} 5.6e-08 {0*vdd} 5.61e-08 {1*vdd} 6e-08 {1*vdd} 6.01e-08 {0*vdd} 7.2e-08 {0*vdd} 7.21e-08 {1*vdd} 7.6e-08 {1*vdd} 7.61e-08 {0*vdd} 8.8e-08 {0*vdd} 8.81e-08 {1*vdd} 9.2e-08 {1*vdd} 9.21e-08 {0*vdd} 1.04e-07 {0*vdd} 1.041e-07 {1*vdd} 1.08e-07 {1*vdd} 1.081e-07 {0*vdd} 1.2e-07 {0*vdd} 1.201e-07 {1*vdd} 1.24e-07 {1*vdd} 1.241e-07 {0*vdd})
xb_din11 din11_src vss vss vio vio din11 sky130_fd_sc_hd__buf_1
vdin12 din12_src 0 pwl(0 {0*vdd} 1.6e-08 {0*vdd} 1.61e-08 {1*vdd} 2e-08 {1*vdd} 2.01e-08 {0*vdd} 3.2e-08 {0*vdd} 3.21e-08 {1*vdd} 3.6e-08 {1*vdd} 3.61e-08 {0*vdd} 4.8e-08 {0*vdd} 4.81e-08 {1*vdd} 5.2e-08 {1*vdd} 5.21e-08 {0*vdd} 6.4e-08 {0*vdd} 6.41e-08 {1*vdd} 6.8e-08 {1*vdd} 6.81e-08 {0*vdd} 8e-08 {0*vdd} 8.01e-08 {1*vdd} 8.4e-08 {1*vdd} 8.41e-08 {0*vdd} 9.6e-08 {0*vdd} 9.61e-08 {1*vdd} 1e-07 {1*vdd} 1.001e-07 {0*vdd} 1.12e-07 {0*vdd} 1.121e-07 {1*vdd} 1.16e-07 {1*vdd} 1.161e-07 {0*vdd} 1.28e-07 {0*vdd} 1.281e-07 {1*vdd} 1.32e-07 {1*vdd} 1.321e-07 {0*vdd})
xb_din12 din12_src vss vss vio vio din12 sky130_fd_sc_hd__buf_1
vdin13 din13_src 0 pwl(0 {0*vdd} 8e-09 {0*vdd} 8.1e-09 {1*vdd} 1.2e-08 {1*vdd} 1.21e-08 {0*vdd} 2.4e-08 {0*vdd} 2.41e-08 {1*vdd} 2.8e-08 {1*vdd} 2.81e-08 {0*vdd} 4e-08 {0*vdd} 4.01e-08 {1*vdd} 4.4e-08 {1*vdd} 4.41e-08 {0*vdd} 5.6e-08 {0*vdd} 5.61e-08 {1*vdd} 6e-08 {1*vdd} 6.01e-08 {0*vdd} 7.2e-08 {0*vdd} 7.21e-08 {1*vdd} 7.6e-08 {1*vdd} 7.61e-08 {0*vdd} 8.8e-08 {0*vdd} 8.81e-08 {1*vdd} 9.2e-08 {1*vdd} 9.21e-08 {0*vdd} 1.04e-07 {0*vdd} 1.041e-07 {1*vdd} 1.08e-07 {1*vdd} 1.081e-07 {0*vdd} 1.2e-07 {0*vdd} 1.201e-07 {1*vdd} 1.24e-07 {1*vdd} 1.241e-07 {0*vdd})
xb_din13 din13_src vss vss vio vio din13 sky130_fd_sc_hd__buf_1
vdin14 din14_src 0 pwl(0 {0*vdd} 1.6e-08 {0*vdd} 1.61e-08 {1*vdd} 2e-08 {1*vdd} 2.01e-08 {0*vdd} 3.2e-08 {0*vdd} 3.21e-08 {1*vdd} 3.6e-08 {1*vdd} 3.61e-08 {0*vdd} 4.8e-08 {0*vdd} 4.81e-08 {1*vdd} 5.2e-08 {1*vdd} 5.21e-08 {0*vdd} 6.4e-08 {0*vdd} 6.41e-08 {1*vdd} 6.8e-08 {1*vdd} 6.81e-08 {0*vdd} 8e-08 {0*vdd} 8.01e-08 {1*vdd} 8.4e-08 {1*vdd} 8.41e-08 {0*vdd} 9.6e-08 {0*vdd} 9.61e-08 {1*vdd} 1e-07 {1*vdd} 1.001e-07 {0*vdd} 1.12e-07 {0*vdd} 1.121e-07 {1*vdd} 1.16e-07 {1*vdd} 1.161e-07 {0*vdd} 1.28e-07 {0*vdd} 1.281e-07 {1*vdd} 1.32e-07 {1*vdd} 1.321e-07 {0*vdd})
xb_din14 din14_src vss vss vio vio din14 sky130_fd_sc_hd__buf_1
vdin15 din15_src 0 pwl(0 {0*vdd} 8e-09 {0*vdd} 8.1e-09 {1*vdd} 1.2e-08 {1*vdd} 1.21e-08 {0*vdd} 2.4e-08 {0*vdd} 2.41e-08 {1*vdd} 2.8e-08 {1*vdd} 2.81e-08 {0*vdd} 4e-08 {0*vdd} 4.01e-08 {1*vdd} 4.4e-08 {1*vdd} 4.41e-08 {0*vdd} 5.6e-08 {0*vdd} 5.61e-08 {1*vdd} 6e-08 {1*vdd} 6.01e-08 {0*vdd} 7.2e-08 {0*vdd} 7.21e-08 {1*vdd} 7.6e-08 {1*vdd} 7.61e-08 {0*vdd} 8.8e-08 {0*vdd} 8.81e-08 {1*vdd} 9.2e-08 {1*vdd} 9.21e-08 {0*vdd} 1.04e-07 {0*vdd} 1.041e-07 {1*vdd} 1.08e-07 {1*vdd} 1.081e-07 {0*vdd} 1.2e-07 {0*vdd} 1.201e-07 {1*vdd} 1.24e-07 {1*vdd} 1.241e-07 {0*vdd})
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
vddm vddm 0 pwl(0 0 1.5n {vdd})
vio vio 0 {vdd}
vss vss 0 0

* precharge on (pre_n below vdd - 0.4 V) while a wordline is above 0.4 V
bover_write overlap_write 0 v='u(vdd - 0.4 - v(xdut.pre_n)) * min(1, u(v(xdut.wwl0) - 0.4) +
+ u(v(xdut.wwl1) - 0.4) + u(v(xdut.wwl2) - 0.4) + u(v(xdut.wwl3) - 0.4) + u(v(xdut.wwl4) - 0.4) +
+ u(v(xdut.wwl5) - 0.4) + u(v(xdut.wwl6) - 0.4) + u(v(xdut.wwl7) - 0.4) + u(v(xdut.wwl8) - 0.4) +
+ u(v(xdut.wwl9) - 0.4) + u(v(xdut.wwl10) - 0.4) + u(v(xdut.wwl11) - 0.4) +
+ u(v(xdut.wwl12) - 0.4) + u(v(xdut.wwl13) - 0.4) + u(v(xdut.wwl14) - 0.4) +
+ u(v(xdut.wwl15) - 0.4))'
bover_read overlap_read 0 v='u(vdd - 0.4 - v(xdut.pre_n)) * min(1, u(v(xdut.rwl0) - 0.4) +
+ u(v(xdut.rwl1) - 0.4) + u(v(xdut.rwl2) - 0.4) + u(v(xdut.rwl3) - 0.4) + u(v(xdut.rwl4) - 0.4) +
+ u(v(xdut.rwl5) - 0.4) + u(v(xdut.rwl6) - 0.4) + u(v(xdut.rwl7) - 0.4) + u(v(xdut.rwl8) - 0.4) +
+ u(v(xdut.rwl9) - 0.4) + u(v(xdut.rwl10) - 0.4) + u(v(xdut.rwl11) - 0.4) +
+ u(v(xdut.rwl12) - 0.4) + u(v(xdut.rwl13) - 0.4) + u(v(xdut.rwl14) - 0.4) +
+ u(v(xdut.rwl15) - 0.4))'
bover_replica overlap_replica 0 v='u(vdd - 0.4 - v(xdut.pre_n)) * min(1,
+ u(v(xdut.xrep.rrwl) - 0.4))'
bover_any overlap_any 0 v='u(vdd - 0.4 - v(xdut.pre_n)) * min(1, u(v(xdut.wwl0) - 0.4) +
+ u(v(xdut.wwl1) - 0.4) + u(v(xdut.wwl2) - 0.4) + u(v(xdut.wwl3) - 0.4) + u(v(xdut.wwl4) - 0.4) +
+ u(v(xdut.wwl5) - 0.4) + u(v(xdut.wwl6) - 0.4) + u(v(xdut.wwl7) - 0.4) + u(v(xdut.wwl8) - 0.4) +
+ u(v(xdut.wwl9) - 0.4) + u(v(xdut.wwl10) - 0.4) + u(v(xdut.wwl11) - 0.4) +
+ u(v(xdut.wwl12) - 0.4) + u(v(xdut.wwl13) - 0.4) + u(v(xdut.wwl14) - 0.4) +
+ u(v(xdut.wwl15) - 0.4) + u(v(xdut.rwl0) - 0.4) + u(v(xdut.rwl1) - 0.4) +
+ u(v(xdut.rwl2) - 0.4) + u(v(xdut.rwl3) - 0.4) + u(v(xdut.rwl4) - 0.4) + u(v(xdut.rwl5) - 0.4) +
+ u(v(xdut.rwl6) - 0.4) + u(v(xdut.rwl7) - 0.4) + u(v(xdut.rwl8) - 0.4) + u(v(xdut.rwl9) - 0.4) +
+ u(v(xdut.rwl10) - 0.4) + u(v(xdut.rwl11) - 0.4) + u(v(xdut.rwl12) - 0.4) +
+ u(v(xdut.rwl13) - 0.4) + u(v(xdut.rwl14) - 0.4) + u(v(xdut.rwl15) - 0.4) +
+ u(v(xdut.xrep.rrwl) - 0.4))'

.options klu bypass=1
.save v(clk) v(xdut.sae) v(xdut.xarr.xs15.xcol.sa_bl) v(xdut.xarr.xs15.xcol.sa_blb) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11)
.save v(dout12) v(dout13) v(dout14) v(dout15) i(vddm) v(overlap_write) v(overlap_read) v(overlap_replica) v(overlap_any)
.tran 0.1n 1.42e-07

* results
.meas tran q3_0 find v(dout0) at=1.77e-08
.meas tran q3_1 find v(dout1) at=1.77e-08
.meas tran q3_2 find v(dout2) at=1.77e-08
.meas tran q3_3 find v(dout3) at=1.77e-08
.meas tran q3_4 find v(dout4) at=1.77e-08
.meas tran q3_5 find v(dout5) at=1.77e-08
.meas tran q3_6 find v(dout6) at=1.77e-08
.meas tran q3_7 find v(dout7) at=1.77e-08
.meas tran q3_8 find v(dout8) at=1.77e-08
.meas tran q3_9 find v(dout9) at=1.77e-08
.meas tran q3_10 find v(dout10) at=1.77e-08
.meas tran q3_11 find v(dout11) at=1.77e-08
.meas tran q3_12 find v(dout12) at=1.77e-08
.meas tran q3_13 find v(dout13) at=1.77e-08
.meas tran q3_14 find v(dout14) at=1.77e-08
.meas tran q3_15 find v(dout15) at=1.77e-08
.meas tran ok3 param='(q3_0 < vdd/2) + (q3_1 > vdd/2) + (q3_2 < vdd/2) + (q3_3 > vdd/2) + (q3_4 < vdd/2) + (q3_5 > vdd/2) + (q3_6 < vdd/2) + (q3_7 > vdd/2) + (q3_8 < vdd/2) + (q3_9 > vdd/2) + (q3_10 < vdd/2) + (q3_11 > vdd/2) + (q3_12 < vdd/2) + (q3_13 > vdd/2) + (q3_14 < vdd/2) + (q3_15 > vdd/2)'
.meas tran bl3 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=1.4e-08 rise=1
.meas tran blb3 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=1.4e-08 rise=1
.meas tran split3 param='bl3 - blb3'
.meas tran q5_0 find v(dout0) at=2.57e-08
.meas tran q5_1 find v(dout1) at=2.57e-08
.meas tran q5_2 find v(dout2) at=2.57e-08
.meas tran q5_3 find v(dout3) at=2.57e-08
.meas tran q5_4 find v(dout4) at=2.57e-08
.meas tran q5_5 find v(dout5) at=2.57e-08
.meas tran q5_6 find v(dout6) at=2.57e-08
.meas tran q5_7 find v(dout7) at=2.57e-08
.meas tran q5_8 find v(dout8) at=2.57e-08
.meas tran q5_9 find v(dout9) at=2.57e-08
.meas tran q5_10 find v(dout10) at=2.57e-08
.meas tran q5_11 find v(dout11) at=2.57e-08
.meas tran q5_12 find v(dout12) at=2.57e-08
.meas tran q5_13 find v(dout13) at=2.57e-08
.meas tran q5_14 find v(dout14) at=2.57e-08
.meas tran q5_15 find v(dout15) at=2.57e-08
.meas tran ok5 param='(q5_0 > vdd/2) + (q5_1 < vdd/2) + (q5_2 > vdd/2) + (q5_3 < vdd/2) + (q5_4 > vdd/2) + (q5_5 < vdd/2) + (q5_6 > vdd/2) + (q5_7 < vdd/2) + (q5_8 > vdd/2) + (q5_9 < vdd/2) + (q5_10 > vdd/2) + (q5_11 < vdd/2) + (q5_12 > vdd/2) + (q5_13 < vdd/2) + (q5_14 > vdd/2) + (q5_15 < vdd/2)'
.meas tran clk5 when v(clk)='vdd/2' rise=1 from=2.15e-08 to=2.6e-08
.meas tran was5 find v(dout15) at=2.2e-08
.meas tran out5 when v(dout15)='vdd/2' fall=1 from=2.2e-08 to=2.6e-08
.meas tran acc5 param='(out5 - clk5) / (was5 > vdd/2)'
.meas tran bl5 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=2.2e-08 rise=1
.meas tran blb5 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=2.2e-08 rise=1
.meas tran split5 param='blb5 - bl5'
.meas tran q7_0 find v(dout0) at=3.37e-08
.meas tran q7_1 find v(dout1) at=3.37e-08
.meas tran q7_2 find v(dout2) at=3.37e-08
.meas tran q7_3 find v(dout3) at=3.37e-08
.meas tran q7_4 find v(dout4) at=3.37e-08
.meas tran q7_5 find v(dout5) at=3.37e-08
.meas tran q7_6 find v(dout6) at=3.37e-08
.meas tran q7_7 find v(dout7) at=3.37e-08
.meas tran q7_8 find v(dout8) at=3.37e-08
.meas tran q7_9 find v(dout9) at=3.37e-08
.meas tran q7_10 find v(dout10) at=3.37e-08
.meas tran q7_11 find v(dout11) at=3.37e-08
.meas tran q7_12 find v(dout12) at=3.37e-08
.meas tran q7_13 find v(dout13) at=3.37e-08
.meas tran q7_14 find v(dout14) at=3.37e-08
.meas tran q7_15 find v(dout15) at=3.37e-08
.meas tran ok7 param='(q7_0 < vdd/2) + (q7_1 > vdd/2) + (q7_2 < vdd/2) + (q7_3 > vdd/2) + (q7_4 < vdd/2) + (q7_5 > vdd/2) + (q7_6 < vdd/2) + (q7_7 > vdd/2) + (q7_8 < vdd/2) + (q7_9 > vdd/2) + (q7_10 < vdd/2) + (q7_11 > vdd/2) + (q7_12 < vdd/2) + (q7_13 > vdd/2) + (q7_14 < vdd/2) + (q7_15 > vdd/2)'
.meas tran clk7 when v(clk)='vdd/2' rise=1 from=2.95e-08 to=3.4e-08
.meas tran was7 find v(dout15) at=3e-08
.meas tran out7 when v(dout15)='vdd/2' rise=1 from=3e-08 to=3.4e-08
.meas tran acc7 param='(out7 - clk7) / (was7 < vdd/2)'
.meas tran bl7 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=3e-08 rise=1
.meas tran blb7 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=3e-08 rise=1
.meas tran split7 param='bl7 - blb7'
.meas tran q9_0 find v(dout0) at=4.17e-08
.meas tran q9_1 find v(dout1) at=4.17e-08
.meas tran q9_2 find v(dout2) at=4.17e-08
.meas tran q9_3 find v(dout3) at=4.17e-08
.meas tran q9_4 find v(dout4) at=4.17e-08
.meas tran q9_5 find v(dout5) at=4.17e-08
.meas tran q9_6 find v(dout6) at=4.17e-08
.meas tran q9_7 find v(dout7) at=4.17e-08
.meas tran q9_8 find v(dout8) at=4.17e-08
.meas tran q9_9 find v(dout9) at=4.17e-08
.meas tran q9_10 find v(dout10) at=4.17e-08
.meas tran q9_11 find v(dout11) at=4.17e-08
.meas tran q9_12 find v(dout12) at=4.17e-08
.meas tran q9_13 find v(dout13) at=4.17e-08
.meas tran q9_14 find v(dout14) at=4.17e-08
.meas tran q9_15 find v(dout15) at=4.17e-08
.meas tran ok9 param='(q9_0 > vdd/2) + (q9_1 < vdd/2) + (q9_2 > vdd/2) + (q9_3 < vdd/2) + (q9_4 > vdd/2) + (q9_5 < vdd/2) + (q9_6 > vdd/2) + (q9_7 < vdd/2) + (q9_8 > vdd/2) + (q9_9 < vdd/2) + (q9_10 > vdd/2) + (q9_11 < vdd/2) + (q9_12 > vdd/2) + (q9_13 < vdd/2) + (q9_14 > vdd/2) + (q9_15 < vdd/2)'
.meas tran clk9 when v(clk)='vdd/2' rise=1 from=3.75e-08 to=4.2e-08
.meas tran was9 find v(dout15) at=3.8e-08
.meas tran out9 when v(dout15)='vdd/2' fall=1 from=3.8e-08 to=4.2e-08
.meas tran acc9 param='(out9 - clk9) / (was9 > vdd/2)'
.meas tran bl9 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=3.8e-08 rise=1
.meas tran blb9 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=3.8e-08 rise=1
.meas tran split9 param='blb9 - bl9'
.meas tran q11_0 find v(dout0) at=4.97e-08
.meas tran q11_1 find v(dout1) at=4.97e-08
.meas tran q11_2 find v(dout2) at=4.97e-08
.meas tran q11_3 find v(dout3) at=4.97e-08
.meas tran q11_4 find v(dout4) at=4.97e-08
.meas tran q11_5 find v(dout5) at=4.97e-08
.meas tran q11_6 find v(dout6) at=4.97e-08
.meas tran q11_7 find v(dout7) at=4.97e-08
.meas tran q11_8 find v(dout8) at=4.97e-08
.meas tran q11_9 find v(dout9) at=4.97e-08
.meas tran q11_10 find v(dout10) at=4.97e-08
.meas tran q11_11 find v(dout11) at=4.97e-08
.meas tran q11_12 find v(dout12) at=4.97e-08
.meas tran q11_13 find v(dout13) at=4.97e-08
.meas tran q11_14 find v(dout14) at=4.97e-08
.meas tran q11_15 find v(dout15) at=4.97e-08
.meas tran ok11 param='(q11_0 < vdd/2) + (q11_1 > vdd/2) + (q11_2 < vdd/2) + (q11_3 > vdd/2) + (q11_4 < vdd/2) + (q11_5 > vdd/2) + (q11_6 < vdd/2) + (q11_7 > vdd/2) + (q11_8 < vdd/2) + (q11_9 > vdd/2) + (q11_10 < vdd/2) + (q11_11 > vdd/2) + (q11_12 < vdd/2) + (q11_13 > vdd/2) + (q11_14 < vdd/2) + (q11_15 > vdd/2)'
.meas tran clk11 when v(clk)='vdd/2' rise=1 from=4.55e-08 to=5e-08
.meas tran was11 find v(dout15) at=4.6e-08
.meas tran out11 when v(dout15)='vdd/2' rise=1 from=4.6e-08 to=5e-08
.meas tran acc11 param='(out11 - clk11) / (was11 < vdd/2)'
.meas tran bl11 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=4.6e-08 rise=1
.meas tran blb11 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=4.6e-08 rise=1
.meas tran split11 param='bl11 - blb11'
.meas tran q13_0 find v(dout0) at=5.77e-08
.meas tran q13_1 find v(dout1) at=5.77e-08
.meas tran q13_2 find v(dout2) at=5.77e-08
.meas tran q13_3 find v(dout3) at=5.77e-08
.meas tran q13_4 find v(dout4) at=5.77e-08
.meas tran q13_5 find v(dout5) at=5.77e-08
.meas tran q13_6 find v(dout6) at=5.77e-08
.meas tran q13_7 find v(dout7) at=5.77e-08
.meas tran q13_8 find v(dout8) at=5.77e-08
.meas tran q13_9 find v(dout9) at=5.77e-08
.meas tran q13_10 find v(dout10) at=5.77e-08
.meas tran q13_11 find v(dout11) at=5.77e-08
.meas tran q13_12 find v(dout12) at=5.77e-08
.meas tran q13_13 find v(dout13) at=5.77e-08
.meas tran q13_14 find v(dout14) at=5.77e-08
.meas tran q13_15 find v(dout15) at=5.77e-08
.meas tran ok13 param='(q13_0 > vdd/2) + (q13_1 < vdd/2) + (q13_2 > vdd/2) + (q13_3 < vdd/2) + (q13_4 > vdd/2) + (q13_5 < vdd/2) + (q13_6 > vdd/2) + (q13_7 < vdd/2) + (q13_8 > vdd/2) + (q13_9 < vdd/2) + (q13_10 > vdd/2) + (q13_11 < vdd/2) + (q13_12 > vdd/2) + (q13_13 < vdd/2) + (q13_14 > vdd/2) + (q13_15 < vdd/2)'
.meas tran clk13 when v(clk)='vdd/2' rise=1 from=5.35e-08 to=5.8e-08
.meas tran was13 find v(dout15) at=5.4e-08
.meas tran out13 when v(dout15)='vdd/2' fall=1 from=5.4e-08 to=5.8e-08
.meas tran acc13 param='(out13 - clk13) / (was13 > vdd/2)'
.meas tran bl13 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=5.4e-08 rise=1
.meas tran blb13 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=5.4e-08 rise=1
.meas tran split13 param='blb13 - bl13'
.meas tran q15_0 find v(dout0) at=6.57e-08
.meas tran q15_1 find v(dout1) at=6.57e-08
.meas tran q15_2 find v(dout2) at=6.57e-08
.meas tran q15_3 find v(dout3) at=6.57e-08
.meas tran q15_4 find v(dout4) at=6.57e-08
.meas tran q15_5 find v(dout5) at=6.57e-08
.meas tran q15_6 find v(dout6) at=6.57e-08
.meas tran q15_7 find v(dout7) at=6.57e-08
.meas tran q15_8 find v(dout8) at=6.57e-08
.meas tran q15_9 find v(dout9) at=6.57e-08
.meas tran q15_10 find v(dout10) at=6.57e-08
.meas tran q15_11 find v(dout11) at=6.57e-08
.meas tran q15_12 find v(dout12) at=6.57e-08
.meas tran q15_13 find v(dout13) at=6.57e-08
.meas tran q15_14 find v(dout14) at=6.57e-08
.meas tran q15_15 find v(dout15) at=6.57e-08
.meas tran ok15 param='(q15_0 < vdd/2) + (q15_1 > vdd/2) + (q15_2 < vdd/2) + (q15_3 > vdd/2) + (q15_4 < vdd/2) + (q15_5 > vdd/2) + (q15_6 < vdd/2) + (q15_7 > vdd/2) + (q15_8 < vdd/2) + (q15_9 > vdd/2) + (q15_10 < vdd/2) + (q15_11 > vdd/2) + (q15_12 < vdd/2) + (q15_13 > vdd/2) + (q15_14 < vdd/2) + (q15_15 > vdd/2)'
.meas tran clk15 when v(clk)='vdd/2' rise=1 from=6.15e-08 to=6.6e-08
.meas tran was15 find v(dout15) at=6.2e-08
.meas tran out15 when v(dout15)='vdd/2' rise=1 from=6.2e-08 to=6.6e-08
.meas tran acc15 param='(out15 - clk15) / (was15 < vdd/2)'
.meas tran bl15 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=6.2e-08 rise=1
.meas tran blb15 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=6.2e-08 rise=1
.meas tran split15 param='bl15 - blb15'
.meas tran q17_0 find v(dout0) at=7.37e-08
.meas tran q17_1 find v(dout1) at=7.37e-08
.meas tran q17_2 find v(dout2) at=7.37e-08
.meas tran q17_3 find v(dout3) at=7.37e-08
.meas tran q17_4 find v(dout4) at=7.37e-08
.meas tran q17_5 find v(dout5) at=7.37e-08
.meas tran q17_6 find v(dout6) at=7.37e-08
.meas tran q17_7 find v(dout7) at=7.37e-08
.meas tran q17_8 find v(dout8) at=7.37e-08
.meas tran q17_9 find v(dout9) at=7.37e-08
.meas tran q17_10 find v(dout10) at=7.37e-08
.meas tran q17_11 find v(dout11) at=7.37e-08
.meas tran q17_12 find v(dout12) at=7.37e-08
.meas tran q17_13 find v(dout13) at=7.37e-08
.meas tran q17_14 find v(dout14) at=7.37e-08
.meas tran q17_15 find v(dout15) at=7.37e-08
.meas tran ok17 param='(q17_0 > vdd/2) + (q17_1 < vdd/2) + (q17_2 > vdd/2) + (q17_3 < vdd/2) + (q17_4 > vdd/2) + (q17_5 < vdd/2) + (q17_6 > vdd/2) + (q17_7 < vdd/2) + (q17_8 > vdd/2) + (q17_9 < vdd/2) + (q17_10 > vdd/2) + (q17_11 < vdd/2) + (q17_12 > vdd/2) + (q17_13 < vdd/2) + (q17_14 > vdd/2) + (q17_15 < vdd/2)'
.meas tran clk17 when v(clk)='vdd/2' rise=1 from=6.95e-08 to=7.4e-08
.meas tran was17 find v(dout15) at=7e-08
.meas tran out17 when v(dout15)='vdd/2' fall=1 from=7e-08 to=7.4e-08
.meas tran acc17 param='(out17 - clk17) / (was17 > vdd/2)'
.meas tran bl17 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=7e-08 rise=1
.meas tran blb17 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=7e-08 rise=1
.meas tran split17 param='blb17 - bl17'
.meas tran q19_0 find v(dout0) at=8.17e-08
.meas tran q19_1 find v(dout1) at=8.17e-08
.meas tran q19_2 find v(dout2) at=8.17e-08
.meas tran q19_3 find v(dout3) at=8.17e-08
.meas tran q19_4 find v(dout4) at=8.17e-08
.meas tran q19_5 find v(dout5) at=8.17e-08
.meas tran q19_6 find v(dout6) at=8.17e-08
.meas tran q19_7 find v(dout7) at=8.17e-08
.meas tran q19_8 find v(dout8) at=8.17e-08
.meas tran q19_9 find v(dout9) at=8.17e-08
.meas tran q19_10 find v(dout10) at=8.17e-08
.meas tran q19_11 find v(dout11) at=8.17e-08
.meas tran q19_12 find v(dout12) at=8.17e-08
.meas tran q19_13 find v(dout13) at=8.17e-08
.meas tran q19_14 find v(dout14) at=8.17e-08
.meas tran q19_15 find v(dout15) at=8.17e-08
.meas tran ok19 param='(q19_0 < vdd/2) + (q19_1 > vdd/2) + (q19_2 < vdd/2) + (q19_3 > vdd/2) + (q19_4 < vdd/2) + (q19_5 > vdd/2) + (q19_6 < vdd/2) + (q19_7 > vdd/2) + (q19_8 < vdd/2) + (q19_9 > vdd/2) + (q19_10 < vdd/2) + (q19_11 > vdd/2) + (q19_12 < vdd/2) + (q19_13 > vdd/2) + (q19_14 < vdd/2) + (q19_15 > vdd/2)'
.meas tran clk19 when v(clk)='vdd/2' rise=1 from=7.75e-08 to=8.2e-08
.meas tran was19 find v(dout15) at=7.8e-08
.meas tran out19 when v(dout15)='vdd/2' rise=1 from=7.8e-08 to=8.2e-08
.meas tran acc19 param='(out19 - clk19) / (was19 < vdd/2)'
.meas tran bl19 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=7.8e-08 rise=1
.meas tran blb19 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=7.8e-08 rise=1
.meas tran split19 param='bl19 - blb19'
.meas tran q21_0 find v(dout0) at=8.97e-08
.meas tran q21_1 find v(dout1) at=8.97e-08
.meas tran q21_2 find v(dout2) at=8.97e-08
.meas tran q21_3 find v(dout3) at=8.97e-08
.meas tran q21_4 find v(dout4) at=8.97e-08
.meas tran q21_5 find v(dout5) at=8.97e-08
.meas tran q21_6 find v(dout6) at=8.97e-08
.meas tran q21_7 find v(dout7) at=8.97e-08
.meas tran q21_8 find v(dout8) at=8.97e-08
.meas tran q21_9 find v(dout9) at=8.97e-08
.meas tran q21_10 find v(dout10) at=8.97e-08
.meas tran q21_11 find v(dout11) at=8.97e-08
.meas tran q21_12 find v(dout12) at=8.97e-08
.meas tran q21_13 find v(dout13) at=8.97e-08
.meas tran q21_14 find v(dout14) at=8.97e-08
.meas tran q21_15 find v(dout15) at=8.97e-08
.meas tran ok21 param='(q21_0 > vdd/2) + (q21_1 < vdd/2) + (q21_2 > vdd/2) + (q21_3 < vdd/2) + (q21_4 > vdd/2) + (q21_5 < vdd/2) + (q21_6 > vdd/2) + (q21_7 < vdd/2) + (q21_8 > vdd/2) + (q21_9 < vdd/2) + (q21_10 > vdd/2) + (q21_11 < vdd/2) + (q21_12 > vdd/2) + (q21_13 < vdd/2) + (q21_14 > vdd/2) + (q21_15 < vdd/2)'
.meas tran clk21 when v(clk)='vdd/2' rise=1 from=8.55e-08 to=9e-08
.meas tran was21 find v(dout15) at=8.6e-08
.meas tran out21 when v(dout15)='vdd/2' fall=1 from=8.6e-08 to=9e-08
.meas tran acc21 param='(out21 - clk21) / (was21 > vdd/2)'
.meas tran bl21 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=8.6e-08 rise=1
.meas tran blb21 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=8.6e-08 rise=1
.meas tran split21 param='blb21 - bl21'
.meas tran q23_0 find v(dout0) at=9.77e-08
.meas tran q23_1 find v(dout1) at=9.77e-08
.meas tran q23_2 find v(dout2) at=9.77e-08
.meas tran q23_3 find v(dout3) at=9.77e-08
.meas tran q23_4 find v(dout4) at=9.77e-08
.meas tran q23_5 find v(dout5) at=9.77e-08
.meas tran q23_6 find v(dout6) at=9.77e-08
.meas tran q23_7 find v(dout7) at=9.77e-08
.meas tran q23_8 find v(dout8) at=9.77e-08
.meas tran q23_9 find v(dout9) at=9.77e-08
.meas tran q23_10 find v(dout10) at=9.77e-08
.meas tran q23_11 find v(dout11) at=9.77e-08
.meas tran q23_12 find v(dout12) at=9.77e-08
.meas tran q23_13 find v(dout13) at=9.77e-08
.meas tran q23_14 find v(dout14) at=9.77e-08
.meas tran q23_15 find v(dout15) at=9.77e-08
.meas tran ok23 param='(q23_0 < vdd/2) + (q23_1 > vdd/2) + (q23_2 < vdd/2) + (q23_3 > vdd/2) + (q23_4 < vdd/2) + (q23_5 > vdd/2) + (q23_6 < vdd/2) + (q23_7 > vdd/2) + (q23_8 < vdd/2) + (q23_9 > vdd/2) + (q23_10 < vdd/2) + (q23_11 > vdd/2) + (q23_12 < vdd/2) + (q23_13 > vdd/2) + (q23_14 < vdd/2) + (q23_15 > vdd/2)'
.meas tran clk23 when v(clk)='vdd/2' rise=1 from=9.35e-08 to=9.8e-08
.meas tran was23 find v(dout15) at=9.4e-08
.meas tran out23 when v(dout15)='vdd/2' rise=1 from=9.4e-08 to=9.8e-08
.meas tran acc23 param='(out23 - clk23) / (was23 < vdd/2)'
.meas tran bl23 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=9.4e-08 rise=1
.meas tran blb23 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=9.4e-08 rise=1
.meas tran split23 param='bl23 - blb23'
.meas tran q25_0 find v(dout0) at=1.057e-07
.meas tran q25_1 find v(dout1) at=1.057e-07
.meas tran q25_2 find v(dout2) at=1.057e-07
.meas tran q25_3 find v(dout3) at=1.057e-07
.meas tran q25_4 find v(dout4) at=1.057e-07
.meas tran q25_5 find v(dout5) at=1.057e-07
.meas tran q25_6 find v(dout6) at=1.057e-07
.meas tran q25_7 find v(dout7) at=1.057e-07
.meas tran q25_8 find v(dout8) at=1.057e-07
.meas tran q25_9 find v(dout9) at=1.057e-07
.meas tran q25_10 find v(dout10) at=1.057e-07
.meas tran q25_11 find v(dout11) at=1.057e-07
.meas tran q25_12 find v(dout12) at=1.057e-07
.meas tran q25_13 find v(dout13) at=1.057e-07
.meas tran q25_14 find v(dout14) at=1.057e-07
.meas tran q25_15 find v(dout15) at=1.057e-07
.meas tran ok25 param='(q25_0 > vdd/2) + (q25_1 < vdd/2) + (q25_2 > vdd/2) + (q25_3 < vdd/2) + (q25_4 > vdd/2) + (q25_5 < vdd/2) + (q25_6 > vdd/2) + (q25_7 < vdd/2) + (q25_8 > vdd/2) + (q25_9 < vdd/2) + (q25_10 > vdd/2) + (q25_11 < vdd/2) + (q25_12 > vdd/2) + (q25_13 < vdd/2) + (q25_14 > vdd/2) + (q25_15 < vdd/2)'
.meas tran clk25 when v(clk)='vdd/2' rise=1 from=1.015e-07 to=1.06e-07
.meas tran was25 find v(dout15) at=1.02e-07
.meas tran out25 when v(dout15)='vdd/2' fall=1 from=1.02e-07 to=1.06e-07
.meas tran acc25 param='(out25 - clk25) / (was25 > vdd/2)'
.meas tran bl25 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=1.02e-07 rise=1
.meas tran blb25 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=1.02e-07 rise=1
.meas tran split25 param='blb25 - bl25'
.meas tran q27_0 find v(dout0) at=1.137e-07
.meas tran q27_1 find v(dout1) at=1.137e-07
.meas tran q27_2 find v(dout2) at=1.137e-07
.meas tran q27_3 find v(dout3) at=1.137e-07
.meas tran q27_4 find v(dout4) at=1.137e-07
.meas tran q27_5 find v(dout5) at=1.137e-07
.meas tran q27_6 find v(dout6) at=1.137e-07
.meas tran q27_7 find v(dout7) at=1.137e-07
.meas tran q27_8 find v(dout8) at=1.137e-07
.meas tran q27_9 find v(dout9) at=1.137e-07
.meas tran q27_10 find v(dout10) at=1.137e-07
.meas tran q27_11 find v(dout11) at=1.137e-07
.meas tran q27_12 find v(dout12) at=1.137e-07
.meas tran q27_13 find v(dout13) at=1.137e-07
.meas tran q27_14 find v(dout14) at=1.137e-07
.meas tran q27_15 find v(dout15) at=1.137e-07
.meas tran ok27 param='(q27_0 < vdd/2) + (q27_1 > vdd/2) + (q27_2 < vdd/2) + (q27_3 > vdd/2) + (q27_4 < vdd/2) + (q27_5 > vdd/2) + (q27_6 < vdd/2) + (q27_7 > vdd/2) + (q27_8 < vdd/2) + (q27_9 > vdd/2) + (q27_10 < vdd/2) + (q27_11 > vdd/2) + (q27_12 < vdd/2) + (q27_13 > vdd/2) + (q27_14 < vdd/2) + (q27_15 > vdd/2)'
.meas tran clk27 when v(clk)='vdd/2' rise=1 from=1.095e-07 to=1.14e-07
.meas tran was27 find v(dout15) at=1.1e-07
.meas tran out27 when v(dout15)='vdd/2' rise=1 from=1.1e-07 to=1.14e-07
.meas tran acc27 param='(out27 - clk27) / (was27 < vdd/2)'
.meas tran bl27 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=1.1e-07 rise=1
.meas tran blb27 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=1.1e-07 rise=1
.meas tran split27 param='bl27 - blb27'
.meas tran q29_0 find v(dout0) at=1.217e-07
.meas tran q29_1 find v(dout1) at=1.217e-07
.meas tran q29_2 find v(dout2) at=1.217e-07
.meas tran q29_3 find v(dout3) at=1.217e-07
.meas tran q29_4 find v(dout4) at=1.217e-07
.meas tran q29_5 find v(dout5) at=1.217e-07
.meas tran q29_6 find v(dout6) at=1.217e-07
.meas tran q29_7 find v(dout7) at=1.217e-07
.meas tran q29_8 find v(dout8) at=1.217e-07
.meas tran q29_9 find v(dout9) at=1.217e-07
.meas tran q29_10 find v(dout10) at=1.217e-07
.meas tran q29_11 find v(dout11) at=1.217e-07
.meas tran q29_12 find v(dout12) at=1.217e-07
.meas tran q29_13 find v(dout13) at=1.217e-07
.meas tran q29_14 find v(dout14) at=1.217e-07
.meas tran q29_15 find v(dout15) at=1.217e-07
.meas tran ok29 param='(q29_0 > vdd/2) + (q29_1 < vdd/2) + (q29_2 > vdd/2) + (q29_3 < vdd/2) + (q29_4 > vdd/2) + (q29_5 < vdd/2) + (q29_6 > vdd/2) + (q29_7 < vdd/2) + (q29_8 > vdd/2) + (q29_9 < vdd/2) + (q29_10 > vdd/2) + (q29_11 < vdd/2) + (q29_12 > vdd/2) + (q29_13 < vdd/2) + (q29_14 > vdd/2) + (q29_15 < vdd/2)'
.meas tran clk29 when v(clk)='vdd/2' rise=1 from=1.175e-07 to=1.22e-07
.meas tran was29 find v(dout15) at=1.18e-07
.meas tran out29 when v(dout15)='vdd/2' fall=1 from=1.18e-07 to=1.22e-07
.meas tran acc29 param='(out29 - clk29) / (was29 > vdd/2)'
.meas tran bl29 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=1.18e-07 rise=1
.meas tran blb29 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=1.18e-07 rise=1
.meas tran split29 param='blb29 - bl29'
.meas tran q31_0 find v(dout0) at=1.297e-07
.meas tran q31_1 find v(dout1) at=1.297e-07
.meas tran q31_2 find v(dout2) at=1.297e-07
.meas tran q31_3 find v(dout3) at=1.297e-07
.meas tran q31_4 find v(dout4) at=1.297e-07
.meas tran q31_5 find v(dout5) at=1.297e-07
.meas tran q31_6 find v(dout6) at=1.297e-07
.meas tran q31_7 find v(dout7) at=1.297e-07
.meas tran q31_8 find v(dout8) at=1.297e-07
.meas tran q31_9 find v(dout9) at=1.297e-07
.meas tran q31_10 find v(dout10) at=1.297e-07
.meas tran q31_11 find v(dout11) at=1.297e-07
.meas tran q31_12 find v(dout12) at=1.297e-07
.meas tran q31_13 find v(dout13) at=1.297e-07
.meas tran q31_14 find v(dout14) at=1.297e-07
.meas tran q31_15 find v(dout15) at=1.297e-07
.meas tran ok31 param='(q31_0 < vdd/2) + (q31_1 > vdd/2) + (q31_2 < vdd/2) + (q31_3 > vdd/2) + (q31_4 < vdd/2) + (q31_5 > vdd/2) + (q31_6 < vdd/2) + (q31_7 > vdd/2) + (q31_8 < vdd/2) + (q31_9 > vdd/2) + (q31_10 < vdd/2) + (q31_11 > vdd/2) + (q31_12 < vdd/2) + (q31_13 > vdd/2) + (q31_14 < vdd/2) + (q31_15 > vdd/2)'
.meas tran clk31 when v(clk)='vdd/2' rise=1 from=1.255e-07 to=1.3e-07
.meas tran was31 find v(dout15) at=1.26e-07
.meas tran out31 when v(dout15)='vdd/2' rise=1 from=1.26e-07 to=1.3e-07
.meas tran acc31 param='(out31 - clk31) / (was31 < vdd/2)'
.meas tran bl31 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=1.26e-07 rise=1
.meas tran blb31 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=1.26e-07 rise=1
.meas tran split31 param='bl31 - blb31'
.meas tran q33_0 find v(dout0) at=1.377e-07
.meas tran q33_1 find v(dout1) at=1.377e-07
.meas tran q33_2 find v(dout2) at=1.377e-07
.meas tran q33_3 find v(dout3) at=1.377e-07
.meas tran q33_4 find v(dout4) at=1.377e-07
.meas tran q33_5 find v(dout5) at=1.377e-07
.meas tran q33_6 find v(dout6) at=1.377e-07
.meas tran q33_7 find v(dout7) at=1.377e-07
.meas tran q33_8 find v(dout8) at=1.377e-07
.meas tran q33_9 find v(dout9) at=1.377e-07
.meas tran q33_10 find v(dout10) at=1.377e-07
.meas tran q33_11 find v(dout11) at=1.377e-07
.meas tran q33_12 find v(dout12) at=1.377e-07
.meas tran q33_13 find v(dout13) at=1.377e-07
.meas tran q33_14 find v(dout14) at=1.377e-07
.meas tran q33_15 find v(dout15) at=1.377e-07
.meas tran ok33 param='(q33_0 > vdd/2) + (q33_1 < vdd/2) + (q33_2 > vdd/2) + (q33_3 < vdd/2) + (q33_4 > vdd/2) + (q33_5 < vdd/2) + (q33_6 > vdd/2) + (q33_7 < vdd/2) + (q33_8 > vdd/2) + (q33_9 < vdd/2) + (q33_10 > vdd/2) + (q33_11 < vdd/2) + (q33_12 > vdd/2) + (q33_13 < vdd/2) + (q33_14 > vdd/2) + (q33_15 < vdd/2)'
.meas tran clk33 when v(clk)='vdd/2' rise=1 from=1.335e-07 to=1.38e-07
.meas tran was33 find v(dout15) at=1.34e-07
.meas tran out33 when v(dout15)='vdd/2' fall=1 from=1.34e-07 to=1.38e-07
.meas tran acc33 param='(out33 - clk33) / (was33 > vdd/2)'
.meas tran bl33 find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td=1.34e-07 rise=1
.meas tran blb33 find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td=1.34e-07 rise=1
.meas tran split33 param='blb33 - bl33'
.meas tran bits_ok param='ok3 + ok5 + ok7 + ok9 + ok11 + ok13 + ok15 + ok17 + ok19 + ok21 + ok23 + ok25 + ok27 + ok29 + ok31 + ok33'
.meas tran idd avg i(vddm) from=4.2e-08 to=1.38e-07
.meas tran idd_ma param='-idd * 1e3'
* precharge against the wordlines, with half the access bench's high phase
.meas tran overlap_write integ v(overlap_write) from=2e-09 to=1.42e-07
.meas tran overlap_read integ v(overlap_read) from=2e-09 to=1.42e-07
.meas tran overlap_replica integ v(overlap_replica) from=2e-09 to=1.42e-07
.meas tran overlap_any integ v(overlap_any) from=2e-09 to=1.42e-07
.meas tran overlap_write_ps param='overlap_write * 1e12'
.meas tran overlap_read_ps param='overlap_read * 1e12'
.meas tran overlap_replica_ps param='overlap_replica * 1e12'
.meas tran overlap_ps param='overlap_any * 1e12'
.end
