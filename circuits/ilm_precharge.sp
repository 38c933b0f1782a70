* ilm_precharge: bitline precharge and equalise

.subckt ilm_precharge bl blb pre_n vdd

* 1 um each: a full bitline swing takes 360 to 400 ps to restore at tt
xp_bl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equaliser, half size: only moves the residual difference
xp_eq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends ilm_precharge
