* ilm_decoder: row decoder and wordline drivers

.subckt ilm_decoder ra2 ra1 ra0 ra2_n ra1_n ra0_n rcol1_n rcol0_n wcol1 wcol0 wle cut1_n cut0_n
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ vdd vss

* wire: 37 um on met4 from the sequencer, then up the decoder's 8 rows on met3 (0.187 fF/um)
cw_ra2 ra2 vss {15f*wire}
cw_ra1 ra1 vss {15f*wire}
cw_ra0 ra0 vss {15f*wire}
cw_ra2_n ra2_n vss {15f*wire}
cw_ra1_n ra1_n vss {15f*wire}
cw_ra0_n ra0_n vss {15f*wire}
cw_rcol1_n rcol1_n vss {12.6f*wire}
cw_rcol0_n rcol0_n vss {12.6f*wire}
cw_wcol1 wcol1 vss {4.3f*wire}
cw_wcol0 wcol0 vss {4.3f*wire}
* cut lines: 30 um on met4 from the replica, 36 um on met3 along the rows
cw_cut1_n cut1_n vss {13.4f*wire}
cw_cut0_n cut0_n vss {13.4f*wire}
* wle: 108 um on met4 from the control to the NAND4 column, 35 um up the rows
cw_wle wle vss {26.5f*wire}

* column selects, inverted
xp_c0 wcol0_n wcol0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_c0 wcol0_n wcol0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_c1 wcol1_n wcol1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_c1 wcol1_n wcol1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_wcol1_n wcol1_n vss {6.6f*wire}
cw_wcol0_n wcol0_n vss {6.6f*wire}

* rows
xrow0 ra2_n ra1_n ra0_n wle rcol1_n rcol0_n cut1_n cut0_n wcol1_n wcol0_n rwl1 rwl0 wwl1 wwl0 vdd vss ilm_decoder_row
xrow1 ra2_n ra1_n ra0 wle rcol1_n rcol0_n cut1_n cut0_n wcol1_n wcol0_n rwl3 rwl2 wwl3 wwl2 vdd vss ilm_decoder_row
xrow2 ra2_n ra1 ra0_n wle rcol1_n rcol0_n cut1_n cut0_n wcol1_n wcol0_n rwl5 rwl4 wwl5 wwl4 vdd vss ilm_decoder_row
xrow3 ra2_n ra1 ra0 wle rcol1_n rcol0_n cut1_n cut0_n wcol1_n wcol0_n rwl7 rwl6 wwl7 wwl6 vdd vss ilm_decoder_row
xrow4 ra2 ra1_n ra0_n wle rcol1_n rcol0_n cut1_n cut0_n wcol1_n wcol0_n rwl9 rwl8 wwl9 wwl8 vdd vss ilm_decoder_row
xrow5 ra2 ra1_n ra0 wle rcol1_n rcol0_n cut1_n cut0_n wcol1_n wcol0_n rwl11 rwl10 wwl11 wwl10 vdd vss ilm_decoder_row
xrow6 ra2 ra1 ra0_n wle rcol1_n rcol0_n cut1_n cut0_n wcol1_n wcol0_n rwl13 rwl12 wwl13 wwl12 vdd vss ilm_decoder_row
xrow7 ra2 ra1 ra0 wle rcol1_n rcol0_n cut1_n cut0_n wcol1_n wcol0_n rwl15 rwl14 wwl15 wwl14 vdd vss ilm_decoder_row

.ends ilm_decoder

.subckt ilm_decoder_row pa pb pc wle rcol1_n rcol0_n cut1_n cut0_n wcol1_n wcol0_n rwl1 rwl0 wwl1 wwl0 vdd vss

* row select NAND4 with the enable, low only while the addressed row is enabled, so wle
* switches eight gates and one row's sel_n instead of every wordline gate. wle sits next
* to the output: the address has discharged the stack below it before the enable arrives.
xp_a sel_n pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_b sel_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_c sel_n pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_e sel_n wle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_e sel_n wle s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=3.3
xn_a s1 pa s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.45 pd=3.3 ps=3.3
xn_b s2 pb s3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.45 pd=3.3 ps=3.3
xn_c s3 pc vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=3.3 ps=6.58

* read wordline 0: NOR2 with the column select, then a NAND2 with the replica's cut,
* which drops the wordline a few stages after sae instead of waiting for wle, into about
* 80 fF (16 cells and the track across 32). sel_n is the late input, so it sits next to the output.
xp_r0a r0a rcol0_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_r0b rsel0 sel_n r0a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_r0a rsel0 sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_r0b rsel0 rcol0_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_r0d rwl0_n rsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_r0e rwl0_n cut0_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_r0d rwl0_n rsel0 r0n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=3.3
xn_r0e r0n cut0_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=3.3 ps=6.58
xp_r0f rwl0 rwl0_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_r0f rwl0 rwl0_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* read wordline 1
xp_r1a r1a rcol1_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_r1b rsel1 sel_n r1a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_r1a rsel1 sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_r1b rsel1 rcol1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_r1d rwl1_n rsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_r1e rwl1_n cut1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_r1d rwl1_n rsel1 r1n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=3.3
xn_r1e r1n cut1_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=3.3 ps=6.58
xp_r1f rwl1 rwl1_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_r1f rwl1 rwl1_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* write wordline 0: NOR2 with the column select
xp_w0a w0a wcol0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_w0b wsel0 sel_n w0a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_w0a wsel0 sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_w0b wsel0 wcol0_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_w0d wwl0_n wsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_w0d wwl0_n wsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp_w0e wwl0 wwl0_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_w0e wwl0 wwl0_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* write wordline 1
xp_w1a w1a wcol1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_w1b wsel1 sel_n w1a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_w1a wsel1 sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_w1b wsel1 wcol1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_w1d wwl1_n wsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_w1d wwl1_n wsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp_w1e wwl1 wwl1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_w1e wwl1 wwl1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ilm_decoder_row
