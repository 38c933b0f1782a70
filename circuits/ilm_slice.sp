* ilm_slice: one bit of the word, two columns sharing mux, write driver and sense amplifier
* Column 0 holds the even word (addr[0] = 0), column 1 the odd word.

.include ilm_dice.sp
.include ilm_precharge.sp
.include ilm_colmux.sp
.include ilm_wdriver.sp
.include ilm_sense.sp

.subckt ilm_slice rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen din sae dout vdd vss

* column 0
xc0r0 bl0 blb0 rwl0 wwl0 vdd vss ilm_dice
xc0r1 bl0 blb0 rwl1 wwl2 vdd vss ilm_dice
xc0r2 bl0 blb0 rwl2 wwl4 vdd vss ilm_dice
xc0r3 bl0 blb0 rwl3 wwl6 vdd vss ilm_dice
xc0r4 bl0 blb0 rwl4 wwl8 vdd vss ilm_dice
xc0r5 bl0 blb0 rwl5 wwl10 vdd vss ilm_dice
xc0r6 bl0 blb0 rwl6 wwl12 vdd vss ilm_dice
xc0r7 bl0 blb0 rwl7 wwl14 vdd vss ilm_dice
xpre0 bl0 blb0 pre_n vdd ilm_precharge
xmux0 bl0 blb0 sa_bl sa_blb wd_bl wd_blb rcol0_n wcol0 vdd vss ilm_colmux

* column 1
xc1r0 bl1 blb1 rwl0 wwl1 vdd vss ilm_dice
xc1r1 bl1 blb1 rwl1 wwl3 vdd vss ilm_dice
xc1r2 bl1 blb1 rwl2 wwl5 vdd vss ilm_dice
xc1r3 bl1 blb1 rwl3 wwl7 vdd vss ilm_dice
xc1r4 bl1 blb1 rwl4 wwl9 vdd vss ilm_dice
xc1r5 bl1 blb1 rwl5 wwl11 vdd vss ilm_dice
xc1r6 bl1 blb1 rwl6 wwl13 vdd vss ilm_dice
xc1r7 bl1 blb1 rwl7 wwl15 vdd vss ilm_dice
xpre1 bl1 blb1 pre_n vdd ilm_precharge
xmux1 bl1 blb1 sa_bl sa_blb wd_bl wd_blb rcol1_n wcol1 vdd vss ilm_colmux

* write driver and sense amplifier
xwd wd_bl wd_blb din wen vdd vss ilm_wdriver
xsa sa_bl sa_blb sae dout vdd vss ilm_sense

* estimated wire: 8 cells of 2.7 um plus 10 um to the periphery, 0.2 fF/um
cw_bl0 bl0 vss {6.5f*wire}
cw_blb0 blb0 vss {6.5f*wire}
cw_bl1 bl1 vss {6.5f*wire}
cw_blb1 blb1 vss {6.5f*wire}
cw_sa sa_bl vss {2f*wire}
cw_sab sa_blb vss {2f*wire}
cw_wd wd_bl vss {2f*wire}
cw_wdb wd_blb vss {2f*wire}

.ends ilm_slice
