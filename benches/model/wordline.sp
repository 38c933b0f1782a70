* model bench, wordline: wordline enable to the addressed read wordline (ilm_decoder)
* Row 7, column 1 selected. The read wordline carries its 16 cells and the estimated wire.

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

vdd vdd 0 {vdd}
vss vss 0 0

* wordline enable from a buffer the size of ilm_ctrl's last stage (6/3 um), at 2 ns for 4 ns
vwle wle_src 0 pwl(0 0 2e-09 0 2.1e-09 {vdd} 6e-09 {vdd} 6.1e-09 0)
xb_wle wle_src vss vss vdd vdd wle sky130_fd_sc_hd__buf_6

* row and column selects, settled before the enable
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
xb_cut_n vdd vss vss vdd vdd cut_n sky130_fd_sc_hd__buf_8

xdec ra2 ra1 ra0 ra2_n ra1_n ra0_n rcol1_n rcol0_n wcol1 wcol0 wle cut_n cut_n
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ vdd vss ilm_decoder

* 16 cells on rwl15, as in the read-path deck: one cell through vrwl15_o, and frwl15_o draws
* 15 times its current from the wordline as well
vrwl15_o rwl15 rwl15_o 0
xcell vdd vdd rwl15_o vss vdd vss ilm_dice
frwl15_o rwl15 0 vrwl15_o 15
cw_rwl15 rwl15 vss {42.5f*wire}
cw_rwl14 rwl14 vss {21.8f*wire}
.ic v(xcell.n0)={vdd} v(xcell.n2)={vdd} v(xcell.n1)=0 v(xcell.n3)=0

.options bypass=1 acct
.save v(wle) v(rwl15) v(xcell.n0) v(cut_n)
.tran 0.5n 6.5e-09

* start: enable and wordline low, cut_n high, the cell holding 1
.meas tran wle_start find v(wle) at=1.9e-09
.meas tran rwl_start find v(rwl15) at=1.9e-09
.meas tran cut_start find v(cut_n) at=1.9e-09
.meas tran cell_start find v(xcell.n0) at=1.9e-09
.meas tran start_ok param='(wle_start < 0.1 * vdd) + (rwl_start < 0.1 * vdd) + (cut_start > 0.9 * vdd) + (cell_start > 0.9 * vdd)'

* enable to wordline, both at vdd/2
.meas tran wle_edge when v(wle)='vdd/2' rise=1
.meas tran rwl_edge when v(rwl15)='vdd/2' rise=1
.meas tran wordline_ns param='(rwl_edge - wle_edge) * 1e9'
.end
