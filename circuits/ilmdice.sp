* ilmdice: 16-word by 16-bit DICE SRAM macro

.include ilm_sequencer.sp
.include ilm_ctrl.sp
.include ilm_decoder.sp
.include ilm_replica.sp
.include ilm_array.sp

.subckt ilmdice clk rst_n cs we robust a3 a2 a1 a0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ vdd vss

* sequencer and its output buffers
xseq clk rst_n cs we robust a3 a2 a1 a0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ ra2 ra1 ra0 ra2_n ra1_n ra0_n wcol1 wcol0 rcol1_n rcol0_n rd wr rob
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ vdd vss ilm_sequencer

* timing and decoding
xctrl clk rd wr pre_n wle wen ren sae vdd vss ilm_ctrl
xdec ra2 ra1 ra0 ra2_n ra1_n ra0_n rcol1_n rcol0_n wcol1 wcol0 wle cut1_n cut0_n
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ vdd vss ilm_decoder
xrep ren rob pre_n rcol1_n rcol0_n sae clamp_n cut1_n cut0_n vdd vss ilm_replica

* bits
xarr rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen sae clamp_n
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ vdd vss ilm_array

.ends ilmdice
