Simulator tolerance in the sense bench
======================================

Seen: at tt, without mismatch, the sense bench gave a fast split of 360 mV
(read 0) and 342 mV (read 1), while the access bench, on the same read path in
the whole macro, gave 293 mV. The bitline that should have stayed at the
precharge level read 1.73 V instead of 1.80 V at the sense enable.

Cause: ngspice lowers its truncation-error tolerance trtol from 7 to 1 for the
whole circuit when any XSPICE device is present, as in the whole-macro decks
with the sequencer's bridges, but the sense bench has none and ran at 7. With a
0.1 ns largest step, the steps at 7 were too coarse for the bitline discharge
and the sense enable's edge. Run at tt with `signoff sim` on copies of the
bench (schematic):

==============================  ===========  ===========  =============
Setting                         split0, mV   split1, mV   unheld bitline
==============================  ===========  ===========  =============
trtol 7, step 0.1 ns            359.6        342.3        1.732 V
trtol 1, step 0.1 ns            310.0        287.0        1.802 V
trtol 1, step 0.1 ns, no bypass 310.0        284.4        1.801 V
trtol 1, step 0.5 ns            310.1        287.0        1.802 V
==============================  ===========  ===========  =============

The same change the other way in the access bench (set xtrtol=7, which
overrides ngspice's lowering) moved its fast split from 293 to 233 mV, so 7 is
not a safe setting for either bench.

Fix: trtol=1 in signoff's options for every bench. The race, strike, leakage
and pair-charge benches moved by less than 0.1 % at tt (their steps are 10 ps
or their figures are slow), so only the sense bench's figures changed. Its
largest step is now 0.5 ns, which gives the same figures as 0.1 ns at trtol 1
and costs about the same time as the old setting. The margin rows fall by
about 50 mV with it; their figures in signoff/pending and the README come
from the run with the fix.
