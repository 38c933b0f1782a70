* column: fast-mode read split at sense enable on the drawn column
* Reads row 7 (holds 1) and then row 6 (holds 0) of column 0 through the extracted ilm_column,
* with sae launched a fixed delay after the read wordline, and prints the split at each sae edge.

vdd vdd 0 {vdd}
vss vss 0 0

* precharge off for each read: 2 to 5 ns and 7 to 10 ns
vpre pre_src 0 pwl(0 0 2e-09 0 2.1e-09 {vdd} 5e-09 {vdd} 5.1e-09 0 7e-09 0 7.1e-09 {vdd} 1e-08 {vdd} 1.01e-08 0)
xb_pre pre_src vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_4

* read wordlines: row 7 at 2.2 ns, row 6 at 7.2 ns, each on for 2.3 ns
vrwl7 rwl7_src 0 pwl(0 0 2.2e-09 0 2.3e-09 {vdd} 4.5e-09 {vdd} 4.6e-09 0)
vrwl6 rwl6_src 0 pwl(0 0 7.2e-09 0 7.3e-09 {vdd} 9.5e-09 {vdd} 9.6e-09 0)
xb_rwl7 rwl7_src vss vss vdd vdd rwl7 sky130_fd_sc_hd__buf_8
xb_rwl6 rwl6_src vss vss vdd vdd rwl6 sky130_fd_sc_hd__buf_8
* the rest of the row: 15 more cells and their share of the wire
cw_rwl7 rwl7 vss 30f
cw_rwl6 rwl6 vss 30f
xb_rwl0 vss vss vss vdd vdd rwl0 sky130_fd_sc_hd__buf_4
xb_rwl1 vss vss vss vdd vdd rwl1 sky130_fd_sc_hd__buf_4
xb_rwl2 vss vss vss vdd vdd rwl2 sky130_fd_sc_hd__buf_4
xb_rwl3 vss vss vss vdd vdd rwl3 sky130_fd_sc_hd__buf_4
xb_rwl4 vss vss vss vdd vdd rwl4 sky130_fd_sc_hd__buf_4
xb_rwl5 vss vss vss vdd vdd rwl5 sky130_fd_sc_hd__buf_4
xb_wwl0 vss vss vss vdd vdd wwl0 sky130_fd_sc_hd__buf_4
xb_wwl1 vss vss vss vdd vdd wwl1 sky130_fd_sc_hd__buf_4
xb_wwl2 vss vss vss vdd vdd wwl2 sky130_fd_sc_hd__buf_4
xb_wwl3 vss vss vss vdd vdd wwl3 sky130_fd_sc_hd__buf_4
xb_wwl4 vss vss vss vdd vdd wwl4 sky130_fd_sc_hd__buf_4
xb_wwl5 vss vss vss vdd vdd wwl5 sky130_fd_sc_hd__buf_4
xb_wwl6 vss vss vss vdd vdd wwl6 sky130_fd_sc_hd__buf_4
xb_wwl7 vss vss vss vdd vdd wwl7 sky130_fd_sc_hd__buf_4

* the other column's wordlines stay low
xb_rwlx0 vss vss vss vdd vdd rwlx0 sky130_fd_sc_hd__buf_4
xb_wwlx0 vss vss vss vdd vdd wwlx0 sky130_fd_sc_hd__buf_4
xb_rwlx1 vss vss vss vdd vdd rwlx1 sky130_fd_sc_hd__buf_4
xb_wwlx1 vss vss vss vdd vdd wwlx1 sky130_fd_sc_hd__buf_4
xb_rwlx2 vss vss vss vdd vdd rwlx2 sky130_fd_sc_hd__buf_4
xb_wwlx2 vss vss vss vdd vdd wwlx2 sky130_fd_sc_hd__buf_4
xb_rwlx3 vss vss vss vdd vdd rwlx3 sky130_fd_sc_hd__buf_4
xb_wwlx3 vss vss vss vdd vdd wwlx3 sky130_fd_sc_hd__buf_4
xb_rwlx4 vss vss vss vdd vdd rwlx4 sky130_fd_sc_hd__buf_4
xb_wwlx4 vss vss vss vdd vdd wwlx4 sky130_fd_sc_hd__buf_4
xb_rwlx5 vss vss vss vdd vdd rwlx5 sky130_fd_sc_hd__buf_4
xb_wwlx5 vss vss vss vdd vdd wwlx5 sky130_fd_sc_hd__buf_4
xb_rwlx6 vss vss vss vdd vdd rwlx6 sky130_fd_sc_hd__buf_4
xb_wwlx6 vss vss vss vdd vdd wwlx6 sky130_fd_sc_hd__buf_4
xb_rwlx7 vss vss vss vdd vdd rwlx7 sky130_fd_sc_hd__buf_4
xb_wwlx7 vss vss vss vdd vdd wwlx7 sky130_fd_sc_hd__buf_4

* Sense enable: the wordline's edge, tdev later, through a larger buffer. The sense bench's
* macro read path at tt gives 110 ps from rwl7 to sae (both at vdd/2, schematic, signoff sim
* of 23 December 2026), with an 87 ps wordline and a 245 ps sae rise; 55 ps between the
* sources gives 109 ps here at tt, and dev_ps prints it at each corner.
.param tdev=0.055n
vsae sae_src 0 pwl(0 0 {2.2n+tdev} 0 {2.3n+tdev} {vdd} 4.5e-09 {vdd} 4.6e-09 0
+ {7.2n+tdev} 0 {7.3n+tdev} {vdd} 9.5e-09 {vdd} 9.6e-09 0)
xb_sae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_16
* the other 15 sense amplifiers and the sae wire
cw_sae sae vss 150f

* Input clamp: clamp_n low for 0.35 ns from each fall of sae, as the replica's one-shot
* gives in the macro, through the same buffer as sae. cw_clamp_n stands for the other 15
* amplifiers' clamp gates (2 x 3 um each), their wiring in the columns and the run across the
* array, about 0.25 pF, taken high; it only sets how fast the clamp comes on.
vclamp clamp_src 0 pwl(0 {vdd} 4.5e-09 {vdd} 4.6e-09 0 4.85e-09 0 4.95e-09 {vdd}
+ 9.5e-09 {vdd} 9.6e-09 0 9.85e-09 0 9.95e-09 {vdd})
xb_clamp clamp_src vss vss vdd vdd clamp_n sky130_fd_sc_hd__buf_16
cw_clamp_n clamp_n vss 300f

* column 0 selected for read, no write
xb_rcol0_n vss vss vss vdd vdd rcol0_n sky130_fd_sc_hd__buf_4
xb_rcol1_n vdd vss vss vdd vdd rcol1_n sky130_fd_sc_hd__buf_4
xb_wcol0 vss vss vss vdd vdd wcol0 sky130_fd_sc_hd__buf_4
xb_wcol1 vss vss vss vdd vdd wcol1 sky130_fd_sc_hd__buf_4
xb_wen vss vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
xb_din vss vss vss vdd vdd din sky130_fd_sc_hd__buf_2

xdut rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwlx7 rwlx6 rwlx5 rwlx4 rwlx3 rwlx2 rwlx1 rwlx0
+ wwlx7 wwlx6 wwlx5 wwlx4 wwlx3 wwlx2 wwlx1 wwlx0
+ bl1 blb1 pre_n rcol1_n rcol0_n wcol1 wcol0 wen din sae clamp_n dout vdd vss ilm_column
cl dout vss 10f

* column 1, as in ilm_slice
xc1r0 bl1 blb1 rwlx0 wwlx0 vdd vss ilm_dice
xc1r1 bl1 blb1 rwlx1 wwlx1 vdd vss ilm_dice
xc1r2 bl1 blb1 rwlx2 wwlx2 vdd vss ilm_dice
xc1r3 bl1 blb1 rwlx3 wwlx3 vdd vss ilm_dice
xc1r4 bl1 blb1 rwlx4 wwlx4 vdd vss ilm_dice
xc1r5 bl1 blb1 rwlx5 wwlx5 vdd vss ilm_dice
xc1r6 bl1 blb1 rwlx6 wwlx6 vdd vss ilm_dice
xc1r7 bl1 blb1 rwlx7 wwlx7 vdd vss ilm_dice
xpre1 bl1 blb1 pre_n vdd ilm_precharge

* Start: every cell holds the complement of its neighbour, row 7 of column 0 a 1 and row 6
* a 0; bitlines precharged; the output latch holds dout at 0. The deck runs with uic. Nodes
* are named as in the schematic, which signoff maps onto the extracted column.
.ic v(xdut.xc0r0.n0)=0 v(xdut.xc0r0.n2)=0 v(xdut.xc0r0.n1)={vdd} v(xdut.xc0r0.n3)={vdd}
.ic v(xdut.xc0r1.n0)={vdd} v(xdut.xc0r1.n2)={vdd} v(xdut.xc0r1.n1)=0 v(xdut.xc0r1.n3)=0
.ic v(xdut.xc0r2.n0)=0 v(xdut.xc0r2.n2)=0 v(xdut.xc0r2.n1)={vdd} v(xdut.xc0r2.n3)={vdd}
.ic v(xdut.xc0r3.n0)={vdd} v(xdut.xc0r3.n2)={vdd} v(xdut.xc0r3.n1)=0 v(xdut.xc0r3.n3)=0
.ic v(xdut.xc0r4.n0)=0 v(xdut.xc0r4.n2)=0 v(xdut.xc0r4.n1)={vdd} v(xdut.xc0r4.n3)={vdd}
.ic v(xdut.xc0r5.n0)={vdd} v(xdut.xc0r5.n2)={vdd} v(xdut.xc0r5.n1)=0 v(xdut.xc0r5.n3)=0
.ic v(xdut.xc0r6.n0)=0 v(xdut.xc0r6.n2)=0 v(xdut.xc0r6.n1)={vdd} v(xdut.xc0r6.n3)={vdd}
.ic v(xdut.xc0r7.n0)={vdd} v(xdut.xc0r7.n2)={vdd} v(xdut.xc0r7.n1)=0 v(xdut.xc0r7.n3)=0
.ic v(xc1r0.n0)={vdd} v(xc1r0.n2)={vdd} v(xc1r0.n1)=0 v(xc1r0.n3)=0
.ic v(xc1r1.n0)=0 v(xc1r1.n2)=0 v(xc1r1.n1)={vdd} v(xc1r1.n3)={vdd}
.ic v(xc1r2.n0)={vdd} v(xc1r2.n2)={vdd} v(xc1r2.n1)=0 v(xc1r2.n3)=0
.ic v(xc1r3.n0)=0 v(xc1r3.n2)=0 v(xc1r3.n1)={vdd} v(xc1r3.n3)={vdd}
.ic v(xc1r4.n0)={vdd} v(xc1r4.n2)={vdd} v(xc1r4.n1)=0 v(xc1r4.n3)=0
.ic v(xc1r5.n0)=0 v(xc1r5.n2)=0 v(xc1r5.n1)={vdd} v(xc1r5.n3)={vdd}
.ic v(xc1r6.n0)={vdd} v(xc1r6.n2)={vdd} v(xc1r6.n1)=0 v(xc1r6.n3)=0
.ic v(xc1r7.n0)=0 v(xc1r7.n2)=0 v(xc1r7.n1)={vdd} v(xc1r7.n3)={vdd}
.ic v(xdut.bl0)={vdd} v(xdut.blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd}
.ic v(xdut.sa_bl)={vdd} v(xdut.sa_blb)={vdd} v(xdut.wd_bl)={vdd} v(xdut.wd_blb)={vdd}
.ic v(xdut.xsa.q_n)={vdd} v(xdut.xsa.q)=0 v(dout)=0

.options acct
.save v(rwl7) v(rwl6) v(sae) v(pre_n) v(dout) v(xdut.sa_bl) v(xdut.sa_blb) v(xdut.bl0) v(xdut.blb0)
.tran 0.1n 1.1e-08 uic

* start, just before the first read
.meas tran pre_start find v(pre_n) at=1.9e-09
.meas tran sae_start find v(sae) at=1.9e-09
.meas tran dout_start find v(dout) at=1.9e-09
.meas tran bl_start find v(xdut.bl0) at=1.9e-09
.meas tran blb_start find v(xdut.blb0) at=1.9e-09
.meas tran one_start find v(xdut.xc0r7.n0) at=1.9e-09
.meas tran one_start_b find v(xdut.xc0r7.n3) at=1.9e-09
.meas tran zero_start find v(xdut.xc0r6.n0) at=1.9e-09
.meas tran zero_start_b find v(xdut.xc0r6.n3) at=1.9e-09
.meas tran start_ok param='(pre_start < 0.1 * vdd) + (sae_start < 0.1 * vdd) + (dout_start < 0.1 * vdd)
+ + (bl_start > 0.9 * vdd) + (blb_start > 0.9 * vdd) + (one_start > 0.9 * vdd) + (one_start_b < 0.1 * vdd)
+ + (zero_start < 0.1 * vdd) + (zero_start_b > 0.9 * vdd)'

* development time of the first read, wordline to sense enable
.meas tran dev_time trig v(rwl7) val='vdd/2' rise=1 targ v(sae) val='vdd/2' rise=1
.meas tran dev_ps param='dev_time * 1e12'
.meas tran rwl_rise trig v(rwl7) val='0.1*vdd' td=2e-09 rise=1 targ v(rwl7) val='0.9*vdd' td=2e-09 rise=1
.meas tran sae_rise trig v(sae) val='0.1*vdd' td=2e-09 rise=1 targ v(sae) val='0.9*vdd' td=2e-09 rise=1

* split at each sae edge, signed so that a wrong read is negative
.meas tran bl_r1 find v(xdut.sa_bl) when v(sae)='vdd/2' rise=1
.meas tran blb_r1 find v(xdut.sa_blb) when v(sae)='vdd/2' rise=1
.meas tran bl_r0 find v(xdut.sa_bl) when v(sae)='vdd/2' rise=2
.meas tran blb_r0 find v(xdut.sa_blb) when v(sae)='vdd/2' rise=2
.meas tran split1_mv param='(bl_r1 - blb_r1) * 1e3'
.meas tran split0_mv param='(blb_r0 - bl_r0) * 1e3'
.meas tran split_mv param='min(split0_mv, split1_mv)'

* dout after each read
.meas tran dout_r1 find v(dout) at=4.4e-09
.meas tran dout_r0 find v(dout) at=9.4e-09
.meas tran reads_ok param='(dout_r1 > 0.9 * vdd) + (dout_r0 < 0.1 * vdd)'
.end
