* ilm_column: one drawn column of a bit slice. Eight DICE cells on bl0/blb0 with their
* precharge and mux leg, the slice's write driver and sense amplifier, and the other
* column's mux leg, whose bitlines (bl1, blb1) come in from the neighbouring column.
* Each row carries four wordline tracks: this column's rwl and wwl, which its cell
* connects, and the other column's (rwlx, wwlx), which only pass over it.
* No wire capacitors here: layout/ilm_column.tcl draws the column and signoff's
* extraction supplies its wiring.

.subckt ilm_column rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwlx7 rwlx6 rwlx5 rwlx4 rwlx3 rwlx2 rwlx1 rwlx0
+ wwlx7 wwlx6 wwlx5 wwlx4 wwlx3 wwlx2 wwlx1 wwlx0
+ bl1 blb1 pre_n rcol1_n rcol0_n wcol1 wcol0 wen din sae clamp_n dout vdd vss

* cells, row 0 nearest the periphery
xc0r0 bl0 blb0 rwl0 wwl0 vdd vss ilm_dice
xc0r1 bl0 blb0 rwl1 wwl1 vdd vss ilm_dice
xc0r2 bl0 blb0 rwl2 wwl2 vdd vss ilm_dice
xc0r3 bl0 blb0 rwl3 wwl3 vdd vss ilm_dice
xc0r4 bl0 blb0 rwl4 wwl4 vdd vss ilm_dice
xc0r5 bl0 blb0 rwl5 wwl5 vdd vss ilm_dice
xc0r6 bl0 blb0 rwl6 wwl6 vdd vss ilm_dice
xc0r7 bl0 blb0 rwl7 wwl7 vdd vss ilm_dice

* precharge and this column's mux leg
xpre0 bl0 blb0 pre_n vdd ilm_precharge
xmux0 bl0 blb0 sa_bl sa_blb wd_bl wd_blb rcol0_n wcol0 vdd vss ilm_colmux

* the other column's mux leg
xmux1 bl1 blb1 sa_bl sa_blb wd_bl wd_blb rcol1_n wcol1 vdd vss ilm_colmux

* write driver and sense amplifier of the slice
xwd wd_bl wd_blb din wen vdd vss ilm_wdriver
xsa sa_bl sa_blb sae clamp_n dout vdd vss ilm_sense

.ends ilm_column
