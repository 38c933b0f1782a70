Replica pull-down count
=======================

The fast split is set by how many replica cells pull the replica bitline and
by how many cell loads that bitline carries. The design review's aim (R2) is a
fast split of 130 mV or more at every corner and under 200 mV at the weakest,
so that robust mode timed as fast mode fails split_robust (200 mV or more) and
a broken robust-segment switch cannot pass.

First attempt, in the read-path bring-up deck (schematic, no mismatch, mV):

==========  =====  =======  ======  ======  =======
Cells       tt     ss_cold  sf_hot  ff_hot  fs_cold
==========  =====  =======  ======  ======  =======
4 of 8      95     -        -       -       -
3 of 8      196    177      101     83      273
2 of 8      325    305      198     125     330
==========  =====  =======  ======  ======  =======

That deck had no XSPICE device, so ngspice ran it at trtol 7, which is too
coarse for these figures (see simulator_tolerance.rst); its spread over the
corners is not to be relied on. Two of eight cells were kept. In the access
bench (trtol 1) they gave 220 mV at sf_hot, 281 at ff_hot, 293 at tt, 312 at
ss_cold and 367 at fs_cold: over the aim's 200 mV, so the planted fault that
ties off the robust-segment switch was not caught.

The sense bench, run at trtol 7 at the time, showed the split spreading by 40
to 75 mV per sigma with mismatch, and left the margin rows at -22 and 12 mV at
ff_hot. Run at trtol 1 the spread is 29 to 43 mV per sigma and every corner
met both margin rows with two of eight cells (103 mV the least, at sf_hot). So
the fast split could come down towards the aim.

Second attempt, in the access bench at sf_hot (trtol 1, uic start, nominal,
`signoff sim` on copies of ilm_replica), fast and robust split in mV:

====================  ==========  ============
Replica               fast split  robust split
====================  ==========  ============
2 pull, 8 loads       220         429
2 pull, 6 loads       201         417
2 pull, 4 loads       187         402
3 pull, 8 loads       138         284
3 pull, 10 loads      149         299
3 pull, 14 loads      170         318
====================  ==========  ============

Three pulling cells on fourteen loads were chosen at first over two on four, which give
a similar split: the replica bitline's own discharge is then a larger part of
the sense-enable delay, so it follows the cell current over the corners rather
than the detector's and driver's gate delays, and three cells average their
mismatch. At the other corners the access bench gives 237 mV at tt, 268 at
ss_cold, 222 at ff_hot and 307 at fs_cold (robust 391 to 512 mV), so the aim
is met at every corner. The six cells added to the replica column lengthen it
by about 16 um (2.7 um a cell, as estimated for the array) and draw only their
leakage.

The remaining spread over the corners (170 to 307 mV) comes from the replica
wordline leading the decoded wordline by a gate-delay difference that does not
track the cell current. A replica wordline driven through a copy of the
decoder stages is the next step if later margins need it.

Third attempt, after the sense amplifier's input clamp (sense_kickback.rst)
came in. The clamp's one-shot adds about 2.5 fF of sae load in each of the
16 amplifiers, so sae came later and the fast split at sf_hot rose from 170
to 207 mV with three of fourteen cells. With the robust-segment switch tied
off, robust mode would then read about 207 mV and pass split_robust. Access
bench at sf_hot, nominal, `signoff sim` on copies of ilm_replica, with and
without the planted fault (23 December 2026), mV:

====================  ==========  ============  ====================
Replica               fast split  robust split  robust, switch fault
====================  ==========  ============  ====================
3 pull, 14 loads      207         348           -
3 pull, 10 loads      187         323           186
3 pull, 8 loads       174         312           174
====================  ==========  ============  ====================

Three of eight were kept, which leaves the fault 26 mV under the
specification's 200 mV. The fast split at the other corners is in the
README.

Fourth attempt, after the drawn column came into the read path. Its
extracted wiring (the sense amplifier's internal nodes, sae's 20 fF a
column) made sae later again, and the fast split at sf_hot rose to 204.8 mV
(access, clean-clone CI run of 83cf20b): over 200 mV, so with the
robust-segment switch tied off robust mode would pass split_robust. Access
bench at sf_hot, nominal, extracted column, ngspice on copies of the run
folder that `signoff sim` wrote, with only ilm_replica changed (23 December
2026), mV:

==================================  ==========  ============
Replica                             fast split  robust split
==================================  ==========  ============
3 pull, 8 loads, detector 2 um      204.8       289.5
3 pull, 7 loads, detector 2 um      201.7       286.4
3 pull, 8 loads, detector 3 um      179.3       255.6
same, robust switch tied off        179.3       179.3
==================================  ==========  ============

The detector's PMOS was widened from 2 to 3 um, which raises its trip point
on the falling replica bitline and fires sae earlier; the load count is left
as the third attempt set it, because one load less moved the split by only
3 mV. The planted fault now reads 179 mV in robust mode, 21 mV under the
specification's 200 mV. The figures of every corner after the change, from
the CI run, are in the README.

The sae stage as part of the trim
---------------------------------

The split is taken when sae crosses vdd/2, so the sae driver's last stage
sets it as much as the detector does. When the clamp one-shot moved into the
replica and the sense amplifier was redrawn, sae lost most of its load
(supply_current.rst), and with the old 20/10 um stage it crossed about 45 ps
earlier. The stage went to 9/4.5 um. Access bench, nominal, in mV; the
first row is from the CI run of fc7b153 and its crossings run, the others
from signoff sim on 24 December 2026:

==============================  ============  ==============  ================
sae stage                       fast, sf_hot  robust, sf_hot  robust, ff 1.62 V
==============================  ============  ==============  ================
20/10 um, old amplifier         179           256             246
10/5 um, redrawn amplifier      161           238             215
9/4.5 um, redrawn amplifier     191           270             247
==============================  ============  ==============  ================

9/4.5 um keeps the fast split at sf_hot under 200 mV and gives the robust
split at the ff 1.62 V crossing back its old margin.
