* model bench, read path: clock pin to dout in a fast read and a robust read
* The sense bench's read path and slice 15 with the extracted column: one full read of 1,
* then a fast read of 0 (row 7, column 1) and a robust read of 1 (row 7, column 0).

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

vdd vdd 0 {vdd}
vss vss 0 0

* clock: 4 ns high for the access, 2 ns low for precharge, first edge at 2 ns
vclk clk_src 0 pulse(0 {vdd} 2e-09 100p 100p 3.9e-09 6e-09)
xb_clk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_1

* sequencer outputs through their own kit buffers, switching 0.4 ns after the clock edge as
* the sequencer's flops do: row 7 for the three reads, then no row, and robust taken at the
* third edge (14 ns)
vrow row_src 0 pwl(0 {vdd} 2.04e-08 {vdd} 2.05e-08 0)
xb_ra2 row_src vss vss vdd vdd ra2 sky130_fd_sc_hd__buf_6
xb_ra1 row_src vss vss vdd vdd ra1 sky130_fd_sc_hd__buf_6
xb_ra0 row_src vss vss vdd vdd ra0 sky130_fd_sc_hd__buf_6
xb_ra2_n vss vss vss vdd vdd ra2_n sky130_fd_sc_hd__buf_6
xb_ra1_n vss vss vss vdd vdd ra1_n sky130_fd_sc_hd__buf_6
xb_ra0_n vss vss vss vdd vdd ra0_n sky130_fd_sc_hd__buf_6
* column 0 for the first read (a 1, unmeasured) and the robust read of 1, column 1 for the
* fast read of 0, so that every measured read toggles dout
vcol1 col1_src 0 pwl(0 {vdd} 8.4e-09 {vdd} 8.5e-09 0 1.44e-08 0 1.45e-08 {vdd} 2.04e-08 {vdd} 2.05e-08 0)
vcol0 col0_src 0 {vdd}
vcol0n col0n_src 0 pwl(0 0 8.4e-09 0 8.5e-09 {vdd} 1.44e-08 {vdd} 1.45e-08 0 2.04e-08 0 2.05e-08 {vdd})
xb_rcol1_n col1_src vss vss vdd vdd rcol1_n sky130_fd_sc_hd__buf_8
xb_rcol0_n col0n_src vss vss vdd vdd rcol0_n sky130_fd_sc_hd__buf_8
xb_wcol1 vss vss vss vdd vdd wcol1 sky130_fd_sc_hd__buf_8
xb_wcol0 vss vss vss vdd vdd wcol0 sky130_fd_sc_hd__buf_8
xb_rd vdd vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
xb_wr vss vss vss vdd vdd wr sky130_fd_sc_hd__buf_2
vrob rob_src 0 pwl(0 0 1.44e-08 0 1.45e-08 {vdd})
xb_rob rob_src vss vss vdd vdd rob sky130_fd_sc_hd__buf_2
xb_w vss vss vss vdd vdd din sky130_fd_sc_hd__buf_2

* read path as in the macro
xctrl clk rd wr pre_n wle wen ren sae vdd vss ilm_ctrl
xdec ra2 ra1 ra0 ra2_n ra1_n ra0_n rcol1_n rcol0_n wcol1 wcol0 wle cut1_n cut0_n
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ vdd vss ilm_decoder
xrep ren rob pre_n rcol1_n rcol0_n sae clamp_n cut1_n cut0_n vdd vss ilm_replica

* slice 15, as in ilm_slice
xcol rwl14 rwl12 rwl10 rwl8 rwl6 rwl4 rwl2 rwl0
+ wwl14 wwl12 wwl10 wwl8 wwl6 wwl4 wwl2 wwl0
+ rwl15 rwl13 rwl11 rwl9 rwl7 rwl5 rwl3 rwl1
+ wwl15 wwl13 wwl11 wwl9 wwl7 wwl5 wwl3 wwl1
+ bl1 blb1 pre_n rcol1_n rcol0_n wcol1 wcol0 wen din sae clamp_n dout vdd vss ilm_column
xc1r0 bl1 blb1 rwl1 wwl1 vdd vss ilm_dice
xc1r1 bl1 blb1 rwl3 wwl3 vdd vss ilm_dice
xc1r2 bl1 blb1 rwl5 wwl5 vdd vss ilm_dice
xc1r3 bl1 blb1 rwl7 wwl7 vdd vss ilm_dice
xc1r4 bl1 blb1 rwl9 wwl9 vdd vss ilm_dice
xc1r5 bl1 blb1 rwl11 wwl11 vdd vss ilm_dice
xc1r6 bl1 blb1 rwl13 wwl13 vdd vss ilm_dice
xc1r7 bl1 blb1 rwl15 wwl15 vdd vss ilm_dice
xpre1 bl1 blb1 pre_n vdd ilm_precharge
cl dout vss 10f
cw_bl1 bl1 vss {19.2f*wire}
cw_blb1 blb1 vss {18.4f*wire}

* the other 15 sense amplifiers on sae, inputs at the precharged level. They see the same
* inputs and the same sae, and reach the measured amplifier only through the current they
* draw from sae, so one of them stands for all 15: it takes its sae through vsae_o, and
* fsae_o draws 14 times that current from sae as well (doc/notes/sense_bench_cost.rst).
vsae_o sae sae_o 0
vclamp_o clamp_n clamp_o 0
xsa_o0 vdd vdd sae_o clamp_o dout_o0 vdd vss ilm_sense
cl_o0 dout_o0 vss 10f
fsae_o sae 0 vsae_o 14
fclamp_o clamp_n 0 vclamp_o 14

* the other 15 cells of each read wordline of row 7, on precharged bitline pairs. A DICE
* cell's two read access gates see one high and one low storage node whatever it holds, so
* every one of them loads its wordline alike: one cell a wordline stands for 15, through a
* 0 V source whose current a current source draws 14 times more from the wordline.
vrwl14_o rwl14 rwl14_o 0
xrow0 vdd vdd rwl14_o vss vdd vss ilm_dice
frwl14_o rwl14 0 vrwl14_o 14
vrwl15_o rwl15 rwl15_o 0
xrow15 vdd vdd rwl15_o vss vdd vss ilm_dice
frwl15_o rwl15 0 vrwl15_o 14

* estimated global wire, as in ilm_array
cw_rwl0 rwl0 vss {21.8f*wire}
cw_rwl1 rwl1 vss {42.5f*wire}
cw_rwl2 rwl2 vss {21.8f*wire}
cw_rwl3 rwl3 vss {42.5f*wire}
cw_rwl4 rwl4 vss {21.8f*wire}
cw_rwl5 rwl5 vss {42.5f*wire}
cw_rwl6 rwl6 vss {21.8f*wire}
cw_rwl7 rwl7 vss {42.5f*wire}
cw_rwl8 rwl8 vss {21.8f*wire}
cw_rwl9 rwl9 vss {42.5f*wire}
cw_rwl10 rwl10 vss {21.8f*wire}
cw_rwl11 rwl11 vss {42.5f*wire}
cw_rwl12 rwl12 vss {21.8f*wire}
cw_rwl13 rwl13 vss {42.5f*wire}
cw_rwl14 rwl14 vss {21.8f*wire}
cw_rwl15 rwl15 vss {42.5f*wire}
cw_wwl0 wwl0 vss {21.9f*wire}
cw_wwl1 wwl1 vss {44.4f*wire}
cw_wwl2 wwl2 vss {21.9f*wire}
cw_wwl3 wwl3 vss {44.4f*wire}
cw_wwl4 wwl4 vss {21.9f*wire}
cw_wwl5 wwl5 vss {44.4f*wire}
cw_wwl6 wwl6 vss {21.9f*wire}
cw_wwl7 wwl7 vss {44.4f*wire}
cw_wwl8 wwl8 vss {21.9f*wire}
cw_wwl9 wwl9 vss {44.4f*wire}
cw_wwl10 wwl10 vss {21.9f*wire}
cw_wwl11 wwl11 vss {44.4f*wire}
cw_wwl12 wwl12 vss {21.9f*wire}
cw_wwl13 wwl13 vss {44.4f*wire}
cw_wwl14 wwl14 vss {21.9f*wire}
cw_wwl15 wwl15 vss {44.4f*wire}
cw_pre_n pre_n vss {70.3f*wire}
cw_rcol1_n rcol1_n vss {59.2f*wire}
cw_rcol0_n rcol0_n vss {59.2f*wire}
cw_wcol1 wcol1 vss {59.2f*wire}
cw_wcol0 wcol0 vss {59.2f*wire}
cw_wen wen vss {47.3f*wire}
cw_sae sae vss {12.4f*wire}
cw_clamp_n clamp_n vss {34.8f*wire}
* sae's and clamp_n's wiring inside the other 15 columns, 3.9 fF and 1.6 fF each in the
* drawn column's extraction
cw_sae_cols sae vss {59f*wire}
cw_clamp_cols clamp_n vss {23f*wire}

* stored: row 7 column 1 holds 0, row 7 column 0 holds 1, the rest a checkerboard
.ic v(xcol.xc0r0_n0)=0 v(xcol.xc0r0_n2)=0 v(xcol.xc0r0_n1)={vdd} v(xcol.xc0r0_n3)={vdd}
.ic v(xcol.xc0r1_n0)={vdd} v(xcol.xc0r1_n2)={vdd} v(xcol.xc0r1_n1)=0 v(xcol.xc0r1_n3)=0
.ic v(xcol.xc0r2_n0)=0 v(xcol.xc0r2_n2)=0 v(xcol.xc0r2_n1)={vdd} v(xcol.xc0r2_n3)={vdd}
.ic v(xcol.xc0r3_n0)={vdd} v(xcol.xc0r3_n2)={vdd} v(xcol.xc0r3_n1)=0 v(xcol.xc0r3_n3)=0
.ic v(xcol.xc0r4_n0)=0 v(xcol.xc0r4_n2)=0 v(xcol.xc0r4_n1)={vdd} v(xcol.xc0r4_n3)={vdd}
.ic v(xcol.xc0r5_n0)={vdd} v(xcol.xc0r5_n2)={vdd} v(xcol.xc0r5_n1)=0 v(xcol.xc0r5_n3)=0
.ic v(xcol.xc0r6_n0)=0 v(xcol.xc0r6_n2)=0 v(xcol.xc0r6_n1)={vdd} v(xcol.xc0r6_n3)={vdd}
.ic v(xcol.xc0r7_n0)={vdd} v(xcol.xc0r7_n2)={vdd} v(xcol.xc0r7_n1)=0 v(xcol.xc0r7_n3)=0
.ic v(xc1r0.n0)={vdd} v(xc1r0.n2)={vdd} v(xc1r0.n1)=0 v(xc1r0.n3)=0
.ic v(xc1r1.n0)=0 v(xc1r1.n2)=0 v(xc1r1.n1)={vdd} v(xc1r1.n3)={vdd}
.ic v(xc1r2.n0)={vdd} v(xc1r2.n2)={vdd} v(xc1r2.n1)=0 v(xc1r2.n3)=0
.ic v(xc1r3.n0)=0 v(xc1r3.n2)=0 v(xc1r3.n1)={vdd} v(xc1r3.n3)={vdd}
.ic v(xc1r4.n0)={vdd} v(xc1r4.n2)={vdd} v(xc1r4.n1)=0 v(xc1r4.n3)=0
.ic v(xc1r5.n0)=0 v(xc1r5.n2)=0 v(xc1r5.n1)={vdd} v(xc1r5.n3)={vdd}
.ic v(xc1r6.n0)={vdd} v(xc1r6.n2)={vdd} v(xc1r6.n1)=0 v(xc1r6.n3)=0
.ic v(xc1r7.n0)=0 v(xc1r7.n2)=0 v(xc1r7.n1)={vdd} v(xc1r7.n3)={vdd}
.ic v(xrow0.n0)=0 v(xrow0.n2)=0 v(xrow0.n1)={vdd} v(xrow0.n3)={vdd}
.ic v(xrow15.n0)={vdd} v(xrow15.n2)={vdd} v(xrow15.n1)=0 v(xrow15.n3)=0

* Start. The deck starts with uic, because at ss_cold with mismatch the operating point
* failed and gmin stepping left clk at 0.75 V behind a buffer whose input was 0, which fired a
* false sae. Every storage circuit is set here, and the bitlines and the replica are set
* precharged; start_ok counts what must hold just before the first clock edge.
.ic v(xcol.xsa_q)=0 v(xcol.xsa_q_n)={vdd} v(xcol.xsa_set_n)={vdd} v(xcol.xsa_reset_n)={vdd} v(xcol.xsa_set)=0 v(xcol.xsa_reset)=0 v(xcol.xsa_drain_bl)={vdd} v(xcol.xsa_drain_blb)={vdd}
.ic v(xsa_o0.q)=0 v(xsa_o0.q_n)={vdd} v(xsa_o0.set_n)={vdd} v(xsa_o0.reset_n)={vdd} v(xsa_o0.set)=0 v(xsa_o0.reset)=0 v(xsa_o0.drain_bl)={vdd} v(xsa_o0.drain_blb)={vdd}
.ic v(xcol.bl0)={vdd} v(xcol.blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(xcol.sa_bl)={vdd} v(xcol.sa_blb)={vdd}
.ic v(xrep.rbl)={vdd} v(xrep.rblb)={vdd} v(xrep.rseg)={vdd} v(xrep.rsegb)={vdd} v(xrep.det)=0 v(xrep.sae_n)={vdd} v(sae)=0
.ic v(xrep.k1)=0 v(xrep.k2)={vdd} v(xrep.k3)=0 v(xrep.clamp_x)={vdd} v(xrep.clamp_b)=0 v(clamp_n)={vdd}
* the replica's load cells, at the levels their wiring gives
.ic v(xrep.xr3.n0)=0 v(xrep.xr3.n2)=0 v(xrep.xr3.n1)={vdd} v(xrep.xr3.n3)={vdd}
.ic v(xrep.xr4.n0)=0 v(xrep.xr4.n2)=0 v(xrep.xr4.n1)={vdd} v(xrep.xr4.n3)={vdd}
.ic v(xrep.xr5.n0)=0 v(xrep.xr5.n2)=0 v(xrep.xr5.n1)={vdd} v(xrep.xr5.n3)={vdd}
.ic v(xrep.xr6.n0)=0 v(xrep.xr6.n2)=0 v(xrep.xr6.n1)={vdd} v(xrep.xr6.n3)={vdd}
.ic v(xrep.xr7.n0)=0 v(xrep.xr7.n2)=0 v(xrep.xr7.n1)={vdd} v(xrep.xr7.n3)={vdd}
.ic v(xrep.xs0.n0)=0 v(xrep.xs0.n2)=0 v(xrep.xs0.n1)={vdd} v(xrep.xs0.n3)={vdd}
.ic v(xrep.xs1.n0)=0 v(xrep.xs1.n2)=0 v(xrep.xs1.n1)={vdd} v(xrep.xs1.n3)={vdd}
.ic v(xrep.xs2.n0)=0 v(xrep.xs2.n2)=0 v(xrep.xs2.n1)={vdd} v(xrep.xs2.n3)={vdd}
.ic v(xrep.xs3.n0)=0 v(xrep.xs3.n2)=0 v(xrep.xs3.n1)={vdd} v(xrep.xs3.n3)={vdd}
.ic v(xrep.xs4.n0)=0 v(xrep.xs4.n2)=0 v(xrep.xs4.n1)={vdd} v(xrep.xs4.n3)={vdd}
.ic v(xrep.xs5.n0)=0 v(xrep.xs5.n2)=0 v(xrep.xs5.n1)={vdd} v(xrep.xs5.n3)={vdd}
.ic v(xrep.xs6.n0)=0 v(xrep.xs6.n2)=0 v(xrep.xs6.n1)={vdd} v(xrep.xs6.n3)={vdd}
.ic v(xrep.xs7.n0)=0 v(xrep.xs7.n2)=0 v(xrep.xs7.n1)={vdd} v(xrep.xs7.n3)={vdd}

.options bypass=1 acct
.save v(clk) v(sae) v(dout) v(pre_n) v(bl1) v(blb1) v(xcol.xc0r7_n0) v(xc1r7.n0) v(rob) v(xcol.sa_bl) v(xcol.sa_blb)
* uic: see the start above
.tran 0.5n 1.95e-08 uic

* start: clock, sense enable and precharge at their rails, dout at its start level, column 1
* precharged, and the two read cells holding their values, just before the first clock edge
.meas tran clk_start find v(clk) at=1.9e-09
.meas tran sae_start find v(sae) at=1.9e-09
.meas tran pre_start find v(pre_n) at=1.9e-09
.meas tran dout_start find v(dout) at=1.9e-09
.meas tran bl1_start find v(bl1) at=1.9e-09
.meas tran blb1_start find v(blb1) at=1.9e-09
.meas tran one_start find v(xcol.xc0r7_n0) at=1.9e-09
.meas tran zero_start find v(xc1r7.n0) at=1.9e-09
.meas tran start_ok param='(clk_start < 0.1 * vdd) + (sae_start < 0.1 * vdd) + (pre_start < 0.1 * vdd) + (dout_start < 0.1 * vdd) + (bl1_start > 0.9 * vdd) + (blb1_start > 0.9 * vdd) + (one_start > 0.9 * vdd) + (zero_start < 0.1 * vdd)'

* clock pin to dout, both at vdd/2: the fast read of 0 from the edge at 8 ns, the robust
* read of 1 from the edge at 14 ns
.meas tran clk_fast when v(clk)='vdd/2' rise=1 td=7.5e-09
.meas tran dout_fast when v(dout)='vdd/2' fall=1 td=7.5e-09
.meas tran clk_robust when v(clk)='vdd/2' rise=1 td=1.35e-08
.meas tran dout_robust when v(dout)='vdd/2' rise=1 td=1.35e-08
.meas tran transistor_fast_ns param='(dout_fast - clk_fast) * 1e9'
.meas tran transistor_robust_ns param='(dout_robust - clk_robust) * 1e9'

* split at the sense amplifier's inputs when sae crosses vdd/2, signed so that a wrong read
* is negative
.meas tran bl_fast find v(xcol.sa_bl) when v(sae)='vdd/2' rise=1 td=7.5e-09
.meas tran blb_fast find v(xcol.sa_blb) when v(sae)='vdd/2' rise=1 td=7.5e-09
.meas tran bl_robust find v(xcol.sa_bl) when v(sae)='vdd/2' rise=1 td=1.35e-08
.meas tran blb_robust find v(xcol.sa_blb) when v(sae)='vdd/2' rise=1 td=1.35e-08
.meas tran split_fast_mv param='(blb_fast - bl_fast) * 1e3'
.meas tran split_robust_mv param='(bl_robust - blb_robust) * 1e3'
.end
