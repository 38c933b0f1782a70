Strikes on a bitline in hold
============================

A bitline is the shared drain of the access devices of its column, so a
strike there is a strike on every cell of the column at once. In hold the
precharge holds both bitlines at vdd and every wordline is at 0 V. A strike
that pulls a bitline well below ground turns on the access devices whose
gates are at 0 V from the bitline side, and both nodes of the pair on that
line (n0 and n2 on bl) are pulled down together. A DICE cell does not
recover from a pair upset, so every cell that holds a 1 on that pair flips.

seu_bitline finds the threshold charge of a strike on bl (a triangle, 100 ps
rise and fall) on one column of eight cells in a checkerboard, with its
precharge and estimated wire. It bisects on a log scale between 0.05 and
51.2 pC in twelve steps. The run is void unless 0.05 pC holds and 51.2 pC
flips a cell. By symmetry a strike on blb gives the same figure for the
other value, so it is not run.

Threshold charge, schematic, first cut of ilm_precharge:

=========  =======  ========  ========  ========  ========
Corner     tt       ss_cold   ff_hot    sf_hot    fs_cold
=========  =======  ========  ========  ========  ========
fC         2681     681       12027     1523      8013
=========  =======  ========  ========  ========  ========

ss_cold is the weakest corner, with the precharge at its weakest and the
access devices' threshold lowest against a bitline below ground. Every
threshold is above the 0.31 pC strike of the specification's single-node
rows.

Attempts at raising the threshold are listed below with their figure at
ss_cold and tt. The precharge has only bl, blb, pre_n and vdd, so a keeper
from the same ports is the precharge itself made stronger, and a clamp that
only conducts below ground needs a gate at vss, which the block does not
have.

=============================  ==========  =====  =====================================
Attempt                        ss_cold fC  tt fC  Cost
=============================  ==========  =====  =====================================
first cut (1 um pull-ups)      681         2681
pull-ups of 2 um               735         2741   twice the pre_n load, 0.3 fF a bitline
pull-ups of 4 um               828         2874   four times the pre_n load, 0.9 fF
=============================  ==========  =====  =====================================

Neither was kept: the gain is 8 and 22% and both slow precharge and lower
the split.
