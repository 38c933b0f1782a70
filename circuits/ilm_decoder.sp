* ilm_decoder: row decoder and wordline drivers

.subckt ilm_decoder ra2 ra1 ra0 ra2_n ra1_n ra0_n wcol1 wcol0 wle
+ rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ vdd vss

* enable, inverted for the NOR gates
xp_en wle_n wle vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn_en wle_n wle vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_en wle_n vss {10f*wire}

* row lines, 100 um along the decoder from the sequencer
cw_ra2 ra2 vss {20f*wire}
cw_ra1 ra1 vss {20f*wire}
cw_ra0 ra0 vss {20f*wire}
cw_ra2_n ra2_n vss {20f*wire}
cw_ra1_n ra1_n vss {20f*wire}
cw_ra0_n ra0_n vss {20f*wire}

* column selects, inverted
xp_c0 wcol0_n wcol0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_c0 wcol0_n wcol0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_c1 wcol1_n wcol1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_c1 wcol1_n wcol1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* rows
xrow0 ra2_n ra1_n ra0_n wle_n wcol1_n wcol0_n rwl0 wwl1 wwl0 vdd vss ilm_decoder_row
xrow1 ra2_n ra1_n ra0 wle_n wcol1_n wcol0_n rwl1 wwl3 wwl2 vdd vss ilm_decoder_row
xrow2 ra2_n ra1 ra0_n wle_n wcol1_n wcol0_n rwl2 wwl5 wwl4 vdd vss ilm_decoder_row
xrow3 ra2_n ra1 ra0 wle_n wcol1_n wcol0_n rwl3 wwl7 wwl6 vdd vss ilm_decoder_row
xrow4 ra2 ra1_n ra0_n wle_n wcol1_n wcol0_n rwl4 wwl9 wwl8 vdd vss ilm_decoder_row
xrow5 ra2 ra1_n ra0 wle_n wcol1_n wcol0_n rwl5 wwl11 wwl10 vdd vss ilm_decoder_row
xrow6 ra2 ra1 ra0_n wle_n wcol1_n wcol0_n rwl6 wwl13 wwl12 vdd vss ilm_decoder_row
xrow7 ra2 ra1 ra0 wle_n wcol1_n wcol0_n rwl7 wwl15 wwl14 vdd vss ilm_decoder_row

.ends ilm_decoder

.subckt ilm_decoder_row pa pb pc wle_n wcol1_n wcol0_n rwl wwl1 wwl0 vdd vss

* row select NAND3, low when the row is addressed
xp_a sel_n pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_b sel_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_c sel_n pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_a sel_n pa s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn_b s1 pb s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn_c s2 pc vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* read wordline: NOR with the enable, then two inverters into about 61 fF
xp_r1 r1 wle_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp_r2 rsel sel_n r1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn_r1 rsel wle_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_r2 rsel sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_r3 rwl_n rsel vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_r3 rwl_n rsel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_r4 rwl rwl_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_r4 rwl rwl_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* write wordline 0: NOR3 with the enable and column select
xp_w0a w0a wle_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp_w0b w0b sel_n w0a vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp_w0c wsel0 wcol0_n w0b vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn_w0a wsel0 wle_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_w0b wsel0 sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_w0c wsel0 wcol0_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_w0d wwl0_n wsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_w0d wwl0_n wsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp_w0e wwl0 wwl0_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_w0e wwl0 wwl0_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* write wordline 1: NOR3 with the enable and column select
xp_w1a w1a wle_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp_w1b w1b sel_n w1a vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp_w1c wsel1 wcol1_n w1b vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn_w1a wsel1 wle_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_w1b wsel1 sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_w1c wsel1 wcol1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_w1d wwl1_n wsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_w1d wwl1_n wsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp_w1e wwl1 wwl1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_w1e wwl1 wwl1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ilm_decoder_row
