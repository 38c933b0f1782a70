* replica: how much later the replica fires sae in robust mode than in fast mode
* One full read cycle in fast mode, then a fast read and a robust read, each timed from the
* clock edge to sae. The replica, its control and the decoder's cut_n load are the macro's;
* sae carries the 16 sense amplifiers and their wiring. This is the short bench that the
* planted robust-switch fault is aimed at (a fault reruns its row at every corner).

.include ../circuits/ilm_ctrl.sp
.include ../circuits/ilm_decoder.sp
.include ../circuits/ilm_replica.sp
.include ../circuits/ilm_sense.sp

vdd vdd 0 {vdd}
vss vss 0 0

* clock: 4 ns high for the access, 2 ns low for precharge, first edge at 2 ns
vclk clk_src 0 pulse(0 {vdd} 2e-09 100p 100p 3.9e-09 6e-09)
xb_clk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_1

* sequencer outputs through their own kit buffers: a read of row 7, column 1 in every cycle,
* and robust taken at the third edge (14 ns), out 0.4 ns later as the sequencer's flops are
xb_ra2 vdd vss vss vdd vdd ra2 sky130_fd_sc_hd__buf_6
xb_ra1 vdd vss vss vdd vdd ra1 sky130_fd_sc_hd__buf_6
xb_ra0 vdd vss vss vdd vdd ra0 sky130_fd_sc_hd__buf_6
xb_ra2_n vss vss vss vdd vdd ra2_n sky130_fd_sc_hd__buf_6
xb_ra1_n vss vss vss vdd vdd ra1_n sky130_fd_sc_hd__buf_6
xb_ra0_n vss vss vss vdd vdd ra0_n sky130_fd_sc_hd__buf_6
xb_rcol1_n vss vss vss vdd vdd rcol1_n sky130_fd_sc_hd__buf_8
xb_rcol0_n vdd vss vss vdd vdd rcol0_n sky130_fd_sc_hd__buf_8
xb_wcol1 vss vss vss vdd vdd wcol1 sky130_fd_sc_hd__buf_8
xb_wcol0 vss vss vss vdd vdd wcol0 sky130_fd_sc_hd__buf_8
xb_rd vdd vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
xb_wr vss vss vss vdd vdd wr sky130_fd_sc_hd__buf_2
vrob rob_src 0 pwl(0 0 1.44e-08 0 1.45e-08 {vdd})
xb_rob rob_src vss vss vdd vdd rob sky130_fd_sc_hd__buf_2

* control, decoder and replica as in the macro
xctrl clk rd wr pre_n wle wen ren sae vdd vss ilm_ctrl
xdec ra2 ra1 ra0 ra2_n ra1_n ra0_n rcol1_n rcol0_n wcol1 wcol0 wle cut1_n cut0_n
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ vdd vss ilm_decoder
xrep ren rob pre_n rcol1_n rcol0_n sae clamp_n cut1_n cut0_n vdd vss ilm_replica

* the 16 sense amplifiers on sae, inputs at the precharged level. They see the same inputs
* and the same sae, so one stands for all: it takes its sae through vsae_a, and fsae_a draws
* 15 times that current from sae as well (doc/notes/sense_bench_cost.rst).
vsae_a sae sae_a 0
vclamp_a clamp_n clamp_a 0
xsa_a vdd vdd sae_a clamp_a dout_a vdd vss ilm_sense
cl_a dout_a vss 10f
fsae_a sae 0 vsae_a 15
fclamp_a clamp_n 0 vclamp_a 15

* estimated global wire, as in ilm_array, and sae's and clamp_n's wiring inside the 16
* drawn columns (3.9 fF and 1.6 fF each in the column's extraction)
cw_rwl14 rwl14 vss {21.8f*wire}
cw_rwl15 rwl15 vss {42.5f*wire}
cw_pre_n pre_n vss {70.3f*wire}
cw_wen wen vss {47.3f*wire}
cw_sae sae vss {12.4f*wire}
cw_sae_cols sae vss {63f*wire}
cw_clamp_n clamp_n vss {34.8f*wire}
cw_clamp_cols clamp_n vss {25f*wire}

* Start. Every storage circuit is set: the replica's bitlines precharged, its load cells at
* the levels their wiring gives, sae low and the sense amplifier reset.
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
.ic v(xsa_a.q)=0 v(xsa_a.q_n)={vdd} v(xsa_a.set_n)={vdd} v(xsa_a.reset_n)={vdd} v(xsa_a.set)=0 v(xsa_a.reset)=0 v(xsa_a.drain_bl)={vdd} v(xsa_a.drain_blb)={vdd}

.options klu bypass=1 acct
.save v(clk) v(sae) v(rob) v(pre_n) v(ren) v(xrep.rbl) v(xrep.rseg) v(cut1_n) v(cut0_n)
* uic: see the start above
.tran 0.5n 1.95e-08 uic

* start: clock and sae low, precharge on, the replica bitline and its robust segment
* precharged, just before the first clock edge
.meas tran clk_start find v(clk) at=1.9e-09
.meas tran sae_start find v(sae) at=1.9e-09
.meas tran pre_start find v(pre_n) at=1.9e-09
.meas tran rbl_start find v(xrep.rbl) at=1.9e-09
.meas tran rseg_start find v(xrep.rseg) at=1.9e-09
.meas tran start_ok param='(clk_start < 0.1 * vdd) + (sae_start < 0.1 * vdd) + (pre_start < 0.1 * vdd) + (rbl_start > 0.9 * vdd) + (rseg_start > 0.9 * vdd)'

* clock edge to sae, both at vdd/2, in the fast read (edge at 8 ns) and the robust read (14 ns)
.meas tran clk_fast when v(clk)='vdd/2' rise=1 td=7.5e-09
.meas tran sae_fast when v(sae)='vdd/2' rise=1 td=7.5e-09
.meas tran clk_robust when v(clk)='vdd/2' rise=1 td=1.35e-08
.meas tran sae_robust when v(sae)='vdd/2' rise=1 td=1.35e-08
.meas tran fast_ps param='(sae_fast - clk_fast) * 1e12'
.meas tran robust_ps param='(sae_robust - clk_robust) * 1e12'
.meas tran robust_extra_ps param='robust_ps - fast_ps'
.end
