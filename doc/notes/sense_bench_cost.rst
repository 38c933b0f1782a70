Sense bench cost
================

Seen: the sense bench's 150 mismatch runs took 265 of CI's 460 run-minutes
(design review R19), and about 120 s a run at tt once the drawn column came
in (CI run of 83cf20b). Of a run's time, the seven cycles of the offset search
took about 70%, and every time step evaluated 2,156 kit MOSFETs, 555 of them
in the 15 idle sense amplifiers on sae and 360 in the 30 other cells of the
two read wordlines of row 7.

Cause: two parts of the deck cost more than they measure.

- The deck ran on past the last decision of the offset search into the
  next clock cycle (62 ns).
- The idle amplifiers and the row's other cells reach the measured read
  path only through the current they draw from sae and from the two read
  wordlines. The 15 amplifiers see the same inputs (both at vdd) and the
  same sae. A DICE cell's two read access gates see one high and one low
  storage node whatever the cell holds, so all 15 cells of a wordline load
  it alike.

Fix:

- The deck stops at 61.5 ns, after the last decision and before the clock
  edge that would start another cycle.
- One idle amplifier stands for the 15: it takes sae through a 0 V source,
  and a current-controlled current source draws 14 times that current from
  sae as well. In the same way one cell stands for the 15 others on each of
  rwl14 and rwl15. The load each line sees is the same nonlinear charge, at
  the same instant; what is lost is the mismatch between the idle copies,
  which reaches the measured amplifier only through sae's edge.

The search keeps its seven decisions, 32 mV down to 0.5 mV, over +-63.5 mV.
Six decisions over +-31.5 mV were tried first (10.6% fewer iterations at tt)
and failed: with the drawn column the offset at ss_cold has a mean of
-15.0 mV and a sigma of 8.9 mV over the 30 samples, and one sample ran past
-31 mV, which voids its margins (signoff sim of the sense bench, 30 samples
at each corner, 23 December 2026).

Runs at tt, nominal, with the replica after its fourth attempt
(doc/notes/replica_length.rst): `signoff sim` and ngspice on copies of its
run folders, `.options acct`, 23 December 2026. Times are ngspice's analysis
time, alone on the machine unless a note says otherwise; splits and offset
in mV:

===================================================  ==========  ==========  ======  ======  ======
Deck                                                 iterations  time        split0  split1  offset
===================================================  ==========  ==========  ======  ======  ======
seven decisions to 62.5 ns, all idle copies (before) 14,545      71.8 s      320.0   283.4   -4.5
six decisions to 55.5 ns, all idle copies (tried)    12,992      56.7 s      320.0   283.4   -4.5
six decisions, one idle copy each (tried)            13,073      39.3 s (a)  320.1   283.4   -5.5
seven decisions to 61.5 ns, one idle copy each       14,381      38.1 s      320.1   283.4   -5.5
===================================================  ==========  ==========  ======  ======  ======

(a) with two sense runs beside it. The deck as kept takes 47% less time a
run than before, for 1% fewer iterations: each time step evaluates 1,302
kit MOSFETs instead of 2,156. The time falls faster than the MOSFET count,
as it would if memory traffic (0.78 MB a MOSFET) bounds each step; that
reading was not measured. The offset sits at the boundary between -4.5 and
-5.5 mV, where the last 0.5 mV decision flips with any change of the time
steps: vntol 1e-5 or abstol 1e-11 alone moved it the same way.

Two mismatch samples at ss_cold, before and after the idle copies (six
decisions both), mV:

=========  ==============  ==============  ===============  =============
Sample     split0          split1          offset           input peak
=========  ==============  ==============  ===============  =============
1          348.8 / 348.8   287.9 / 287.1   -3.51 / -1.66    101.2 / 102.1
2          358.6 / 358.4   291.1 / 291.2   -16.58 / -16.50  96.6 / 97.3
=========  ==============  ==============  ===============  =============

In sample 1 the full deck decided 1 at -2.01 mV and again at -3.01 mV,
while the reduced deck decided 0 at -2.16 mV and 1 at -1.16 mV: near its
threshold this amplifier's decision at ss_cold carries about 1 mV of
history, which either deck can show. The margin rows take 4/3 of the
offset, so such a sample moves its margin by about 2 mV against margins of
250 mV and more.

Also tried, and not kept:

- Grounding the column extraction's small coupling capacitors (each node
  keeping its total capacitance). Grounding every coupling under 0.5 fF
  and under a tenth of either node's extracted capacitance cut the access
  run by about 18%, but moved the write driver's idle drop from 65.8 to
  50.7 mV and left the sense amplifier's nominal offset at the end of its
  range: the couplings on the two sides of a matched pair were grounded
  unequally. A gentler rule (couplings grounded smallest first, up to 5%
  of each node's capacitance) gained 9% and still moved the offset by one
  step and the idle drop by 6 mV. The extraction stays as Magic writes it.
- Looser simulator tolerances: trtol 2 or 3 cut the sense run's iterations
  by 21 and 31% but raised split0 by 6.5 and 4.7 mV (simulator_tolerance.rst
  keeps trtol 1 for that reason); vntol 1e-5 and abstol 1e-11 gained 1 to 2%.
