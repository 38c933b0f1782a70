* ilm_slice: one bit of the word, two columns sharing mux, write driver and sense amplifier
* Column 0 holds the even word (addr[0] = 0), column 1 the odd word. Read wordline
* 2r + c opens row r of column c only.

.include ilm_dice.sp
.include ilm_precharge.sp
.include ilm_colmux.sp
.include ilm_wdriver.sp
.include ilm_sense.sp
.include ilm_column.sp

.subckt ilm_slice rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen din sae clamp_n dout vdd vss

* column 0 with the periphery, drawn
xcol rwl14 rwl12 rwl10 rwl8 rwl6 rwl4 rwl2 rwl0
+ wwl14 wwl12 wwl10 wwl8 wwl6 wwl4 wwl2 wwl0
+ rwl15 rwl13 rwl11 rwl9 rwl7 rwl5 rwl3 rwl1
+ wwl15 wwl13 wwl11 wwl9 wwl7 wwl5 wwl3 wwl1
+ bl1 blb1 pre_n rcol1_n rcol0_n wcol1 wcol0 wen din sae clamp_n dout vdd vss ilm_column

* column 1
xc1r0 bl1 blb1 rwl1 wwl1 vdd vss ilm_dice
xc1r1 bl1 blb1 rwl3 wwl3 vdd vss ilm_dice
xc1r2 bl1 blb1 rwl5 wwl5 vdd vss ilm_dice
xc1r3 bl1 blb1 rwl7 wwl7 vdd vss ilm_dice
xc1r4 bl1 blb1 rwl9 wwl9 vdd vss ilm_dice
xc1r5 bl1 blb1 rwl11 wwl11 vdd vss ilm_dice
xc1r6 bl1 blb1 rwl13 wwl13 vdd vss ilm_dice
xc1r7 bl1 blb1 rwl15 wwl15 vdd vss ilm_dice
xpre1 bl1 blb1 pre_n vdd ilm_precharge

* column 1's bitlines: the drawn bl0 and blb0 (19.41 and 18.86 fF extracted) less their mux
* contacts, which the drawn column holds for bl1 too, plus 3.2 and 2.0 um more on met3
cw_bl1 bl1 vss {19.2f*wire}
cw_blb1 blb1 vss {18.4f*wire}

.ends ilm_slice
