* model bench, replica: replica launch to sae in fast and robust mode (ilm_replica)
* One full read cycle, then a fast read and a robust read, each timed from ren rising to sae
* rising. sae carries the 16 sense amplifiers and their wiring, cut1_n the decoder's column-1 drivers.

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

vdd vdd 0 {vdd}
vss vss 0 0

* ilm_ctrl's outputs from kit buffers: precharge off 0.4 ns ahead of ren in each 6 ns cycle,
* ren high for 1.5 ns from 3.3, 9.3 and 15.3 ns, and robust from 14.4 ns
vpre pre_src 0 pulse(0 {vdd} 2.9e-09 100p 100p 2.4e-09 6e-09)
xb_pre pre_src vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_8
vren ren_src 0 pulse(0 {vdd} 3.3e-09 100p 100p 1.4e-09 6e-09)
xb_ren ren_src vss vss vdd vdd ren sky130_fd_sc_hd__buf_2
vrob rob_src 0 pwl(0 0 1.44e-08 0 1.45e-08 {vdd})
xb_rob rob_src vss vss vdd vdd rob sky130_fd_sc_hd__buf_2

xrep ren rob pre_n vss vdd sae clamp_n cut1_n cut0_n vdd vss ilm_replica

* cut_n's load, the decoder with no enable
xdec vss vss vss vss vss vss vdd vdd vss vss vss cut1_n cut0_n
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ vdd vss ilm_decoder

* the 16 sense amplifiers on sae, as in the replica bench: one through vsae_a, and fsae_a
* draws 15 times its current from sae as well
vsae_a sae sae_a 0
vclamp_a clamp_n clamp_a 0
xsa_a vdd vdd sae_a clamp_a dout_a vdd vss ilm_sense
cl_a dout_a vss 10f
fsae_a sae 0 vsae_a 15
fclamp_a clamp_n 0 vclamp_a 15

* estimated global wire, and sae's and clamp_n's wiring inside the 16 drawn columns
cw_pre_n pre_n vss {70.3f*wire}
cw_sae sae vss {12.4f*wire}
cw_sae_cols sae vss {63f*wire}
cw_clamp_n clamp_n vss {34.8f*wire}
cw_clamp_cols clamp_n vss {25f*wire}

* Start from uic: the replica's bitlines precharged, its load cells at the levels their
* wiring gives, sae low and the sense amplifier reset.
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

.options bypass=1 acct
.save v(ren) v(sae) v(rob) v(pre_n) v(xrep.rbl) v(xrep.rseg) v(cut1_n) v(cut0_n)
.tran 0.5n 1.75e-08 uic

* start: ren and sae low, precharge on, the replica bitline and its robust segment
* precharged, just before the first launch
.meas tran ren_start find v(ren) at=2.8e-09
.meas tran sae_start find v(sae) at=2.8e-09
.meas tran pre_start find v(pre_n) at=2.8e-09
.meas tran rbl_start find v(xrep.rbl) at=2.8e-09
.meas tran rseg_start find v(xrep.rseg) at=2.8e-09
.meas tran start_ok param='(ren_start < 0.1 * vdd) + (sae_start < 0.1 * vdd) + (pre_start < 0.1 * vdd) + (rbl_start > 0.9 * vdd) + (rseg_start > 0.9 * vdd)'

* ren to sae, both at vdd/2, in the fast read (9.3 ns) and the robust read (15.3 ns)
.meas tran ren_fast when v(ren)='vdd/2' rise=1 td=9e-09
.meas tran sae_fast when v(sae)='vdd/2' rise=1 td=9e-09
.meas tran ren_robust when v(ren)='vdd/2' rise=1 td=1.5e-08
.meas tran sae_robust when v(sae)='vdd/2' rise=1 td=1.5e-08
.meas tran replica_fast_ns param='(sae_fast - ren_fast) * 1e9'
.meas tran replica_robust_ns param='(sae_robust - ren_robust) * 1e9'
.end
