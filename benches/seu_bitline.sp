* seu_bitline: threshold charge of a strike on a bitline in hold
.include ../circuits/ilm_dice.sp
.include ../circuits/ilm_precharge.sp

vdd vdd 0 {vdd}

* strike on bl: triangle, 100 ps rise and fall, charge set by the search below
.param charge=0.1p edge=100p start=1n
istrike bl 0 pwl(0 0 {start} 0 {start+edge} {charge/edge} {start+2*edge} 0)

* hold: precharge on, every wordline off
vpre pre_in 0 0
vwl wl_in 0 0
xbuf_pre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xbuf_rwl wl_in 0 0 vdd vdd rwl sky130_fd_sc_hd__buf_4
xbuf_wwl wl_in 0 0 vdd vdd wwl sky130_fd_sc_hd__buf_4

* the eight rows' wordlines and the access gates of their other cells
crwl rwl 0 {8*(36f*wire + 25f)}
cwwl wwl 0 {8*(36f*wire + 25f)}

* one column of eight cells in a checkerboard, as in ilm_slice
xpre bl blb pre_n vdd ilm_precharge
cbl bl 0 {6.5f*wire}
cblb blb 0 {6.5f*wire}
xr0 bl blb rwl wwl vdd 0 ilm_dice
xr1 bl blb rwl wwl vdd 0 ilm_dice
xr2 bl blb rwl wwl vdd 0 ilm_dice
xr3 bl blb rwl wwl vdd 0 ilm_dice
xr4 bl blb rwl wwl vdd 0 ilm_dice
xr5 bl blb rwl wwl vdd 0 ilm_dice
xr6 bl blb rwl wwl vdd 0 ilm_dice
xr7 bl blb rwl wwl vdd 0 ilm_dice

* even rows hold 1 on n0 and n2, odd rows 0
.ic v(xr0.n0)={vdd} v(xr0.n2)={vdd} v(xr0.n1)=0 v(xr0.n3)=0
.ic v(xr1.n0)=0 v(xr1.n2)=0 v(xr1.n1)={vdd} v(xr1.n3)={vdd}
.ic v(xr2.n0)={vdd} v(xr2.n2)={vdd} v(xr2.n1)=0 v(xr2.n3)=0
.ic v(xr3.n0)=0 v(xr3.n2)=0 v(xr3.n1)={vdd} v(xr3.n3)={vdd}
.ic v(xr4.n0)={vdd} v(xr4.n2)={vdd} v(xr4.n1)=0 v(xr4.n3)=0
.ic v(xr5.n0)=0 v(xr5.n2)=0 v(xr5.n1)={vdd} v(xr5.n3)={vdd}
.ic v(xr6.n0)={vdd} v(xr6.n2)={vdd} v(xr6.n1)=0 v(xr6.n3)=0
.ic v(xr7.n0)=0 v(xr7.n2)=0 v(xr7.n1)={vdd} v(xr7.n3)={vdd}

.options klu

* Bisection on a log scale, twelve steps between 0.05 and 51.2 pC (0.2% resolution). A cell
* counts as flipped when any of its nodes is more than a quarter of the supply from its
* rail 4 ns after the strike. The charge at 0.05 pC must hold and at 51.2 pC must flip
* a cell, or the threshold is void. start_ok counts cells and lines at their start
* state just before the first strike.
.control
let low = 0.05e-12
let high = 51.2e-12
let flips_low = -1
let flips_high = -1
let start_ok = -1
let bl_min_high = 0
let probe = 0

while probe lt 14
  let charge = sqrt(low*high)
  if probe eq 0
    let charge = low
  end
  if probe eq 1
    let charge = high
  end
  alterparam charge = $&charge
  reset
  tran 10p 6n

  meas tran supply find v(vdd) at=0.9n > /dev/null
  let flips = 0
  let held = 0
  foreach row 0 1 2 3 4 5 6 7
    foreach node 0 1 2 3
      let want = (($row + $node + 1) % 2)
      let level = supply/2
      meas tran level find v(xr{$row}.n{$node}) at=0.9n > /dev/null
      let held = held + want*(level gt 0.9*supply) + (1 - want)*(level lt 0.1*supply)
    end
    let wrong = 0
    foreach node 0 1 2 3
      let want = (($row + $node + 1) % 2)
      let level = supply/2
      meas tran level find v(xr{$row}.n{$node}) at=5.2n > /dev/null
      let wrong = wrong + want*(level lt 0.75*supply) + (1 - want)*(level gt 0.25*supply)
    end
    if wrong gt 0
      let flips = flips + 1
    end
  end
  meas tran pre_level find v(pre_n) at=0.9n > /dev/null
  meas tran bl_level find v(bl) at=0.9n > /dev/null
  meas tran bl_min min v(bl) from=1n to=1.5n > /dev/null

  if probe eq 0
    let start_ok = held + (pre_level lt 0.1*supply) + (bl_level gt 0.9*supply)
    let flips_low = flips
  else
    if probe eq 1
      let flips_high = flips
      let bl_min_high = bl_min
    else
      if flips gt 0
        let high = charge
        let bl_min_high = bl_min
      else
        let low = charge
      end
    end
  end
  let probe = probe + 1
end

echo "start_ok = $&start_ok"
echo "flips_at_low = $&flips_low"
echo "flips_at_high = $&flips_high"
echo "bl_min_v = $&bl_min_high"
if flips_low eq 0
  if flips_high gt 0
    let charge_fc = high*1e15
    echo "charge_fc = $&charge_fc"
  end
end
quit
.endc

.end
