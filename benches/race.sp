* race: sequencer row address and read column select against the wordline enable, all from one clk pin
.include ../circuits/ilm_ctrl.sp
.include ../circuits/ilm_decoder.sp

vdd vdd 0 {vdd}
vss vss 0 0

* 125 MHz clock, rising edges at 2, 10 and 18 ns
vclk clk_in 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
xbuf_clk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
cw_clk clk vss {10f*wire}

* row address bit 0 changes in the low phase: 0, then 1 at 10 ns, then 0 at 18 ns
vra0 ra0_in 0 pwl(0 0 6n 0 6.1n {vdd} 14n {vdd} 14.1n 0)
vra0_n ra0_n_in 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 14n 0 14.1n {vdd})
xbuf_ra0 ra0_in vss vss vdd vdd ra0_d sky130_fd_sc_hd__buf_1
xbuf_ra0_n ra0_n_in vss vss vdd vdd ra0_n_d sky130_fd_sc_hd__buf_1

* address bit 0, the column, changes with it: column 0, then 1, then 0
xbuf_rc0 ra0_in vss vss vdd vdd rcol0_n_d sky130_fd_sc_hd__buf_1
xbuf_rc1 ra0_in vss vss vdd vdd rcol1_n_d sky130_fd_sc_hd__buf_1

* ilm_ctrl inputs: a read in every cycle, so that the enable alone times wle
vrd rd_in 0 {vdd}
vlow low_in 0 0
xbuf_rd rd_in vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
xbuf_wr low_in vss vss vdd vdd wr sky130_fd_sc_hd__buf_2
xbuf_sae low_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_2
xbuf_wcol1 low_in vss vss vdd vdd wcol1 sky130_fd_sc_hd__buf_8
xbuf_wcol0 low_in vss vss vdd vdd wcol0 sky130_fd_sc_hd__buf_8

* sequencer clock tree, 30 flip-flops on two leaves
xck_root clk vss vss vdd vdd ck_root sky130_fd_sc_hd__clkbuf_4
cw_ck_root ck_root vss {10f*wire}
xck_a ck_root vss vss vdd vdd ck_a sky130_fd_sc_hd__clkbuf_8
xck_b ck_root vss vss vdd vdd ck_b sky130_fd_sc_hd__clkbuf_8
cw_ck_a ck_a vss {20f*wire}
cw_ck_b ck_b vss {20f*wire}

* row address flops (reset type, as synthesised) and their output buffers; rows 0 and 1 are addressed
xff_ra2 ck_a vss vdd vss vss vdd vdd ra2_q sky130_fd_sc_hd__dfrtp_1
xff_ra1 ck_a vss vdd vss vss vdd vdd ra1_q sky130_fd_sc_hd__dfrtp_1
xff_ra0 ck_a ra0_d vdd vss vss vdd vdd ra0_q sky130_fd_sc_hd__dfrtp_1
xff_ra2_n ck_a vdd vdd vss vss vdd vdd ra2_n_q sky130_fd_sc_hd__dfrtp_1
xff_ra1_n ck_a vdd vdd vss vss vdd vdd ra1_n_q sky130_fd_sc_hd__dfrtp_1
xff_ra0_n ck_a ra0_n_d vdd vss vss vdd vdd ra0_n_q sky130_fd_sc_hd__dfrtp_1
xb_ra2 ra2_q vss vss vdd vdd ra2 sky130_fd_sc_hd__buf_6
xb_ra1 ra1_q vss vss vdd vdd ra1 sky130_fd_sc_hd__buf_6
xb_ra0 ra0_q vss vss vdd vdd ra0 sky130_fd_sc_hd__buf_6
xb_ra2_n ra2_n_q vss vss vdd vdd ra2_n sky130_fd_sc_hd__buf_6
xb_ra1_n ra1_n_q vss vss vdd vdd ra1_n sky130_fd_sc_hd__buf_6
xb_ra0_n ra0_n_q vss vss vdd vdd ra0_n sky130_fd_sc_hd__buf_6

* read column select flops and buffers, as in the sequencer
* rcol_n[1] resets to 1, and the flow builds it as a reset flop and an inverter rather
* than a set flop, which is 0.4 ns slower at ss_n40C_1v60
xff_rc1 ck_a rcol1_n_d vdd vss vss vdd vdd rcol1_ff sky130_fd_sc_hd__dfrtp_1
xinv_rc1 rcol1_ff vss vss vdd vdd rcol1_n_q sky130_fd_sc_hd__inv_2
xff_rc0 ck_a rcol0_n_d vdd vss vss vdd vdd rcol0_n_q sky130_fd_sc_hd__dfrtp_1
xb_rcol1_n rcol1_n_q vss vss vdd vdd rcol1_n sky130_fd_sc_hd__buf_8
xb_rcol0_n rcol0_n_q vss vss vdd vdd rcol0_n sky130_fd_sc_hd__buf_8

* the other 22 flops, as clock load only
xff_a6 ck_a vss vdd vss vss vdd vdd q_a6 sky130_fd_sc_hd__dfrtp_1
xff_a7 ck_a vss vdd vss vss vdd vdd q_a7 sky130_fd_sc_hd__dfrtp_1
xff_a8 ck_a vss vdd vss vss vdd vdd q_a8 sky130_fd_sc_hd__dfrtp_1
xff_a9 ck_a vss vdd vss vss vdd vdd q_a9 sky130_fd_sc_hd__dfrtp_1
xff_a10 ck_a vss vdd vss vss vdd vdd q_a10 sky130_fd_sc_hd__dfrtp_1
xff_a11 ck_a vss vdd vss vss vdd vdd q_a11 sky130_fd_sc_hd__dfrtp_1
xff_a12 ck_a vss vdd vss vss vdd vdd q_a12 sky130_fd_sc_hd__dfrtp_1
xff_b0 ck_b vss vdd vss vss vdd vdd q_b0 sky130_fd_sc_hd__dfrtp_1
xff_b1 ck_b vss vdd vss vss vdd vdd q_b1 sky130_fd_sc_hd__dfrtp_1
xff_b2 ck_b vss vdd vss vss vdd vdd q_b2 sky130_fd_sc_hd__dfrtp_1
xff_b3 ck_b vss vdd vss vss vdd vdd q_b3 sky130_fd_sc_hd__dfrtp_1
xff_b4 ck_b vss vdd vss vss vdd vdd q_b4 sky130_fd_sc_hd__dfrtp_1
xff_b5 ck_b vss vdd vss vss vdd vdd q_b5 sky130_fd_sc_hd__dfrtp_1
xff_b6 ck_b vss vdd vss vss vdd vdd q_b6 sky130_fd_sc_hd__dfrtp_1
xff_b7 ck_b vss vdd vss vss vdd vdd q_b7 sky130_fd_sc_hd__dfrtp_1
xff_b8 ck_b vss vdd vss vss vdd vdd q_b8 sky130_fd_sc_hd__dfrtp_1
xff_b9 ck_b vss vdd vss vss vdd vdd q_b9 sky130_fd_sc_hd__dfrtp_1
xff_b10 ck_b vss vdd vss vss vdd vdd q_b10 sky130_fd_sc_hd__dfrtp_1
xff_b11 ck_b vss vdd vss vss vdd vdd q_b11 sky130_fd_sc_hd__dfrtp_1
xff_b12 ck_b vss vdd vss vss vdd vdd q_b12 sky130_fd_sc_hd__dfrtp_1
xff_b13 ck_b vss vdd vss vss vdd vdd q_b13 sky130_fd_sc_hd__dfrtp_1
xff_b14 ck_b vss vdd vss vss vdd vdd q_b14 sky130_fd_sc_hd__dfrtp_1

* control and decoder; clk enters ilm_ctrl without the sequencer's tree
xctrl clk rd wr pre_n wle wen ren sae vdd vss ilm_ctrl
xdec ra2 ra1 ra0 ra2_n ra1_n ra0_n rcol1_n rcol0_n wcol1 wcol0 wle vdd vdd
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ vdd vss ilm_decoder

* next stages of ilm_ctrl and the sequencer, with the floorplan's wire (README): 32 precharge
* legs, 16 write drivers, the replica wordline driver, 32 read mux gates a column select
cl_pre_n pre_n vss {120f + 84f*wire}
cl_wen wen vss {100f + 106f*wire}
cl_ren ren vss {3f + 5f*wire}
cl_rcol1_n rcol1_n vss {50f + 70f*wire}
cl_rcol0_n rcol0_n vss {50f + 70f*wire}

* wordlines: 16 cells' access gates and the track across 32 cells
.param rwl_load={64f*wire + 20f} wwl_load={66f*wire + 20f}
crwl0 rwl0 vss {rwl_load}
crwl1 rwl1 vss {rwl_load}
crwl2 rwl2 vss {rwl_load}
crwl3 rwl3 vss {rwl_load}
crwl4 rwl4 vss {rwl_load}
crwl5 rwl5 vss {rwl_load}
crwl6 rwl6 vss {rwl_load}
crwl7 rwl7 vss {rwl_load}
crwl8 rwl8 vss {rwl_load}
crwl9 rwl9 vss {rwl_load}
crwl10 rwl10 vss {rwl_load}
crwl11 rwl11 vss {rwl_load}
crwl12 rwl12 vss {rwl_load}
crwl13 rwl13 vss {rwl_load}
crwl14 rwl14 vss {rwl_load}
crwl15 rwl15 vss {rwl_load}
cwwl0 wwl0 vss {wwl_load}
cwwl1 wwl1 vss {wwl_load}
cwwl2 wwl2 vss {wwl_load}
cwwl3 wwl3 vss {wwl_load}
cwwl4 wwl4 vss {wwl_load}
cwwl5 wwl5 vss {wwl_load}
cwwl6 wwl6 vss {wwl_load}
cwwl7 wwl7 vss {wwl_load}
cwwl8 wwl8 vss {wwl_load}
cwwl9 wwl9 vss {wwl_load}
cwwl10 wwl10 vss {wwl_load}
cwwl11 wwl11 vss {wwl_load}
cwwl12 wwl12 vss {wwl_load}
cwwl13 wwl13 vss {wwl_load}
cwwl14 wwl14 vss {wwl_load}
cwwl15 wwl15 vss {wwl_load}

.options klu acct
.save v(clk) v(wle) v(ra0) v(ra0_n) v(xdec.xrow0.sel_n) v(xdec.xrow1.sel_n) v(rcol0_n) v(rcol1_n)
.tran 10p 22n

* rising address bit at the second edge, falling at the third
* Row 1 and column 1 are selected and row 0 and column 0 released at the second edge, and
* the other way round at the third. The row select NAND4 takes wle itself, so the settle
* time is the last crossing of either row line or either read column select at the
* decoder's inputs, and a glitch counts.
.meas tran edge2_clk when v(clk)={vdd/2} rise=2
.meas tran edge2_wle when v(wle)={vdd/2} rise=2
.meas tran edge2_row0 when v(ra0)={vdd/2} cross=last from=10n to=14n
.meas tran edge2_row1 when v(ra0_n)={vdd/2} cross=last from=10n to=14n
.meas tran edge2_col0 when v(rcol0_n)={vdd/2} cross=last from=10n to=14n
.meas tran edge2_col1 when v(rcol1_n)={vdd/2} cross=last from=10n to=14n
.meas tran edge3_clk when v(clk)={vdd/2} rise=3
.meas tran edge3_wle when v(wle)={vdd/2} rise=3
.meas tran edge3_row0 when v(ra0)={vdd/2} cross=last from=18n to=22n
.meas tran edge3_row1 when v(ra0_n)={vdd/2} cross=last from=18n to=22n
.meas tran edge3_col0 when v(rcol0_n)={vdd/2} cross=last from=18n to=22n
.meas tran edge3_col1 when v(rcol1_n)={vdd/2} cross=last from=18n to=22n

* start: clk low before its first edge, and the flops holding what the first edge clocked
* in (row 0, column 0) before the second
.meas tran clk_start find v(clk) at=1.9n
.meas tran ra0_start find v(ra0) at=9n
.meas tran ra0_n_start find v(ra0_n) at=9n
.meas tran col0_start find v(rcol0_n) at=9n
.meas tran col1_start find v(rcol1_n) at=9n
.meas tran start_ok param='(clk_start < 0.1 * vdd) + (ra0_start < 0.1 * vdd) + (ra0_n_start > 0.9 * vdd) + (col0_start < 0.1 * vdd) + (col1_start > 0.9 * vdd)'

* The deselected row's select while wle rises: its NAND4 stack shares charge with sel_n,
* which must stay well clear of the NOR2 gates' threshold
.meas tran dip2 min v(xdec.xrow0.sel_n) from=10.2n to=14n
.meas tran dip3 min v(xdec.xrow1.sel_n) from=18.2n to=22n
.meas tran deselected_min param='min(dip2, dip3) / vdd'

* figures in ns from the clk pin
.meas tran enable_ns param='(edge2_wle - edge2_clk)*1e9'
.meas tran settle_rise_ns param='(max(edge2_row0, edge2_row1) - edge2_clk)*1e9'
.meas tran settle_fall_ns param='(max(edge3_row0, edge3_row1) - edge3_clk)*1e9'
.meas tran settle_col_ns param='(max(max(edge2_col0, edge2_col1) - edge2_clk, max(edge3_col0, edge3_col1) - edge3_clk))*1e9'
.meas tran margin_ns param='min(edge2_wle - max(max(edge2_row0, edge2_row1), max(edge2_col0, edge2_col1)), edge3_wle - max(max(edge3_row0, edge3_row1), max(edge3_col0, edge3_col1)))*1e9'
.end
