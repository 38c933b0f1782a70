* ilm_wdriver: cross-coupled write driver, one for each slice

.subckt ilm_wdriver wd_bl wd_blb din wen vdd vss

* data inverter
xp_inv din_n din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_inv din_n din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down stacks, 2 um: bitline plus mux in 0.3 ns at sf_hot
xn_en0 wd_bl wen s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
xn_d0 s0 din_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
xn_en1 wd_blb wen s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
xn_d1 s1 din vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58

* keepers, hold the high side at vdd against the cell
xp_k0 wd_bl wd_blb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_k1 wd_blb wd_bl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* idle pull-ups, minimum: hold both nodes at vdd while wen is low. wen falls only
* after the dummy write wordline is off, so they never lift a written bitline
* through an open wordline; minimum width keeps the fight at wen's rising edge short
xp_i0 wd_bl wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_i1 wd_blb wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ilm_wdriver
