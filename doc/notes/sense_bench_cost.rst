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

Offset search period
--------------------

The offset search runs its seven decisions at the read cycles' period, 6 ns
with 4 ns high and 2 ns low, from 20 ns. A window 0.3 to 0.8 ns after each
clock fall moves acc by the decision's step. We tried to run the search at a
shorter period, with the three reads left exactly as they are, and kept the
6 ns period because neither attempt was cheaper or kept the offsets at
ss_cold.

In the nominal run of the 6 ns deck at ss_cold, with more nodes saved, sae
rises 2.79 ns after the clock edge. The precharge returns 0.72 ns after the
clock falls, sae falls 1.61 ns after it, and the input clamp ends 2.64 ns
after it. The next force starts 1.67 ns after the next
edge (0.98 ns at ff_hot), so the 2 ns low phase is already used up, and only
the high phase can be shortened.

The high phase has less slack than the 1.2 ns after sae suggests. At ss_cold
a decision within a few mV of the offset does not resolve by itself. It ends
when the precharge returns and lifts both inputs, about 2 ns after sae. In the
nominal run the decision at -4.0 mV changed dout 4.7 ns into its cycle, inside
the window, which applied 1.7 mV of the wrong sign instead of 2 mV of the right
one, and the search ended at -3.80 mV. With the window moved to after sae has
fallen, at 6 ns as well as at 5.5 ns, the same run ends at -7.45 mV. Seven of
the 30 samples at ss_cold in the CI run of 8b78472 sit more than 0.1 mV off the
0.5 mV grid, which shows the same thing.

Both attempts ran at 5.5 ns (3.5 ns high, 2 ns low), the reads' clock source
limited to three pulses and a second source in series for the search:

- A: window 1.8 ns after the clock fall, after sae has fallen at ss_cold.
- B: window 0.3 ns after the clock fall, as in the 6 ns deck.

The counts below are ngspice's own from `.options acct`, summed over the 30
samples of each corner (signoff sim of the sense bench, 30 samples at tt and
ss_cold for each deck, 25 December 2026, with the 6 ns figures from the CI run
of 8b78472). All come from the schematic blocks with the drawn column
extracted.

=======  ========  ==========  ==========  ========
Corner   Deck      iterations  timepoints  rejected
=======  ========  ==========  ==========  ========
tt       6 ns      406,759     104,411     28,457
tt       A 5.5 ns  408,689     104,408     28,289
tt       B 5.5 ns  405,430     103,996     28,504
ss_cold  6 ns      396,963     101,522     29,069
ss_cold  A 5.5 ns  399,211     102,077     29,232
ss_cold  B 5.5 ns  390,727     99,880      28,547
=======  ========  ==========  ==========  ========

Largest change of each figure against the same sample of the CI run, mV:

============================  =======  ==========  =======  ==========
Figure                        A at tt  A ss_cold   B at tt  B ss_cold
============================  =======  ==========  =======  ==========
split0, split1, input peak    0        0           0        0
offset                        +1.0     -4.0        +1.0     +6.8
margin0 and margin1           1.3      5.3         1.3      9.1
============================  =======  ==========  =======  ==========

The splits and the input peak came out to the printed digits, start_ok was 8
in all 120 runs, and every sample stayed in range. At tt the last 0.5 mV
decision flipped in 5 samples with A and 6 with B, which is within the usual
boundary change. At ss_cold both fail, since the offset depends on where the
window falls against those slow decisions. B also catches more of them inside
its window (19 of 30 samples off the grid). The nominal runs of A at the five
corners kept their splits and input peak, and the offset moved from -3.80 to
-7.45 mV at ss_cold and by one last decision at fs_cold.

The period is not where the cost is. A search cycle holds about 230 accepted
time points, nearly all on its events (the clock edges, the enable delay, the
replica and sae, the decision, the precharge's return, sae's fall and the
clamp). The last 0.5 ns of the high phase held about 5 of them, so a 5.5 ns
search saves about 1.6% at best (B at ss_cold). A's window, across the next
clock edge, cost about as much again.

The measurement tests now also run the deck's own search stimulus with an
ideal amplifier and check the binary search's answer, and check that the
offset and the range are read after the last decision. They take their times
from the deck, so they hold for any search period.

Not run: the samples at ff_hot, sf_hot and fs_cold, the nominal runs of B, any
period between 5.5 and 6 ns, the whole-macro benches and `make check`. A period
between the two would save under 1.6% and would still move the slow decisions
at ss_cold against the window. The offset's dependence on the window at
ss_cold is still open, and it reaches the margin rows as 4/3 of the offset.
