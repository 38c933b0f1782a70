* model bench, column: bitline capacitance, cell read current and the sense amplifier's
* sae to dout, on the extracted column with the slice's other column as in the read path
* First 20 uA is drawn from each precharged bitline of column 0 to find its capacitance,
* then row 7 reads a 1 and row 6 a 0. The bench sets sae_src_ns, sae's source after the
* wordline's, so that sae follows the wordline by the development time it fitted, and
* cut_src_ns, which ends the wordline just after sae as cut_n does.

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

.param sae_src_ns=SAE_SRC_NS cut_src_ns=CUT_SRC_NS

vdd vdd 0 {vdd}
vss vss 0 0

* precharge off from 2.0 to 3.5 ns for the capacitance, then in the two read cycles from
* 7.6 and 13.6 ns
vpre pre_src 0 pwl(0 0 2e-09 0 2.1e-09 {vdd} 3.5e-09 {vdd} 3.6e-09 0 7.6e-09 0 7.7e-09 {vdd}
+ 1.1e-08 {vdd} 1.11e-08 0 1.36e-08 0 1.37e-08 {vdd} 1.7e-08 {vdd} 1.71e-08 0)
xb_pre pre_src vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_8
ical_bl xcol.bl0 0 pwl(0 0 2.4e-09 0 2.41e-09 20u 3.4e-09 20u 3.41e-09 0)
ical_blb xcol.blb0 0 pwl(0 0 2.4e-09 0 2.41e-09 20u 3.4e-09 20u 3.41e-09 0)

* read wordlines 7 (source at 8.3 ns) and 6 (14.3 ns), of the column's row 7 and 6
vrwl7 rwl7_src 0 pwl(0 0 8.3e-09 0 8.4e-09 {vdd} {8.3e-09 + cut_src_ns * 1e-9} {vdd}
+ {8.4e-09 + cut_src_ns * 1e-9} 0)
xb_rwl7 rwl7_src vss vss vdd vdd rwl14 sky130_fd_sc_hd__buf_8
vrwl6 rwl6_src 0 pwl(0 0 1.43e-08 0 1.44e-08 {vdd} {1.43e-08 + cut_src_ns * 1e-9} {vdd}
+ {1.44e-08 + cut_src_ns * 1e-9} 0)
xb_rwl6 rwl6_src vss vss vdd vdd rwl12 sky130_fd_sc_hd__buf_8

* sae from its own buffer, sae_src_ns after each wordline source, high for 2 ns
vsae sae_src 0 pwl(0 0 {8.3e-09 + sae_src_ns * 1e-9} 0 {8.4e-09 + sae_src_ns * 1e-9} {vdd}
+ {1.03e-08 + sae_src_ns * 1e-9} {vdd} {1.04e-08 + sae_src_ns * 1e-9} 0
+ {1.43e-08 + sae_src_ns * 1e-9} 0 {1.44e-08 + sae_src_ns * 1e-9} {vdd}
+ {1.63e-08 + sae_src_ns * 1e-9} {vdd} {1.64e-08 + sae_src_ns * 1e-9} 0)
xb_sae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_8

* column 0 selected for reading, no write; clamps off
xb_rcol1_n vdd vss vss vdd vdd rcol1_n sky130_fd_sc_hd__buf_8
xb_rcol0_n vss vss vss vdd vdd rcol0_n sky130_fd_sc_hd__buf_8
xb_wcol1 vss vss vss vdd vdd wcol1 sky130_fd_sc_hd__buf_8
xb_wcol0 vss vss vss vdd vdd wcol0 sky130_fd_sc_hd__buf_8
xb_wen vss vss vss vdd vdd wen sky130_fd_sc_hd__buf_8
xb_din vss vss vss vdd vdd din sky130_fd_sc_hd__buf_2
xb_clamp vdd vss vss vdd vdd clamp_n sky130_fd_sc_hd__buf_2

* slice 15, as in ilm_slice; the other wordlines stay low
xcol rwl14 rwl12 wl0 wl0 wl0 wl0 wl0 wl0
+ wl0 wl0 wl0 wl0 wl0 wl0 wl0 wl0
+ wl0 wl0 wl0 wl0 wl0 wl0 wl0 wl0
+ wl0 wl0 wl0 wl0 wl0 wl0 wl0 wl0
+ bl1 blb1 pre_n rcol1_n rcol0_n wcol1 wcol0 wen din sae clamp_n dout vdd vss ilm_column
vwl0 wl0 0 0
xc1r0 bl1 blb1 wl0 wl0 vdd vss ilm_dice
xc1r1 bl1 blb1 wl0 wl0 vdd vss ilm_dice
xc1r2 bl1 blb1 wl0 wl0 vdd vss ilm_dice
xc1r3 bl1 blb1 wl0 wl0 vdd vss ilm_dice
xc1r4 bl1 blb1 wl0 wl0 vdd vss ilm_dice
xc1r5 bl1 blb1 wl0 wl0 vdd vss ilm_dice
xc1r6 bl1 blb1 wl0 wl0 vdd vss ilm_dice
xc1r7 bl1 blb1 wl0 wl0 vdd vss ilm_dice
xpre1 bl1 blb1 pre_n vdd ilm_precharge
cl dout vss 10f
cw_bl1 bl1 vss {18f*wire}
cw_blb1 blb1 vss {18f*wire}

* the other 15 cells of each driven read wordline and its wire, as in the read-path deck
vrwl14_o rwl14 rwl14_o 0
xrow14 vdd vdd rwl14_o vss vdd vss ilm_dice
frwl14_o rwl14 0 vrwl14_o 14
vrwl12_o rwl12 rwl12_o 0
xrow12 vdd vdd rwl12_o vss vdd vss ilm_dice
frwl12_o rwl12 0 vrwl12_o 14
cw_rwl14 rwl14 vss {38f*wire}
cw_rwl12 rwl12 vss {38f*wire}

* the other 15 sense amplifiers on sae and the sae wire, as in the read-path deck
vsae_o sae sae_o 0
xsa_o0 vdd vdd sae_o clamp_n dout_o0 vdd vss ilm_sense
cl_o0 dout_o0 vss 10f
fsae_o sae 0 vsae_o 14
cw_sae sae vss {150f*wire}
cw_sae_cols sae vss {59f*wire}

* Start from uic: row 7 holds 1, row 6 holds 0, the other cells a checkerboard, the
* bitlines precharged and both sense amplifiers reset with dout low.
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
.ic v(xrow14.n0)={vdd} v(xrow14.n2)={vdd} v(xrow14.n1)=0 v(xrow14.n3)=0
.ic v(xrow12.n0)=0 v(xrow12.n2)=0 v(xrow12.n1)={vdd} v(xrow12.n3)={vdd}
.ic v(xcol.xsa_q)=0 v(xcol.xsa_q_n)={vdd} v(xcol.xsa_set_n)={vdd} v(xcol.xsa_reset_n)={vdd} v(xcol.xsa_set)=0 v(xcol.xsa_reset)=0 v(xcol.xsa_drain_bl)={vdd} v(xcol.xsa_drain_blb)={vdd}
.ic v(xsa_o0.q)=0 v(xsa_o0.q_n)={vdd} v(xsa_o0.set_n)={vdd} v(xsa_o0.reset_n)={vdd} v(xsa_o0.set)=0 v(xsa_o0.reset)=0 v(xsa_o0.drain_bl)={vdd} v(xsa_o0.drain_blb)={vdd}
.ic v(xcol.bl0)={vdd} v(xcol.blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(xcol.sa_bl)={vdd} v(xcol.sa_blb)={vdd}

.options bypass=1 acct
.save v(xcol.bl0) v(xcol.blb0) v(rwl14) v(rwl12) v(sae) v(xcol.xsa_q_n) v(dout) v(pre_n) v(xcol.xc0r7_n0) v(xcol.xc0r6_n0) v(xcol.sa_bl) v(xcol.sa_blb)
.tran 0.5n 1.75e-08 uic

* start: precharge on, sae and dout low, the bitlines precharged and both read cells holding
* their values, before the capacitance step
.meas tran pre_start find v(pre_n) at=1.9e-09
.meas tran sae_start find v(sae) at=1.9e-09
.meas tran dout_start find v(dout) at=1.9e-09
.meas tran bl_start find v(xcol.bl0) at=1.9e-09
.meas tran blb_start find v(xcol.blb0) at=1.9e-09
.meas tran one_start find v(xcol.xc0r7_n0) at=1.9e-09
.meas tran zero_start find v(xcol.xc0r6_n0) at=1.9e-09
.meas tran start_ok param='(pre_start < 0.1 * vdd) + (sae_start < 0.1 * vdd) + (dout_start < 0.1 * vdd) + (bl_start > 0.9 * vdd) + (blb_start > 0.9 * vdd) + (one_start > 0.9 * vdd) + (zero_start < 0.1 * vdd)'

* capacitance: 20 uA takes each bitline from 50 to 250 mV below vdd
.meas tran bl_c1 when v(xcol.bl0)='vdd - 0.05' fall=1 td=2.3e-09
.meas tran bl_c2 when v(xcol.bl0)='vdd - 0.25' fall=1 td=2.3e-09
.meas tran blb_c1 when v(xcol.blb0)='vdd - 0.05' fall=1 td=2.3e-09
.meas tran blb_c2 when v(xcol.blb0)='vdd - 0.25' fall=1 td=2.3e-09
.meas tran c_bl_ff param='20e-6 * (bl_c2 - bl_c1) / 0.2 * 1e15'
.meas tran c_blb_ff param='20e-6 * (blb_c2 - blb_c1) / 0.2 * 1e15'

* read current: each read's bitline from 50 to 150 mV below vdd, blb0 in the read of 1 and
* bl0 in the read of 0
.meas tran read1_t1 when v(xcol.blb0)='vdd - 0.05' fall=1 td=8e-09
.meas tran read1_t2 when v(xcol.blb0)='vdd - 0.15' fall=1 td=8e-09
.meas tran read0_t1 when v(xcol.bl0)='vdd - 0.05' fall=1 td=1.4e-08
.meas tran read0_t2 when v(xcol.bl0)='vdd - 0.15' fall=1 td=1.4e-08
.meas tran i_read1_ua param='c_blb_ff * 1e-15 * 0.1 / (read1_t2 - read1_t1) * 1e6'
.meas tran i_read0_ua param='c_bl_ff * 1e-15 * 0.1 / (read0_t2 - read0_t1) * 1e6'

* sae to the latch (q_n) and on to dout, all at vdd/2; the development time from the
* wordline, the lag of each source's buffer, and the split at sae for the record
.meas tran sae1 when v(sae)='vdd/2' rise=1 td=8e-09
.meas tran qn1 when v(xcol.xsa_q_n)='vdd/2' fall=1 td=8e-09
.meas tran dout1 when v(dout)='vdd/2' rise=1 td=8e-09
.meas tran sae0 when v(sae)='vdd/2' rise=1 td=1.4e-08
.meas tran qn0 when v(xcol.xsa_q_n)='vdd/2' rise=1 td=1.4e-08
.meas tran dout0 when v(dout)='vdd/2' fall=1 td=1.4e-08
.meas tran sense1_ns param='(qn1 - sae1) * 1e9'
.meas tran out1_ns param='(dout1 - qn1) * 1e9'
.meas tran sense0_ns param='(qn0 - sae0) * 1e9'
.meas tran out0_ns param='(dout0 - qn0) * 1e9'
.meas tran rwl1_edge when v(rwl14)='vdd/2' rise=1 td=8e-09
.meas tran rwl0_edge when v(rwl12)='vdd/2' rise=1 td=1.4e-08
.meas tran develop1_ns param='(sae1 - rwl1_edge) * 1e9'
.meas tran develop0_ns param='(sae0 - rwl0_edge) * 1e9'
.meas tran rwl_lag_ns param='(rwl1_edge - 8.35e-09) * 1e9'
.meas tran sae_lag_ns param='(sae1 - 8.35e-09) * 1e9 - sae_src_ns'
.meas tran bl_sae1 find v(xcol.sa_bl) when v(sae)='vdd/2' rise=1 td=8e-09
.meas tran blb_sae1 find v(xcol.sa_blb) when v(sae)='vdd/2' rise=1 td=8e-09
.meas tran bl_sae0 find v(xcol.sa_bl) when v(sae)='vdd/2' rise=1 td=1.4e-08
.meas tran blb_sae0 find v(xcol.sa_blb) when v(sae)='vdd/2' rise=1 td=1.4e-08
.meas tran split1_mv param='(bl_sae1 - blb_sae1) * 1e3'
.meas tran split0_mv param='(blb_sae0 - bl_sae0) * 1e3'
.end
