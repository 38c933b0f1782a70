* seu_read: single-node strikes on a cell during a read
.include ../circuits/ilm_dice.sp
.include ../circuits/ilm_precharge.sp

vdd vdd 0 {vdd}

* strike: 0.31 pC triangle, 100 ps rise and fall
.param charge=0.31p edge=100p peak={charge/edge}

* one read every 6 ns. A write opens the wordlines of its own column only, so no cell is
* half-selected and the other column's cells see no wordline.
.param first=1n gap=6n read_width=1n

* The control block sets lead so that each strike starts as its read wordline
* crosses half the supply, which is when a strike does the most harm. Until
* then it stays past the end of the probe run.
.param lead=2n

* precharge off for 3.4 ns of every cycle, so the bitlines float through each wordline pulse
vpre pre_in 0 pulse(0 {vdd} {first} {edge} {edge} 3.4n {gap})
xbuf_pre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2

* write wordlines stay off, one driver for all of them
vwwl wwl_in 0 0
xbuf_wwl wwl_in 0 0 vdd vdd wwl sky130_fd_sc_hd__buf_4

* read wordlines, one pulse each
vrwl_read_v0n0 rwl_in_read_v0n0 0 pwl(0 0 {first+0*gap+edge} 0 {first+0*gap+2*edge} {vdd} {first+0*gap+2*edge+read_width} {vdd} {first+0*gap+3*edge+read_width} 0)
vrwl_read_v0n1 rwl_in_read_v0n1 0 pwl(0 0 {first+1*gap+edge} 0 {first+1*gap+2*edge} {vdd} {first+1*gap+2*edge+read_width} {vdd} {first+1*gap+3*edge+read_width} 0)
vrwl_read_v0n2 rwl_in_read_v0n2 0 pwl(0 0 {first+2*gap+edge} 0 {first+2*gap+2*edge} {vdd} {first+2*gap+2*edge+read_width} {vdd} {first+2*gap+3*edge+read_width} 0)
vrwl_read_v0n3 rwl_in_read_v0n3 0 pwl(0 0 {first+3*gap+edge} 0 {first+3*gap+2*edge} {vdd} {first+3*gap+2*edge+read_width} {vdd} {first+3*gap+3*edge+read_width} 0)
vrwl_read_v1n0 rwl_in_read_v1n0 0 pwl(0 0 {first+4*gap+edge} 0 {first+4*gap+2*edge} {vdd} {first+4*gap+2*edge+read_width} {vdd} {first+4*gap+3*edge+read_width} 0)
vrwl_read_v1n1 rwl_in_read_v1n1 0 pwl(0 0 {first+5*gap+edge} 0 {first+5*gap+2*edge} {vdd} {first+5*gap+2*edge+read_width} {vdd} {first+5*gap+3*edge+read_width} 0)
vrwl_read_v1n2 rwl_in_read_v1n2 0 pwl(0 0 {first+6*gap+edge} 0 {first+6*gap+2*edge} {vdd} {first+6*gap+2*edge+read_width} {vdd} {first+6*gap+3*edge+read_width} 0)
vrwl_read_v1n3 rwl_in_read_v1n3 0 pwl(0 0 {first+7*gap+edge} 0 {first+7*gap+2*edge} {vdd} {first+7*gap+2*edge+read_width} {vdd} {first+7*gap+3*edge+read_width} 0)
xbuf_rwl_read_v0n0 rwl_in_read_v0n0 0 0 vdd vdd rwl_read_v0n0 sky130_fd_sc_hd__buf_8
xbuf_rwl_read_v0n1 rwl_in_read_v0n1 0 0 vdd vdd rwl_read_v0n1 sky130_fd_sc_hd__buf_8
xbuf_rwl_read_v0n2 rwl_in_read_v0n2 0 0 vdd vdd rwl_read_v0n2 sky130_fd_sc_hd__buf_8
xbuf_rwl_read_v0n3 rwl_in_read_v0n3 0 0 vdd vdd rwl_read_v0n3 sky130_fd_sc_hd__buf_8
xbuf_rwl_read_v1n0 rwl_in_read_v1n0 0 0 vdd vdd rwl_read_v1n0 sky130_fd_sc_hd__buf_8
xbuf_rwl_read_v1n1 rwl_in_read_v1n1 0 0 vdd vdd rwl_read_v1n1 sky130_fd_sc_hd__buf_8
xbuf_rwl_read_v1n2 rwl_in_read_v1n2 0 0 vdd vdd rwl_read_v1n2 sky130_fd_sc_hd__buf_8
xbuf_rwl_read_v1n3 rwl_in_read_v1n3 0 0 vdd vdd rwl_read_v1n3 sky130_fd_sc_hd__buf_8

* rest of each row: wire and the access gates of the other cells
.param rwl_load={36f*wire + 50f} wwl_load={36f*wire + 24f}
cwwl wwl 0 {8*wwl_load}
crwl_read_v0n0 rwl_read_v0n0 0 {rwl_load}
crwl_read_v0n1 rwl_read_v0n1 0 {rwl_load}
crwl_read_v0n2 rwl_read_v0n2 0 {rwl_load}
crwl_read_v0n3 rwl_read_v0n3 0 {rwl_load}
crwl_read_v1n0 rwl_read_v1n0 0 {rwl_load}
crwl_read_v1n1 rwl_read_v1n1 0 {rwl_load}
crwl_read_v1n2 rwl_read_v1n2 0 {rwl_load}
crwl_read_v1n3 rwl_read_v1n3 0 {rwl_load}

* column read: cell xread_v<value>n<node> stores value and takes the strike at that node
xpre_read bl_read blb_read pre_n vdd ilm_precharge
cbl_read bl_read 0 {6.5f*wire}
cblb_read blb_read 0 {6.5f*wire}
xread_v0n0 bl_read blb_read rwl_read_v0n0 wwl vdd 0 ilm_dice
xread_v0n1 bl_read blb_read rwl_read_v0n1 wwl vdd 0 ilm_dice
xread_v0n2 bl_read blb_read rwl_read_v0n2 wwl vdd 0 ilm_dice
xread_v0n3 bl_read blb_read rwl_read_v0n3 wwl vdd 0 ilm_dice
xread_v1n0 bl_read blb_read rwl_read_v1n0 wwl vdd 0 ilm_dice
xread_v1n1 bl_read blb_read rwl_read_v1n1 wwl vdd 0 ilm_dice
xread_v1n2 bl_read blb_read rwl_read_v1n2 wwl vdd 0 ilm_dice
xread_v1n3 bl_read blb_read rwl_read_v1n3 wwl vdd 0 ilm_dice


.ic v(xread_v0n0.n0)=0 v(xread_v0n0.n1)={vdd} v(xread_v0n0.n2)=0 v(xread_v0n0.n3)={vdd}
.ic v(xread_v0n1.n0)=0 v(xread_v0n1.n1)={vdd} v(xread_v0n1.n2)=0 v(xread_v0n1.n3)={vdd}
.ic v(xread_v0n2.n0)=0 v(xread_v0n2.n1)={vdd} v(xread_v0n2.n2)=0 v(xread_v0n2.n3)={vdd}
.ic v(xread_v0n3.n0)=0 v(xread_v0n3.n1)={vdd} v(xread_v0n3.n2)=0 v(xread_v0n3.n3)={vdd}
.ic v(xread_v1n0.n0)={vdd} v(xread_v1n0.n1)=0 v(xread_v1n0.n2)={vdd} v(xread_v1n0.n3)=0
.ic v(xread_v1n1.n0)={vdd} v(xread_v1n1.n1)=0 v(xread_v1n1.n2)={vdd} v(xread_v1n1.n3)=0
.ic v(xread_v1n2.n0)={vdd} v(xread_v1n2.n1)=0 v(xread_v1n2.n2)={vdd} v(xread_v1n2.n3)=0
.ic v(xread_v1n3.n0)={vdd} v(xread_v1n3.n1)=0 v(xread_v1n3.n2)={vdd} v(xread_v1n3.n3)=0

* strikes: a node at 1 is pulled toward vss, a node at 0 pushed toward vdd
istrike_read_v0n0 vdd xread_v0n0.n0 pwl(0 0 {first+0*gap+lead} 0 {first+0*gap+lead+edge} {peak} {first+0*gap+lead+2*edge} 0)
istrike_read_v0n1 xread_v0n1.n1 0 pwl(0 0 {first+1*gap+lead} 0 {first+1*gap+lead+edge} {peak} {first+1*gap+lead+2*edge} 0)
istrike_read_v0n2 vdd xread_v0n2.n2 pwl(0 0 {first+2*gap+lead} 0 {first+2*gap+lead+edge} {peak} {first+2*gap+lead+2*edge} 0)
istrike_read_v0n3 xread_v0n3.n3 0 pwl(0 0 {first+3*gap+lead} 0 {first+3*gap+lead+edge} {peak} {first+3*gap+lead+2*edge} 0)
istrike_read_v1n0 xread_v1n0.n0 0 pwl(0 0 {first+4*gap+lead} 0 {first+4*gap+lead+edge} {peak} {first+4*gap+lead+2*edge} 0)
istrike_read_v1n1 vdd xread_v1n1.n1 pwl(0 0 {first+5*gap+lead} 0 {first+5*gap+lead+edge} {peak} {first+5*gap+lead+2*edge} 0)
istrike_read_v1n2 xread_v1n2.n2 0 pwl(0 0 {first+6*gap+lead} 0 {first+6*gap+lead+edge} {peak} {first+6*gap+lead+2*edge} 0)
istrike_read_v1n3 vdd xread_v1n3.n3 pwl(0 0 {first+7*gap+lead} 0 {first+7*gap+lead+edge} {peak} {first+7*gap+lead+2*edge} 0)

.save v(vdd) v(pre_n) v(bl_read) v(blb_read)
.save v(rwl_read_v0n0) v(rwl_read_v0n1) v(rwl_read_v0n2) v(rwl_read_v0n3) v(rwl_read_v1n0) v(rwl_read_v1n1) v(rwl_read_v1n2) v(rwl_read_v1n3)
.save v(xread_v0n0.n0) v(xread_v0n0.n1) v(xread_v0n0.n2) v(xread_v0n0.n3)
.save v(xread_v0n1.n0) v(xread_v0n1.n1) v(xread_v0n1.n2) v(xread_v0n1.n3)
.save v(xread_v0n2.n0) v(xread_v0n2.n1) v(xread_v0n2.n2) v(xread_v0n2.n3)
.save v(xread_v0n3.n0) v(xread_v0n3.n1) v(xread_v0n3.n2) v(xread_v0n3.n3)
.save v(xread_v1n0.n0) v(xread_v1n0.n1) v(xread_v1n0.n2) v(xread_v1n0.n3)
.save v(xread_v1n1.n0) v(xread_v1n1.n1) v(xread_v1n1.n2) v(xread_v1n1.n3)
.save v(xread_v1n2.n0) v(xread_v1n2.n1) v(xread_v1n2.n2) v(xread_v1n2.n3)
.save v(xread_v1n3.n0) v(xread_v1n3.n1) v(xread_v1n3.n2) v(xread_v1n3.n3)

.options klu

* Each cell is judged 5 ns after its own strike ends and again at the end,
* because a strike drags its floating bitline below ground and so reaches the
* other cells of the column too. Its read wordline must be up by the end of
* the strike, with precharge off.
.control
tran 10p 1.8n
meas tran supply find v(vdd) at=0.5n > /dev/null
let middle = supply/2
let crossing = 0
meas tran crossing when v(rwl_read_v0n0)=$&middle rise=1 > /dev/null
let lead = crossing - 1e-9
set lead = $&lead
alterparam lead = $lead
reset

* vectors of the probe run stay in its own plot
tran 50p 49n
meas tran supply find v(vdd) at=0.5n > /dev/null
let lead = $lead

* start: every node of the eight cells at its stored value, precharge on and both bitlines
* high, just before the first read
let start_ok = 0
foreach value 0 1
  foreach node 0 1 2 3
    foreach other 0 1 2 3
      let want = (($other + $value) % 2)
      let level = supply/2
      meas tran level find v(xread_v{$value}n{$node}.n{$other}) at=0.9n > /dev/null
      let start_ok = start_ok + want*(level gt 0.9*supply) + (1 - want)*(level lt 0.1*supply)
    end
  end
end
meas tran level find v(pre_n) at=0.9n > /dev/null
let start_ok = start_ok + (level lt 0.1*supply)
meas tran level find v(bl_read) at=0.9n > /dev/null
let start_ok = start_ok + (level gt 0.9*supply)
meas tran level find v(blb_read) at=0.9n > /dev/null
let start_ok = start_ok + (level gt 0.9*supply)

let flips = 0
let moved_min = 100
if supply lt 1
  let flips = 100
end

let cycle = 0
  foreach value 0 1
    foreach node 0 1 2 3
      set cell = xread_v{$value}n{$node}
      set row = rwl_read_v{$value}n{$node}
      let start = 1e-9 + 6e-9*cycle + lead
      let strike_end = start + 0.2e-9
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

      let line = 0
      let released = 0
      meas tran line find v({$row}) at=$&strike_end > /dev/null
      meas tran released find v(pre_n) at=$&start > /dev/null
      let wrong = wrong + (line lt 0.9*supply) + (released lt 0.9*supply)

      foreach other 0 1 2 3
        let want = (($other + $value) % 2)
        let level = supply/2
        meas tran level find v({$cell}.n{$other}) at=$&check > /dev/null
        let wrong = wrong + want*(level lt 0.75*supply) + (1 - want)*(level gt 0.25*supply)
        let level = supply/2
        meas tran level find v({$cell}.n{$other}) at=48.9n > /dev/null
        let wrong = wrong + want*(level lt 0.75*supply) + (1 - want)*(level gt 0.25*supply)
      end
      if wrong gt 0
        let flips = flips + 1
      end
      let cycle = cycle + 1
    end
  end

echo "start_ok = $&start_ok"
echo "moved_min_v = $&moved_min"
echo "flips = $&flips"
quit
.endc

.end
