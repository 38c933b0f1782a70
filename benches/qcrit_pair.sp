* qcrit_pair: threshold charge of a strike shared by n0 and n2
.include ../circuits/ilm_dice.sp
.include ../circuits/ilm_precharge.sp

vdd vdd 0 {vdd}

* total charge, split equally between the two nodes of the pair
.param charge=0.31p edge=100p start=1n
.param peak={charge/2/edge}

* precharge on, wordlines off
vpre pre_in 0 0
vwl wl_in 0 0
xbuf_pre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xbuf_rwl wl_in 0 0 vdd vdd rwl sky130_fd_sc_hd__buf_4
xbuf_wwl wl_in 0 0 vdd vdd wwl sky130_fd_sc_hd__buf_4
crwl rwl 0 {36f*wire + 50f}
cwwl wwl 0 {36f*wire + 24f}

xpre bl blb pre_n vdd ilm_precharge
cbl bl 0 {5f*wire}
cblb blb 0 {5f*wire}
xcell bl blb rwl wwl vdd 0 ilm_dice
.ic v(xcell.n0)={vdd} v(xcell.n1)=0 v(xcell.n2)={vdd} v(xcell.n3)=0

istrike_n0 xcell.n0 0 pwl(0 0 {start} 0 {start+edge} {peak} {start+2*edge} 0)
istrike_n2 xcell.n2 0 pwl(0 0 {start} 0 {start+edge} {peak} {start+2*edge} 0)

.save v(vdd) v(xcell.n0) v(xcell.n1) v(xcell.n2) v(xcell.n3)
.options klu

* A run counts as an upset when any node is more than a quarter of the
* supply off its rail 5 ns after the strike. The top of the bracket is
* doubled, at most four times, until it upsets the cell. Ten halvings then
* leave a bracket of 0.3 fC.
.control
let low = 0
let high = 0.31e-12
let upset = 0
let raises = 0
let halvings = 0
let start_ok = 100

repeat 15
  let go = (upset eq 0)*(raises lt 5) + (upset gt 0)*(halvings lt 10)
  if go gt 0
    if upset eq 0
      let charge = high
    else
      let charge = (low + high)/2
    end
    set charge = $&charge
    alterparam charge = $charge
    reset
    tran 10p 6.5n

    let supply = 0
    let n0 = 0
    let n1 = 0
    let n2 = 0
    let n3 = 0
    meas tran supply find v(vdd) at=0.5n > /dev/null
    meas tran n0 find v(xcell.n0) at=6.2n > /dev/null
    meas tran n1 find v(xcell.n1) at=6.2n > /dev/null
    meas tran n2 find v(xcell.n2) at=6.2n > /dev/null
    meas tran n3 find v(xcell.n3) at=6.2n > /dev/null
    let s0 = 0
    let s1 = 0
    let s2 = 0
    let s3 = 0
    meas tran s0 find v(xcell.n0) at=0.9n > /dev/null
    meas tran s1 find v(xcell.n1) at=0.9n > /dev/null
    meas tran s2 find v(xcell.n2) at=0.9n > /dev/null
    meas tran s3 find v(xcell.n3) at=0.9n > /dev/null
    let held = (s0 gt 0.9*supply) + (s2 gt 0.9*supply) + (s1 lt 0.1*supply) + (s3 lt 0.1*supply)
    set held = $&held
    let flipped = (supply lt 1) + (n0 lt 0.75*supply) + (n2 lt 0.75*supply) + (n1 gt 0.25*supply) + (n3 gt 0.25*supply)
    set flipped = $&flipped

    * results live in the run's own plot, so the bracket is kept in const
    destroy all
    let charge = $charge
    let flipped = $flipped
    let held = $held
    if held lt start_ok
      let start_ok = held
    end
    if upset eq 0
      if flipped gt 0
        let upset = 1
      else
        let low = high
        let high = 2*high
        let raises = raises + 1
      end
    else
      if flipped gt 0
        let high = charge
      else
        let low = charge
      end
      let halvings = halvings + 1
    end
  end
end

if upset gt 0
  let charge_fc = (low + high)/2*1e15
else
  echo "no upset up to $&low C"
  let charge_fc = low*1e15
end
echo "start_ok = $&start_ok"
echo "charge_fc = $&charge_fc"
quit
.endc

.end
