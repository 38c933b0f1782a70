* model bench, enable: clock pin to the wordline enable and to the replica launch
* ilm_ctrl drives its next stages, the decoder's enable input and the replica's wordline
* driver. No row is selected and sae is held low, so both enables stay up for the high phase.

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

vdd vdd 0 {vdd}
vss vss 0 0

* clock as in the read-path deck, first edge at 2 ns
vclk clk_src 0 pulse(0 {vdd} 2e-09 100p 100p 3.9e-09 6e-09)
xb_clk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_1

* a read, from the sequencer's buffers
xb_rd vdd vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
xb_wr vss vss vss vdd vdd wr sky130_fd_sc_hd__buf_2
xb_sae vss vss vss vdd vdd sae sky130_fd_sc_hd__buf_2

xctrl clk rd wr pre_n wle wen ren sae vdd vss ilm_ctrl

* loads: the decoder with no row selected, and the replica with its sae into a stand-in
xdec vss vss vss vss vss vss vdd vdd vss vss wle cut1_n cut0_n
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ vdd vss ilm_decoder
xrep ren vss pre_n vdd vdd sae_rep clamp_n cut1_n cut0_n vdd vss ilm_replica
cl_sae_rep sae_rep vss {75.4f*wire}
cw_pre_n pre_n vss {70.3f*wire}
cw_wen wen vss {47.3f*wire}
cw_clamp_n clamp_n vss {34.8f*wire}

.options bypass=1 acct
.save v(clk) v(wle) v(ren) v(pre_n) v(xrep.rbl)
.tran 0.5n 6e-09

* start: clock, both enables and precharge low, the replica bitline precharged
.meas tran clk_start find v(clk) at=1.9e-09
.meas tran wle_start find v(wle) at=1.9e-09
.meas tran ren_start find v(ren) at=1.9e-09
.meas tran pre_start find v(pre_n) at=1.9e-09
.meas tran rbl_start find v(xrep.rbl) at=1.9e-09
.meas tran start_ok param='(clk_start < 0.1 * vdd) + (wle_start < 0.1 * vdd) + (ren_start < 0.1 * vdd) + (pre_start < 0.1 * vdd) + (rbl_start > 0.9 * vdd)'

* clock pin to each enable, all at vdd/2
.meas tran clk_edge when v(clk)='vdd/2' rise=1
.meas tran wle_edge when v(wle)='vdd/2' rise=1
.meas tran ren_edge when v(ren)='vdd/2' rise=1
.meas tran enable_ns param='(wle_edge - clk_edge) * 1e9'
.meas tran launch_ns param='(ren_edge - clk_edge) * 1e9'
.end
