* slice_rw: a write of each column of one slice, then reads of both in fast and in robust mode
* Slice 15's read and write path (ilm_ctrl, ilm_decoder, ilm_replica and the drawn column) at
* a clock period set by the parameter period, 50% duty as in the whole-macro benches. Row 7
* starts at 1 in column 0 and 0 in column 1, the two writes invert both, and every read then
* toggles dout. The run writes its waveforms to slice_rw.txt in its own folder.

.include ../circuits/ilm_ctrl.sp
.include ../circuits/ilm_decoder.sp
.include ../circuits/ilm_replica.sp
.include ../circuits/ilm_dice.sp
.include ../circuits/ilm_precharge.sp
.include ../circuits/ilm_colmux.sp
.include ../circuits/ilm_wdriver.sp
.include ../circuits/ilm_sense.sp
.include ../circuits/ilm_column.sp

.param period=8n
.param start=2n edge=100p flop=0.4n

vdd vdd 0 {vdd}
vss vss 0 0

* clock, first edge at 2 ns
vclk clk_src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
xb_clk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_1

* Sequencer outputs through their own kit buffers, switching 0.4 ns after each clock edge as
* the sequencer's flops do. Cycle 0 reads column 0's start value, cycles 1 and 2 write 0 to
* column 0 and 1 to column 1, cycles 3 and 4 read both in fast mode, cycles 5 and 6 in robust
* mode, and cycle 7 is idle.
.param t1={start+1*period+flop} t2={start+2*period+flop} t3={start+3*period+flop}
.param t4={start+4*period+flop} t5={start+5*period+flop} t6={start+6*period+flop}
.param t7={start+7*period+flop}
xb_ra2 vdd vss vss vdd vdd ra2 sky130_fd_sc_hd__buf_6
xb_ra1 vdd vss vss vdd vdd ra1 sky130_fd_sc_hd__buf_6
xb_ra0 vdd vss vss vdd vdd ra0 sky130_fd_sc_hd__buf_6
xb_ra2_n vss vss vss vdd vdd ra2_n sky130_fd_sc_hd__buf_6
xb_ra1_n vss vss vss vdd vdd ra1_n sky130_fd_sc_hd__buf_6
xb_ra0_n vss vss vss vdd vdd ra0_n sky130_fd_sc_hd__buf_6
vrd rd_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t3} 0 {t3+edge} {vdd} {t7} {vdd} {t7+edge} 0)
vwr wr_src 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t3} {vdd} {t3+edge} 0)
vrob rob_src 0 pwl(0 0 {t5} 0 {t5+edge} {vdd} {t7} {vdd} {t7+edge} 0)
* column 1 in cycles 2, 4 and 6
vcol1 col1_src 0 pwl(0 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd}
+ {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0)
vcol0n col0n_src 0 pwl(0 {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0
+ {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0 {t7} 0 {t7+edge} {vdd})
vwcol0 wcol0_src 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0)
vwcol1 wcol1_src 0 pwl(0 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0)
vdin din_src 0 pwl(0 0 {t2} 0 {t2+edge} {vdd})
xb_rcol1_n col0n_src vss vss vdd vdd rcol1_n sky130_fd_sc_hd__buf_8
xb_rcol0_n col1_src vss vss vdd vdd rcol0_n sky130_fd_sc_hd__buf_8
xb_wcol1 wcol1_src vss vss vdd vdd wcol1 sky130_fd_sc_hd__buf_8
xb_wcol0 wcol0_src vss vss vdd vdd wcol0 sky130_fd_sc_hd__buf_8
xb_rd rd_src vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
xb_wr wr_src vss vss vdd vdd wr sky130_fd_sc_hd__buf_2
xb_rob rob_src vss vss vdd vdd rob sky130_fd_sc_hd__buf_2
xb_w din_src vss vss vdd vdd din sky130_fd_sc_hd__buf_2

* read and write path as in the macro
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

* The other 15 slices. One copy of each load stands for all 15 through a 0 V source, and a
* current source draws 14 times its current more (doc/notes/sense_bench_cost.rst): a sense
* amplifier on sae and clamp_n, a write driver on wen, and a cell on each wordline of row 7.
* The copies' cells sit on precharged bitlines, so on a write they load the write wordline
* as an unwritten cell does.
vsae_o sae sae_o 0
vclamp_o clamp_n clamp_o 0
xsa_o vdd vdd sae_o clamp_o dout_o vdd vss ilm_sense
cl_o dout_o vss 10f
fsae_o sae 0 vsae_o 14
fclamp_o clamp_n 0 vclamp_o 14
vwen_o wen wen_o 0
xwd_o wd_o wdb_o din wen_o vdd vss ilm_wdriver
fwen_o wen 0 vwen_o 14
vrwl14_o rwl14 rwl14_o 0
xrow14 vdd vdd rwl14_o vss vdd vss ilm_dice
frwl14_o rwl14 0 vrwl14_o 14
vrwl15_o rwl15 rwl15_o 0
xrow15 vdd vdd rwl15_o vss vdd vss ilm_dice
frwl15_o rwl15 0 vrwl15_o 14
vwwl14_o wwl14 wwl14_o 0
xwrow14 vdd vdd vss wwl14_o vdd vss ilm_dice
fwwl14_o wwl14 0 vwwl14_o 14
vwwl15_o wwl15 wwl15_o 0
xwrow15 vdd vdd vss wwl15_o vdd vss ilm_dice
fwwl15_o wwl15 0 vwwl15_o 14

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
cw_sae_cols sae vss {59f*wire}
cw_clamp_cols clamp_n vss {23f*wire}

* stored: row 7 column 0 holds 1, row 7 column 1 holds 0, the rest a checkerboard
.ic v(xcol.xc0r0.n0)=0 v(xcol.xc0r0.n2)=0 v(xcol.xc0r0.n1)={vdd} v(xcol.xc0r0.n3)={vdd}
.ic v(xcol.xc0r1.n0)={vdd} v(xcol.xc0r1.n2)={vdd} v(xcol.xc0r1.n1)=0 v(xcol.xc0r1.n3)=0
.ic v(xcol.xc0r2.n0)=0 v(xcol.xc0r2.n2)=0 v(xcol.xc0r2.n1)={vdd} v(xcol.xc0r2.n3)={vdd}
.ic v(xcol.xc0r3.n0)={vdd} v(xcol.xc0r3.n2)={vdd} v(xcol.xc0r3.n1)=0 v(xcol.xc0r3.n3)=0
.ic v(xcol.xc0r4.n0)=0 v(xcol.xc0r4.n2)=0 v(xcol.xc0r4.n1)={vdd} v(xcol.xc0r4.n3)={vdd}
.ic v(xcol.xc0r5.n0)={vdd} v(xcol.xc0r5.n2)={vdd} v(xcol.xc0r5.n1)=0 v(xcol.xc0r5.n3)=0
.ic v(xcol.xc0r6.n0)=0 v(xcol.xc0r6.n2)=0 v(xcol.xc0r6.n1)={vdd} v(xcol.xc0r6.n3)={vdd}
.ic v(xcol.xc0r7.n0)={vdd} v(xcol.xc0r7.n2)={vdd} v(xcol.xc0r7.n1)=0 v(xcol.xc0r7.n3)=0
.ic v(xc1r0.n0)={vdd} v(xc1r0.n2)={vdd} v(xc1r0.n1)=0 v(xc1r0.n3)=0
.ic v(xc1r1.n0)=0 v(xc1r1.n2)=0 v(xc1r1.n1)={vdd} v(xc1r1.n3)={vdd}
.ic v(xc1r2.n0)={vdd} v(xc1r2.n2)={vdd} v(xc1r2.n1)=0 v(xc1r2.n3)=0
.ic v(xc1r3.n0)=0 v(xc1r3.n2)=0 v(xc1r3.n1)={vdd} v(xc1r3.n3)={vdd}
.ic v(xc1r4.n0)={vdd} v(xc1r4.n2)={vdd} v(xc1r4.n1)=0 v(xc1r4.n3)=0
.ic v(xc1r5.n0)=0 v(xc1r5.n2)=0 v(xc1r5.n1)={vdd} v(xc1r5.n3)={vdd}
.ic v(xc1r6.n0)={vdd} v(xc1r6.n2)={vdd} v(xc1r6.n1)=0 v(xc1r6.n3)=0
.ic v(xc1r7.n0)=0 v(xc1r7.n2)=0 v(xc1r7.n1)={vdd} v(xc1r7.n3)={vdd}
.ic v(xrow14.n0)=0 v(xrow14.n2)=0 v(xrow14.n1)={vdd} v(xrow14.n3)={vdd}
.ic v(xrow15.n0)={vdd} v(xrow15.n2)={vdd} v(xrow15.n1)=0 v(xrow15.n3)=0
.ic v(xwrow14.n0)=0 v(xwrow14.n2)=0 v(xwrow14.n1)={vdd} v(xwrow14.n3)={vdd}
.ic v(xwrow15.n0)={vdd} v(xwrow15.n2)={vdd} v(xwrow15.n1)=0 v(xwrow15.n3)=0

* Start. The deck starts with uic as the sense bench does, because a false operating point
* can fire sae before the first edge. Every storage circuit is set here, the bitlines and
* the replica precharged and both write drivers idle; start_ok counts what must hold just
* before the first clock edge.
.ic v(xcol.xsa.q)=0 v(xcol.xsa.q_n)={vdd} v(xcol.xsa.set_n)={vdd} v(xcol.xsa.reset_n)={vdd} v(xcol.xsa.set)=0 v(xcol.xsa.reset)=0 v(xcol.xsa.drain_bl)={vdd} v(xcol.xsa.drain_blb)={vdd}
.ic v(xsa_o.q)=0 v(xsa_o.q_n)={vdd} v(xsa_o.set_n)={vdd} v(xsa_o.reset_n)={vdd} v(xsa_o.set)=0 v(xsa_o.reset)=0 v(xsa_o.drain_bl)={vdd} v(xsa_o.drain_blb)={vdd}
.ic v(xcol.bl0)={vdd} v(xcol.blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(xcol.sa_bl)={vdd} v(xcol.sa_blb)={vdd}
.ic v(xcol.wd_bl)={vdd} v(xcol.wd_blb)={vdd} v(wd_o)={vdd} v(wdb_o)={vdd}
.ic v(xrep.rbl)={vdd} v(xrep.rblb)={vdd} v(xrep.rseg)={vdd} v(xrep.rsegb)={vdd} v(xrep.det)=0 v(xrep.sae_n)={vdd} v(sae)=0
.ic v(xrep.k1)=0 v(xrep.k2)={vdd} v(xrep.k3)=0 v(xrep.clamp_x)={vdd} v(xrep.clamp_b)=0 v(clamp_n)={vdd}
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

.options klu bypass=1 acct
.save v(clk) v(rd) v(wr) v(rob) v(pre_n) v(wle) v(wen) v(ren) v(sae) v(clamp_n) v(cut1_n) v(cut0_n)
.save v(rwl14) v(rwl15) v(wwl14) v(wwl15) v(xrep.rrwl) v(xrep.rbl)
.save v(xcol.bl0) v(xcol.blb0) v(bl1) v(blb1) v(xcol.sa_bl) v(xcol.sa_blb) v(xcol.wd_bl) v(xcol.wd_blb)
.save v(xcol.xc0r7.n0) v(xcol.xc0r7.n2) v(xcol.xc0r7.n3) v(xc1r7.n0) v(xc1r7.n2) v(xc1r7.n3) v(din) v(dout)
* uic: see the start above
.tran 0.5n {start+7*period+0.2n} uic

.control
run
wrdata slice_rw.txt v(clk) v(rd) v(wr) v(rob) v(pre_n) v(wle) v(wen) v(sae) v(rwl14) v(rwl15) v(wwl14) v(wwl15) v(xrep.rbl) v(xcol.bl0) v(xcol.blb0) v(bl1) v(blb1) v(xcol.sa_bl) v(xcol.sa_blb) v(xcol.xc0r7.n0) v(xc1r7.n0) v(din) v(dout)
quit
.endc

* start: clock, sae, precharge and dout low, both bitline pairs precharged and both cells of
* row 7 at their start values, just before the first clock edge
.meas tran clk_start find v(clk) at={start-0.1n}
.meas tran sae_start find v(sae) at={start-0.1n}
.meas tran pre_start find v(pre_n) at={start-0.1n}
.meas tran dout_start find v(dout) at={start-0.1n}
.meas tran bl0_start find v(xcol.bl0) at={start-0.1n}
.meas tran blb0_start find v(xcol.blb0) at={start-0.1n}
.meas tran bl1_start find v(bl1) at={start-0.1n}
.meas tran blb1_start find v(blb1) at={start-0.1n}
.meas tran one_start find v(xcol.xc0r7.n0) at={start-0.1n}
.meas tran zero_start find v(xc1r7.n0) at={start-0.1n}
.meas tran start_ok param='(clk_start < 0.1 * vdd) + (sae_start < 0.1 * vdd) + (pre_start < 0.1 * vdd)
+ + (dout_start < 0.1 * vdd) + (bl0_start > 0.9 * vdd) + (blb0_start > 0.9 * vdd) + (bl1_start > 0.9 * vdd)
+ + (blb1_start > 0.9 * vdd) + (one_start > 0.9 * vdd) + (zero_start < 0.1 * vdd)'

* writes: each cell's two write nodes at the new value at the end of its write cycle
.meas tran w0_n2 find v(xcol.xc0r7.n2) at={start+2*period-0.3n}
.meas tran w0_n3 find v(xcol.xc0r7.n3) at={start+2*period-0.3n}
.meas tran w1_n2 find v(xc1r7.n2) at={start+3*period-0.3n}
.meas tran w1_n3 find v(xc1r7.n3) at={start+3*period-0.3n}
.meas tran writes_ok param='(w0_n2 < vdd / 2) * (w0_n3 > vdd / 2) + (w1_n2 > vdd / 2) * (w1_n3 < vdd / 2)'

* Reads: dout 0.3 ns before the next clock edge reads 1, 0, 1, 0, 1. A read counts only if it
* also toggled dout, so a read that does nothing is never taken for one that returned the
* level dout already held.
.meas tran q0 find v(dout) at={start+1*period-0.3n}
.meas tran q3 find v(dout) at={start+4*period-0.3n}
.meas tran q4 find v(dout) at={start+5*period-0.3n}
.meas tran q5 find v(dout) at={start+6*period-0.3n}
.meas tran q6 find v(dout) at={start+7*period-0.3n}
.meas tran fast_reads_ok param='(q0 > vdd / 2) * (q3 < vdd / 2) + (q3 < vdd / 2) * (q4 > vdd / 2)'
.meas tran robust_reads_ok param='(q4 > vdd / 2) * (q5 < vdd / 2) + (q5 < vdd / 2) * (q6 > vdd / 2)'

* sae already high when the clock falls, so the replica and not the clock ended each read
.meas tran sae_fall3 find v(sae) when v(clk)='vdd/2' fall=1 td={start+3*period}
.meas tran sae_fall4 find v(sae) when v(clk)='vdd/2' fall=1 td={start+4*period}
.meas tran sae_fall5 find v(sae) when v(clk)='vdd/2' fall=1 td={start+5*period}
.meas tran sae_fall6 find v(sae) when v(clk)='vdd/2' fall=1 td={start+6*period}
.meas tran fast_sae_in_time param='(sae_fall3 > vdd / 2) + (sae_fall4 > vdd / 2)'
.meas tran robust_sae_in_time param='(sae_fall5 > vdd / 2) + (sae_fall6 > vdd / 2)'

* Timing and split of each read. These find nothing when a read fails, so the bench lists
* them in may_fail, and a speed's figures stand only where its reads and sae are all in time.
.meas tran clk3 when v(clk)='vdd/2' rise=1 td={start+3*period-0.5n}
.meas tran clk4 when v(clk)='vdd/2' rise=1 td={start+4*period-0.5n}
.meas tran clk5 when v(clk)='vdd/2' rise=1 td={start+5*period-0.5n}
.meas tran clk6 when v(clk)='vdd/2' rise=1 td={start+6*period-0.5n}
.meas tran sae3 when v(sae)='vdd/2' rise=1 td={start+3*period}
.meas tran sae4 when v(sae)='vdd/2' rise=1 td={start+4*period}
.meas tran sae5 when v(sae)='vdd/2' rise=1 td={start+5*period}
.meas tran sae6 when v(sae)='vdd/2' rise=1 td={start+6*period}
.meas tran out3 when v(dout)='vdd/2' fall=1 td={start+3*period}
.meas tran out4 when v(dout)='vdd/2' rise=1 td={start+4*period}
.meas tran out5 when v(dout)='vdd/2' fall=1 td={start+5*period}
.meas tran out6 when v(dout)='vdd/2' rise=1 td={start+6*period}
.meas tran bl3 find v(xcol.sa_bl) when v(sae)='vdd/2' rise=1 td={start+3*period}
.meas tran blb3 find v(xcol.sa_blb) when v(sae)='vdd/2' rise=1 td={start+3*period}
.meas tran bl4 find v(xcol.sa_bl) when v(sae)='vdd/2' rise=1 td={start+4*period}
.meas tran blb4 find v(xcol.sa_blb) when v(sae)='vdd/2' rise=1 td={start+4*period}
.meas tran bl5 find v(xcol.sa_bl) when v(sae)='vdd/2' rise=1 td={start+5*period}
.meas tran blb5 find v(xcol.sa_blb) when v(sae)='vdd/2' rise=1 td={start+5*period}
.meas tran bl6 find v(xcol.sa_bl) when v(sae)='vdd/2' rise=1 td={start+6*period}
.meas tran blb6 find v(xcol.sa_blb) when v(sae)='vdd/2' rise=1 td={start+6*period}
.meas tran access_fast_ns param='max(out3 - clk3, out4 - clk4) * 1e9'
.meas tran access_robust_ns param='max(out5 - clk5, out6 - clk6) * 1e9'
.meas tran sae_fast_ns param='max(sae3 - clk3, sae4 - clk4) * 1e9'
.meas tran sae_robust_ns param='max(sae5 - clk5, sae6 - clk6) * 1e9'
.meas tran split_fast_mv param='min(blb3 - bl3, bl4 - blb4) * 1e3'
.meas tran split_robust_mv param='min(blb5 - bl5, bl6 - blb6) * 1e3'
.end
