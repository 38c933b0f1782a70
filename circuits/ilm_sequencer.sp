* ilm_sequencer: the RTL in Icarus through d_cosim, with kit output buffers

.subckt ilm_sequencer clk rst_n cs we robust a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ ra2 ra1 ra0 ra2_n ra1_n ra0_n wcol1 wcol0 rcol1_n rcol0_n rd wr rob
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 vdd vss

* input bridges
ain [clk rst_n cs we robust a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [clk_d rst_n_d cs_d we_d robust_d a3_d a2_d a1_d a0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL
* Icarus hands vector ports over most significant bit first, in declaration order, which
* is the order of the lists here.
aseq [clk_d rst_n_d cs_d we_d robust_d a3_d a2_d a1_d a0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [ra2_d ra1_d ra0_d ra2_n_d ra1_n_d ra0_n_d wcol1_d wcol0_d rcol1_n_d rcol0_n_d rd_d wr_d rob_d
+ w15_d w14_d w13_d w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d]
+ sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ilm_sequencer.vvp"] delay=100p

* output bridges
* An unknown output is driven low, so that no kit buffer sits at mid-rail before the first
* clock edge in reset. The logic bench is what looks for unknowns.
aout [ra2_d ra1_d ra0_d ra2_n_d ra1_n_d ra0_n_d wcol1_d wcol0_d rcol1_n_d rcol0_n_d rd_d wr_d rob_d
+ w15_d w14_d w13_d w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d]
+ [ra2_q ra1_q ra0_q ra2_n_q ra1_n_q ra0_n_q wcol1_q wcol0_q rcol1_n_q rcol0_n_q rd_q wr_q rob_q
+ w15_q w14_q w13_q w12_q w11_q w10_q w9_q w8_q w7_q w6_q w5_q w4_q w3_q w2_q w1_q w0_q]
+ sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

* row lines, 4 NAND3 inputs and their wire each
* buf_6 rather than buf_4, because these lines race the wordline enable and the race
* bench is tightest at fs_cold, where buf_6 gains 20 ps.
xb_ra2 ra2_q vss vss vdd vdd ra2 sky130_fd_sc_hd__buf_6
xb_ra1 ra1_q vss vss vdd vdd ra1 sky130_fd_sc_hd__buf_6
xb_ra0 ra0_q vss vss vdd vdd ra0 sky130_fd_sc_hd__buf_6
xb_ra2_n ra2_n_q vss vss vdd vdd ra2_n sky130_fd_sc_hd__buf_6
xb_ra1_n ra1_n_q vss vss vdd vdd ra1_n sky130_fd_sc_hd__buf_6
xb_ra0_n ra0_n_q vss vss vdd vdd ra0_n sky130_fd_sc_hd__buf_6

* column selects, 32 gates of 1 um across the slices and their wire (about 95 fF)
xb_wcol1 wcol1_q vss vss vdd vdd wcol1 sky130_fd_sc_hd__buf_8
xb_wcol0 wcol0_q vss vss vdd vdd wcol0 sky130_fd_sc_hd__buf_8
xb_rcol1_n rcol1_n_q vss vss vdd vdd rcol1_n sky130_fd_sc_hd__buf_8
xb_rcol0_n rcol0_n_q vss vss vdd vdd rcol0_n sky130_fd_sc_hd__buf_8

* enables into ilm_ctrl and ilm_replica (about 10 fF)
xb_rd rd_q vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
xb_wr wr_q vss vss vdd vdd wr sky130_fd_sc_hd__buf_2
xb_rob rob_q vss vss vdd vdd rob sky130_fd_sc_hd__buf_2

* write data, one driver and its wire each (about 15 fF)
* buf_2 rather than buf_1, whose edge into 15 fF is 0.4 ns at ss_cold.
xb_w15 w15_q vss vss vdd vdd w15 sky130_fd_sc_hd__buf_2
xb_w14 w14_q vss vss vdd vdd w14 sky130_fd_sc_hd__buf_2
xb_w13 w13_q vss vss vdd vdd w13 sky130_fd_sc_hd__buf_2
xb_w12 w12_q vss vss vdd vdd w12 sky130_fd_sc_hd__buf_2
xb_w11 w11_q vss vss vdd vdd w11 sky130_fd_sc_hd__buf_2
xb_w10 w10_q vss vss vdd vdd w10 sky130_fd_sc_hd__buf_2
xb_w9 w9_q vss vss vdd vdd w9 sky130_fd_sc_hd__buf_2
xb_w8 w8_q vss vss vdd vdd w8 sky130_fd_sc_hd__buf_2
xb_w7 w7_q vss vss vdd vdd w7 sky130_fd_sc_hd__buf_2
xb_w6 w6_q vss vss vdd vdd w6 sky130_fd_sc_hd__buf_2
xb_w5 w5_q vss vss vdd vdd w5 sky130_fd_sc_hd__buf_2
xb_w4 w4_q vss vss vdd vdd w4 sky130_fd_sc_hd__buf_2
xb_w3 w3_q vss vss vdd vdd w3 sky130_fd_sc_hd__buf_2
xb_w2 w2_q vss vss vdd vdd w2 sky130_fd_sc_hd__buf_2
xb_w1 w1_q vss vss vdd vdd w1 sky130_fd_sc_hd__buf_2
xb_w0 w0_q vss vss vdd vdd w0 sky130_fd_sc_hd__buf_2

.ends ilm_sequencer
