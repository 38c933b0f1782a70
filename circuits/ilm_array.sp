* ilm_array: 16 bit slices, 8 rows of 32 columns, with the estimated global wires

.include ilm_slice.sp

.subckt ilm_array rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen sae clamp_n
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ vdd vss

* slices, bit 0 nearest the decoder
xs0 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w0 sae clamp_n dout0 vdd vss ilm_slice
xs1 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w1 sae clamp_n dout1 vdd vss ilm_slice
xs2 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w2 sae clamp_n dout2 vdd vss ilm_slice
xs3 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w3 sae clamp_n dout3 vdd vss ilm_slice
xs4 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w4 sae clamp_n dout4 vdd vss ilm_slice
xs5 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w5 sae clamp_n dout5 vdd vss ilm_slice
xs6 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w6 sae clamp_n dout6 vdd vss ilm_slice
xs7 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w7 sae clamp_n dout7 vdd vss ilm_slice
xs8 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w8 sae clamp_n dout8 vdd vss ilm_slice
xs9 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w9 sae clamp_n dout9 vdd vss ilm_slice
xs10 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w10 sae clamp_n dout10 vdd vss ilm_slice
xs11 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w11 sae clamp_n dout11 vdd vss ilm_slice
xs12 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w12 sae clamp_n dout12 vdd vss ilm_slice
xs13 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w13 sae clamp_n dout13 vdd vss ilm_slice
xs14 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w14 sae clamp_n dout14 vdd vss ilm_slice
xs15 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pre_n rcol1_n rcol0_n wcol1 wcol0 wen w15 sae clamp_n dout15 vdd vss ilm_slice

* Estimated wire beyond the 16 drawn columns, from the floorplan in the README: each
* length times the drawn column's extracted fF per um on the same metal.

* wordlines: an even wordline passes over column 1 (16 cells at 1.35 fF, extracted rwlx),
* an odd one is column 1's own track (16 cells at 2.64 fF, extracted rwl), 1 um to the driver
cw_rwl0 rwl0 vss {21.8f*wire}
cw_rwl1 rwl1 vss {42.5f*wire}
cw_rwl2 rwl2 vss {21.8f*wire}
cw_rwl3 rwl3 vss {42.5f*wire}
cw_rwl4 rwl4 vss {21.8f*wire}
cw_rwl5 rwl5 vss {42.5f*wire}
cw_rwl6 rwl6 vss {21.8f*wire}
cw_rwl7 rwl7 vss {42.5f*wire}
cw_rwl8 rwl8 vss {21.8f*wire}
cw_rwl9 rwl9 vss {42.5f*wire}
cw_rwl10 rwl10 vss {21.8f*wire}
cw_rwl11 rwl11 vss {42.5f*wire}
cw_rwl12 rwl12 vss {21.8f*wire}
cw_rwl13 rwl13 vss {42.5f*wire}
cw_rwl14 rwl14 vss {21.8f*wire}
cw_rwl15 rwl15 vss {42.5f*wire}
cw_wwl0 wwl0 vss {21.9f*wire}
cw_wwl1 wwl1 vss {44.4f*wire}
cw_wwl2 wwl2 vss {21.9f*wire}
cw_wwl3 wwl3 vss {44.4f*wire}
cw_wwl4 wwl4 vss {21.9f*wire}
cw_wwl5 wwl5 vss {44.4f*wire}
cw_wwl6 wwl6 vss {21.9f*wire}
cw_wwl7 wwl7 vss {44.4f*wire}
cw_wwl8 wwl8 vss {21.9f*wire}
cw_wwl9 wwl9 vss {44.4f*wire}
cw_wwl10 wwl10 vss {21.9f*wire}
cw_wwl11 wwl11 vss {44.4f*wire}
cw_wwl12 wwl12 vss {21.9f*wire}
cw_wwl13 wwl13 vss {44.4f*wire}
cw_wwl14 wwl14 vss {21.9f*wire}
cw_wwl15 wwl15 vss {44.4f*wire}

* lines along the array on met4 at 0.170 fF/um, 0.2 fF a via stack down to each slice
* pre_n: 14 um from the control, 245 along the array, 26 to the replica, and column 1's 16
* precharge gate bars at 0.83 fF
cw_pre_n pre_n vss {70.3f*wire}
* read mux selects: 84 um from the sequencer and 245 along the array
cw_rcol1_n rcol1_n vss {59.2f*wire}
cw_rcol0_n rcol0_n vss {59.2f*wire}
* write selects: 84 um from the sequencer and 245 along the array
cw_wcol1 wcol1 vss {59.2f*wire}
cw_wcol0 wcol0 vss {59.2f*wire}
* wen: 14 um from the control and 245 along the array
cw_wen wen vss {47.3f*wire}
* sae and clamp_n continue the amplifier's own met2 tracks (0.164 fF/um): sae 39 um from
* the replica and 15 gaps of 2.44 um between slices, clamp_n 43 um and 15 gaps of 11.26 um
cw_sae sae vss {12.4f*wire}
cw_clamp_n clamp_n vss {34.8f*wire}

* write data from the sequencer: 92 um to slice 0, then 15.3 um a slice, on met4
cw_w0 w0 vss {15.8f*wire}
cw_w1 w1 vss {18.4f*wire}
cw_w2 w2 vss {21.0f*wire}
cw_w3 w3 vss {23.6f*wire}
cw_w4 w4 vss {26.2f*wire}
cw_w5 w5 vss {28.8f*wire}
cw_w6 w6 vss {31.4f*wire}
cw_w7 w7 vss {34.0f*wire}
cw_w8 w8 vss {36.6f*wire}
cw_w9 w9 vss {39.2f*wire}
cw_w10 w10 vss {41.9f*wire}
cw_w11 w11 vss {44.5f*wire}
cw_w12 w12 vss {47.1f*wire}
cw_w13 w13 vss {49.7f*wire}
cw_w14 w14 vss {52.3f*wire}
cw_w15 w15 vss {54.9f*wire}

.ends ilm_array
