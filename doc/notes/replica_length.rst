Replica pull-down count
=======================

The fast split is set by how many of the eight replica cells pull the replica
bitline. These are the splits at slice 15 from the read-path bring-up deck
(schematic, no mismatch), in mV:

==========  =====  =======  ======  ======  =======
Cells       tt     ss_cold  sf_hot  ff_hot  fs_cold
==========  =====  =======  ======  ======  =======
4           95     -        -       -       -
3           196    177      101     83      273
2           325    305      198     125     330
==========  =====  =======  ======  ======  =======

With four cells the sense enable came 50 ps after the wordline at tt, and the
split was too small to cover the offset. Three cells left ff_hot at 83 mV.
Two cells give the least spread and the largest worst case, so the replica
uses two. ff_hot stays under the 130 mV floor that the plan aimed at, while
sf_hot, the weakest corner for cell current, is just under 200 mV as planned.
The robust segment doubles the replica bitline and gives 446 mV or more.

The spread comes from the replica wordline leading the decoded wordline by a
gate-delay difference that does not track the cell current across corners.
Tracking it better (a replica wordline driven through a copy of the decoder
stages, less the lead) is the next step if the margin rows need it.

With the final sense amplifier on the bitlines and all 16 amplifiers on sae,
the nominal fast split in the access bench is 220 mV at sf_hot, 277 mV at
ff_hot, 295 mV at tt, 314 mV at ss_cold and 368 mV at fs_cold, so it no
longer drops under 200 mV at the weakest corner. Two things follow.

The split spreads with mismatch by 40 to 75 mV per sigma (sense bench, 30
samples a corner), far more than the 8 mV of the plan. At ff_hot the mean is
about 208 mV and the margin rows come out at -22 and 12 mV against 40 mV.
The offset itself is 5.2 to 6.9 mV per sigma, within its budget, so the
spread of the timing between the replica and the real bitline is what to
mend: the replica has only two pulling cells of minimum size, and its
wordline driver and the decoder's do not match.

The planted fault that ties off the robust-segment switch is no longer
caught by split_robust, because robust mode timed as fast mode still gives
220 mV or more. Lowering the fast split to catch it would cut the margin
rows further, so the fault stays listed as open until the split spread is
mended or the model's robust access catches it.
