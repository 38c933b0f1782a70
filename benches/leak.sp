* leak: hold leakage of one column
.include ../circuits/ilm_dice.sp
.include ../circuits/ilm_precharge.sp

* The column and its precharge run from their own supply, so the buffers'
* leakage stays out of the figure. Bitline leakage through the access devices
* comes in through the precharge and is counted.
vdd vdd 0 {vdd}
varray varray 0 {vdd}

* precharge on, every wordline off
vpre pre_in 0 0
vwl wl_in 0 0
xbuf_pre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xbuf_rwl0 wl_in 0 0 vdd vdd rwl0 sky130_fd_sc_hd__buf_4
xbuf_rwl1 wl_in 0 0 vdd vdd rwl1 sky130_fd_sc_hd__buf_4
xbuf_rwl2 wl_in 0 0 vdd vdd rwl2 sky130_fd_sc_hd__buf_4
xbuf_rwl3 wl_in 0 0 vdd vdd rwl3 sky130_fd_sc_hd__buf_4
xbuf_rwl4 wl_in 0 0 vdd vdd rwl4 sky130_fd_sc_hd__buf_4
xbuf_rwl5 wl_in 0 0 vdd vdd rwl5 sky130_fd_sc_hd__buf_4
xbuf_rwl6 wl_in 0 0 vdd vdd rwl6 sky130_fd_sc_hd__buf_4
xbuf_rwl7 wl_in 0 0 vdd vdd rwl7 sky130_fd_sc_hd__buf_4
xbuf_wwl0 wl_in 0 0 vdd vdd wwl0 sky130_fd_sc_hd__buf_4
xbuf_wwl1 wl_in 0 0 vdd vdd wwl1 sky130_fd_sc_hd__buf_4
xbuf_wwl2 wl_in 0 0 vdd vdd wwl2 sky130_fd_sc_hd__buf_4
xbuf_wwl3 wl_in 0 0 vdd vdd wwl3 sky130_fd_sc_hd__buf_4
xbuf_wwl4 wl_in 0 0 vdd vdd wwl4 sky130_fd_sc_hd__buf_4
xbuf_wwl5 wl_in 0 0 vdd vdd wwl5 sky130_fd_sc_hd__buf_4
xbuf_wwl6 wl_in 0 0 vdd vdd wwl6 sky130_fd_sc_hd__buf_4
xbuf_wwl7 wl_in 0 0 vdd vdd wwl7 sky130_fd_sc_hd__buf_4

* rest of each row: wire and the access gates of the other cells
.param rwl_load={36f*wire + 50f} wwl_load={36f*wire + 24f}
crwl0 rwl0 0 {rwl_load}
crwl1 rwl1 0 {rwl_load}
crwl2 rwl2 0 {rwl_load}
crwl3 rwl3 0 {rwl_load}
crwl4 rwl4 0 {rwl_load}
crwl5 rwl5 0 {rwl_load}
crwl6 rwl6 0 {rwl_load}
crwl7 rwl7 0 {rwl_load}
cwwl0 wwl0 0 {wwl_load}
cwwl1 wwl1 0 {wwl_load}
cwwl2 wwl2 0 {wwl_load}
cwwl3 wwl3 0 {wwl_load}
cwwl4 wwl4 0 {wwl_load}
cwwl5 wwl5 0 {wwl_load}
cwwl6 wwl6 0 {wwl_load}
cwwl7 wwl7 0 {wwl_load}

* column, checkerboard down the rows
xpre bl blb pre_n varray ilm_precharge
cbl bl 0 {5f*wire}
cblb blb 0 {5f*wire}
xrow0 bl blb rwl0 wwl0 varray 0 ilm_dice
xrow1 bl blb rwl1 wwl1 varray 0 ilm_dice
xrow2 bl blb rwl2 wwl2 varray 0 ilm_dice
xrow3 bl blb rwl3 wwl3 varray 0 ilm_dice
xrow4 bl blb rwl4 wwl4 varray 0 ilm_dice
xrow5 bl blb rwl5 wwl5 varray 0 ilm_dice
xrow6 bl blb rwl6 wwl6 varray 0 ilm_dice
xrow7 bl blb rwl7 wwl7 varray 0 ilm_dice

.ic v(xrow0.n0)=0 v(xrow0.n1)={vdd} v(xrow0.n2)=0 v(xrow0.n3)={vdd}
.ic v(xrow1.n0)={vdd} v(xrow1.n1)=0 v(xrow1.n2)={vdd} v(xrow1.n3)=0
.ic v(xrow2.n0)=0 v(xrow2.n1)={vdd} v(xrow2.n2)=0 v(xrow2.n3)={vdd}
.ic v(xrow3.n0)={vdd} v(xrow3.n1)=0 v(xrow3.n2)={vdd} v(xrow3.n3)=0
.ic v(xrow4.n0)=0 v(xrow4.n1)={vdd} v(xrow4.n2)=0 v(xrow4.n3)={vdd}
.ic v(xrow5.n0)={vdd} v(xrow5.n1)=0 v(xrow5.n2)={vdd} v(xrow5.n3)=0
.ic v(xrow6.n0)=0 v(xrow6.n1)={vdd} v(xrow6.n2)=0 v(xrow6.n3)={vdd}
.ic v(xrow7.n0)={vdd} v(xrow7.n1)=0 v(xrow7.n2)={vdd} v(xrow7.n3)=0

.save i(varray) v(pre_n)
.save v(xrow0.n0) v(xrow0.n1) v(xrow0.n2) v(xrow0.n3) v(xrow1.n0) v(xrow1.n1) v(xrow1.n2) v(xrow1.n3) v(xrow2.n0) v(xrow2.n1) v(xrow2.n2) v(xrow2.n3) v(xrow3.n0) v(xrow3.n1) v(xrow3.n2) v(xrow3.n3) v(xrow4.n0) v(xrow4.n1) v(xrow4.n2) v(xrow4.n3) v(xrow5.n0) v(xrow5.n1) v(xrow5.n2) v(xrow5.n3) v(xrow6.n0) v(xrow6.n1) v(xrow6.n2) v(xrow6.n3) v(xrow7.n0) v(xrow7.n1) v(xrow7.n2) v(xrow7.n3)
.options klu acct
.tran 10p 20n

* start: every node still at its stored value and precharge on when the average begins
.meas tran s00 find v(xrow0.n0) at=10n
.meas tran s01 find v(xrow0.n1) at=10n
.meas tran s02 find v(xrow0.n2) at=10n
.meas tran s03 find v(xrow0.n3) at=10n
.meas tran s10 find v(xrow1.n0) at=10n
.meas tran s11 find v(xrow1.n1) at=10n
.meas tran s12 find v(xrow1.n2) at=10n
.meas tran s13 find v(xrow1.n3) at=10n
.meas tran s20 find v(xrow2.n0) at=10n
.meas tran s21 find v(xrow2.n1) at=10n
.meas tran s22 find v(xrow2.n2) at=10n
.meas tran s23 find v(xrow2.n3) at=10n
.meas tran s30 find v(xrow3.n0) at=10n
.meas tran s31 find v(xrow3.n1) at=10n
.meas tran s32 find v(xrow3.n2) at=10n
.meas tran s33 find v(xrow3.n3) at=10n
.meas tran s40 find v(xrow4.n0) at=10n
.meas tran s41 find v(xrow4.n1) at=10n
.meas tran s42 find v(xrow4.n2) at=10n
.meas tran s43 find v(xrow4.n3) at=10n
.meas tran s50 find v(xrow5.n0) at=10n
.meas tran s51 find v(xrow5.n1) at=10n
.meas tran s52 find v(xrow5.n2) at=10n
.meas tran s53 find v(xrow5.n3) at=10n
.meas tran s60 find v(xrow6.n0) at=10n
.meas tran s61 find v(xrow6.n1) at=10n
.meas tran s62 find v(xrow6.n2) at=10n
.meas tran s63 find v(xrow6.n3) at=10n
.meas tran s70 find v(xrow7.n0) at=10n
.meas tran s71 find v(xrow7.n1) at=10n
.meas tran s72 find v(xrow7.n2) at=10n
.meas tran s73 find v(xrow7.n3) at=10n
.meas tran pre_start find v(pre_n) at=10n
.meas tran start_ok param='(s00 < 0.1 * vdd) + (s01 > 0.9 * vdd) + (s02 < 0.1 * vdd) + (s03 > 0.9 * vdd) + (s10 > 0.9 * vdd) + (s11 < 0.1 * vdd) + (s12 > 0.9 * vdd) + (s13 < 0.1 * vdd) + (s20 < 0.1 * vdd) + (s21 > 0.9 * vdd) + (s22 < 0.1 * vdd) + (s23 > 0.9 * vdd) + (s30 > 0.9 * vdd) + (s31 < 0.1 * vdd) + (s32 > 0.9 * vdd) + (s33 < 0.1 * vdd) + (s40 < 0.1 * vdd) + (s41 > 0.9 * vdd) + (s42 < 0.1 * vdd) + (s43 > 0.9 * vdd) + (s50 > 0.9 * vdd) + (s51 < 0.1 * vdd) + (s52 > 0.9 * vdd) + (s53 < 0.1 * vdd) + (s60 < 0.1 * vdd) + (s61 > 0.9 * vdd) + (s62 < 0.1 * vdd) + (s63 > 0.9 * vdd) + (s70 > 0.9 * vdd) + (s71 < 0.1 * vdd) + (s72 > 0.9 * vdd) + (s73 < 0.1 * vdd) + (pre_start < 0.1 * vdd)'

* settle for 10 ns, then average
.meas tran array_current avg i(varray) from=10n to=20n
.meas tran per_bit_na param='-array_current/8*1e9'
.end
