* ilm_replica: replica bitline, detector and sense-enable driver

.subckt ilm_replica ren rob pre_n rcol1_n rcol0_n sae clamp_n cut1_n cut0_n vdd vss

* replica wordline driver
xp_w1 rrwl_n ren vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_w1 rrwl_n ren vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_w2 rrwl rrwl_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_w2 rrwl rrwl_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* three cells' own tracks at 2.64 fF and 14 um on met3
cw_rwl rrwl vss {10.5f*wire}

* replica column: 3 cells pull rbl down and 5 more only load it, 2.7 cell loads a
* pulling cell. The loads are replica cells on a grounded wordline, so they hold
* no state of their own. The count set the fast split, 174 mV at sf_hot, the weakest corner,
* on the schematic column; the detector below trims it for the drawn one (see
* doc/notes/replica_length.rst)
xr0 rbl rblb rrwl vss vdd vss ilm_replica_cell
xr1 rbl rblb rrwl vss vdd vss ilm_replica_cell
xr2 rbl rblb rrwl vss vdd vss ilm_replica_cell
xr3 rbl rblb vss vss vdd vss ilm_replica_cell
xr4 rbl rblb vss vss vdd vss ilm_replica_cell
xr5 rbl rblb vss vss vdd vss ilm_replica_cell
xr6 rbl rblb vss vss vdd vss ilm_replica_cell
xr7 rbl rblb vss vss vdd vss ilm_replica_cell
xpre rbl rblb pre_n vdd ilm_precharge
* drawn as the array's bitline: bl0's extracted 19.4 fF
cw_rbl rbl vss {19.4f*wire}

* robust segment: eight more cell loads switched onto rbl
xs0 rseg rsegb vss vss vdd vss ilm_replica_cell
xs1 rseg rsegb vss vss vdd vss ilm_replica_cell
xs2 rseg rsegb vss vss vdd vss ilm_replica_cell
xs3 rseg rsegb vss vss vdd vss ilm_replica_cell
xs4 rseg rsegb vss vss vdd vss ilm_replica_cell
xs5 rseg rsegb vss vss vdd vss ilm_replica_cell
xs6 rseg rsegb vss vss vdd vss ilm_replica_cell
xs7 rseg rsegb vss vss vdd vss ilm_replica_cell
xpres rseg rsegb pre_n vdd ilm_precharge
cw_seg rseg vss {19.4f*wire}
xn_sw rbl rob rseg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_sw rbl rob_n rseg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_rb rob_n rob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_rb rob_n rob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detector, skewed high so it trips early on the falling rbl; its PMOS width trims the
* fast split: 3 um brought it from 205 to 179 mV at sf_hot with the drawn column (fourth
* attempt in doc/notes/replica_length.rst)
xp_det det rbl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_det det rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wordline cut of the addressed column only: its own buffer, so the eight read wordline
* drivers' NAND inputs (about 0.15 pF with the wire) stay off det and sae
xp_cs0 rcol0 rcol0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_cs0 rcol0 rcol0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_cs1 rcol1 rcol1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_cs1 rcol1 rcol1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_c0a cut0_x det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_c0b cut0_x rcol0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_c0a cut0_x det c0m vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_c0b c0m rcol0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_c0c cut0_b cut0_x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_c0c cut0_b cut0_x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_c0d cut0_n cut0_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn_c0d cut0_n cut0_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_c1a cut1_x det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_c1b cut1_x rcol1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_c1a cut1_x det c1m vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_c1b c1m rcol1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_c1c cut1_b cut1_x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_c1c cut1_b cut1_x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_c1d cut1_n cut1_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn_c1d cut1_n cut1_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sense-enable driver: 16 sense amplifiers, their 4 fF each of wiring in the drawn
* column and 12 fF between the slices. The last stage sets when sae crosses, so it trims
* the split with the replica: 7.5/3.75 um gives a fast split of 179 mV at sf_hot and
* 229 mV at tt in the access bench (doc/notes/supply_current.rst)
xp_s1 sae_n det vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_s1 sae_n det vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_s2 sae sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xn_s2 sae sae_n vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* Input-clamp one-shot for the 16 sense amplifiers (doc/notes/sense_kickback.rst):
* clamp_n is low from sae's fall for the delay of k1 to k3, about 0.35 ns at tt, and
* high while sae is high, so the clamps play no part in a decision. One here instead of
* one in each amplifier saves the 16 copies' internal nodes (doc/notes/supply_current.rst).
* k1 is minimum so that sae_n, which drives the sae stage, hardly sees it; k2 and
* k3 are long-channel for the pulse's length.
xp_k1 k1 sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_k1 k1 sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_k2 k2 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_k2 k2 k1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_k3 k3 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_k3 k3 k2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND of sae_n and the delayed sae, its stack 2 um so that it falls fast
xp_ka clamp_x sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_kb clamp_x k3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_ka clamp_x sae_n kmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_kb kmid k3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* driver of clamp_n: 32 clamp gates of 3 um, their wiring in the columns and the run
* across the array, about 0.25 pF. The NMOS turns the clamps on with sae's fall; the
* PMOS only has to turn them off before the next read.
xp_kc clamp_b clamp_x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_kc clamp_b clamp_x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_kd clamp_n clamp_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_kd clamp_n clamp_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends ilm_replica

* a DICE cell wired to hold 0 on n0, so it always discharges bl through
* the same access and pull-down devices as an array cell
.subckt ilm_replica_cell bl blb rwl wwl vdd vss
xp0 n0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0 n0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 n1 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 n2 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3 n3 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa0 bl rwl n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1 blb rwl n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2 bl wwl n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3 blb wwl n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ilm_replica_cell
