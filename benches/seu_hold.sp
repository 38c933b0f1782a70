* seu_hold: single-node strikes on a DICE column in hold
.include ../circuits/ilm_dice.sp
.include ../circuits/ilm_precharge.sp

vdd vdd 0 {vdd}

* strike: 0.31 pC triangle, 100 ps rise and fall
.param charge=0.31p edge=100p peak={charge/edge}
.param first=1n gap=2n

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

* column: cell xv<value>n<node> stores value and takes the strike at that node
xpre bl blb pre_n vdd ilm_precharge
cbl bl 0 {5f*wire}
cblb blb 0 {5f*wire}
xv0n0 bl blb rwl0 wwl0 vdd 0 ilm_dice
xv0n1 bl blb rwl1 wwl1 vdd 0 ilm_dice
xv0n2 bl blb rwl2 wwl2 vdd 0 ilm_dice
xv0n3 bl blb rwl3 wwl3 vdd 0 ilm_dice
xv1n0 bl blb rwl4 wwl4 vdd 0 ilm_dice
xv1n1 bl blb rwl5 wwl5 vdd 0 ilm_dice
xv1n2 bl blb rwl6 wwl6 vdd 0 ilm_dice
xv1n3 bl blb rwl7 wwl7 vdd 0 ilm_dice

.ic v(xv0n0.n0)=0 v(xv0n0.n1)={vdd} v(xv0n0.n2)=0 v(xv0n0.n3)={vdd}
.ic v(xv0n1.n0)=0 v(xv0n1.n1)={vdd} v(xv0n1.n2)=0 v(xv0n1.n3)={vdd}
.ic v(xv0n2.n0)=0 v(xv0n2.n1)={vdd} v(xv0n2.n2)=0 v(xv0n2.n3)={vdd}
.ic v(xv0n3.n0)=0 v(xv0n3.n1)={vdd} v(xv0n3.n2)=0 v(xv0n3.n3)={vdd}
.ic v(xv1n0.n0)={vdd} v(xv1n0.n1)=0 v(xv1n0.n2)={vdd} v(xv1n0.n3)=0
.ic v(xv1n1.n0)={vdd} v(xv1n1.n1)=0 v(xv1n1.n2)={vdd} v(xv1n1.n3)=0
.ic v(xv1n2.n0)={vdd} v(xv1n2.n1)=0 v(xv1n2.n2)={vdd} v(xv1n2.n3)=0
.ic v(xv1n3.n0)={vdd} v(xv1n3.n1)=0 v(xv1n3.n2)={vdd} v(xv1n3.n3)=0

* strikes, one cell every 2 ns: a node at 1 is pulled toward vss, a node at 0 pushed toward vdd
istrike_v0n0 vdd xv0n0.n0 pwl(0 0 {first+0*gap} 0 {first+0*gap+edge} {peak} {first+0*gap+2*edge} 0)
istrike_v0n1 xv0n1.n1 0 pwl(0 0 {first+1*gap} 0 {first+1*gap+edge} {peak} {first+1*gap+2*edge} 0)
istrike_v0n2 vdd xv0n2.n2 pwl(0 0 {first+2*gap} 0 {first+2*gap+edge} {peak} {first+2*gap+2*edge} 0)
istrike_v0n3 xv0n3.n3 0 pwl(0 0 {first+3*gap} 0 {first+3*gap+edge} {peak} {first+3*gap+2*edge} 0)
istrike_v1n0 xv1n0.n0 0 pwl(0 0 {first+4*gap} 0 {first+4*gap+edge} {peak} {first+4*gap+2*edge} 0)
istrike_v1n1 vdd xv1n1.n1 pwl(0 0 {first+5*gap} 0 {first+5*gap+edge} {peak} {first+5*gap+2*edge} 0)
istrike_v1n2 xv1n2.n2 0 pwl(0 0 {first+6*gap} 0 {first+6*gap+edge} {peak} {first+6*gap+2*edge} 0)
istrike_v1n3 vdd xv1n3.n3 pwl(0 0 {first+7*gap} 0 {first+7*gap+edge} {peak} {first+7*gap+2*edge} 0)

.save v(vdd) v(pre_n) v(bl) v(blb)
.save v(xv0n0.n0) v(xv0n0.n1) v(xv0n0.n2) v(xv0n0.n3)
.save v(xv0n1.n0) v(xv0n1.n1) v(xv0n1.n2) v(xv0n1.n3)
.save v(xv0n2.n0) v(xv0n2.n1) v(xv0n2.n2) v(xv0n2.n3)
.save v(xv0n3.n0) v(xv0n3.n1) v(xv0n3.n2) v(xv0n3.n3)
.save v(xv1n0.n0) v(xv1n0.n1) v(xv1n0.n2) v(xv1n0.n3)
.save v(xv1n1.n0) v(xv1n1.n1) v(xv1n1.n2) v(xv1n1.n3)
.save v(xv1n2.n0) v(xv1n2.n1) v(xv1n2.n2) v(xv1n2.n3)
.save v(xv1n3.n0) v(xv1n3.n1) v(xv1n3.n2) v(xv1n3.n3)

.options klu

* Each cell is judged 5 ns after its own strike ends and again at the end of
* the run, so a strike that upsets a neighbour through the bitlines is counted
* too. A node must be within a quarter of the supply of its rail, and a struck
* node that moved less than 1 V counts as a flip, so a strike that never
* landed cannot pass.
.control
tran 10p 21n

* the first cell of each stored value, for the datasheet's plot
wrdata seu_hold.txt v(xv0n0.n0) v(xv0n0.n1) v(xv0n0.n2) v(xv0n0.n3) v(xv1n0.n0) v(xv1n0.n1) v(xv1n0.n2) v(xv1n0.n3)

meas tran supply find v(vdd) at=0.5n > /dev/null
* start: every node at its stored value, precharge on and both bitlines high, just
* before the first strike
let start_ok = 0
foreach value 0 1
  foreach node 0 1 2 3
    foreach other 0 1 2 3
      let want = (($other + $value) % 2)
      let level = supply/2
      meas tran level find v(xv{$value}n{$node}.n{$other}) at=0.9n > /dev/null
      let start_ok = start_ok + want*(level gt 0.9*supply) + (1 - want)*(level lt 0.1*supply)
    end
  end
end
meas tran level find v(pre_n) at=0.9n > /dev/null
let start_ok = start_ok + (level lt 0.1*supply)
meas tran level find v(bl) at=0.9n > /dev/null
let start_ok = start_ok + (level gt 0.9*supply)
meas tran level find v(blb) at=0.9n > /dev/null
let start_ok = start_ok + (level gt 0.9*supply)

let flips = 0
let moved_min = 100
if supply lt 1
  let flips = 100
end

foreach value 0 1
  foreach node 0 1 2 3
    set cell = xv{$value}n{$node}
    let start = 1e-9 + 2e-9*(4*$value + $node)
    let stop = start + 1e-9
    let check = start + 5.2e-9
    let high = (($node + $value) % 2)

    let before = 0
    let lowest = 0
    let highest = 0
    meas tran before find v({$cell}.n{$node}) at=$&start > /dev/null
    meas tran lowest min v({$cell}.n{$node}) from=$&start to=$&stop > /dev/null
    meas tran highest max v({$cell}.n{$node}) from=$&start to=$&stop > /dev/null
    let moved = high*(before - lowest) + (1 - high)*(highest - before)
    if moved lt moved_min
      let moved_min = moved
    end
    let wrong = moved lt 1

    foreach other 0 1 2 3
      let want = (($other + $value) % 2)
      let level = supply/2
      meas tran level find v({$cell}.n{$other}) at=$&check > /dev/null
      let wrong = wrong + want*(level lt 0.75*supply) + (1 - want)*(level gt 0.25*supply)
      let level = supply/2
      meas tran level find v({$cell}.n{$other}) at=20.9n > /dev/null
      let wrong = wrong + want*(level lt 0.75*supply) + (1 - want)*(level gt 0.25*supply)
    end
    if wrong gt 0
      let flips = flips + 1
    end
  end
end

echo "start_ok = $&start_ok"
echo "moved_min_v = $&moved_min"
echo "flips = $&flips"
quit
.endc

.end
