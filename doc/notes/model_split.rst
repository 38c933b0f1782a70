Model split and the robust-switch fault
=======================================

The timed model computes the read split from its fitted parameters, and the
project row model_split_robust holds the model's robust split to the
specification's 200 mV. The robust-switch fault ties the replica's second
segment off, so robust mode times as fast mode, and the second [[fault]] on
that row was meant to fail it at the weakest corner, as the fault once failed
split_robust on the whole macro.

First cut: the bitline's split
------------------------------

The model first took the split as the read current times the development
time over the bitline capacitance, I t / C, with I and C from the extracted
column (127 uA and 39.9 fF at tt, the capacitance from a 20 uA step on the
precharged bitline). That is the bitline's own swing: 632 mV at tt and 581 mV
at sf_hot in fast mode. The specification's split is taken at the sense
amplifier's inputs, which sit behind the column mux's PMOS pass. In the
read-path deck at tt the bitline had fallen 604 mV when sae crossed vdd/2,
the amplifier input only 376 mV. With the fault the model's robust split fell
to 581 mV at sf_hot, far above the row.

Fix: the amplifier inputs follow the bitline through a first-order lag,
T_MUX_NS, so the model's split is

    split = I / C x (t - T_MUX (1 - exp(-t / T_MUX)))

T_MUX is fitted by bisection so that this gives the split that the column
run measures at the amplifier inputs at its own sae (0.14 to 0.23 ns over the
corners). The fast split is then 218 to 287 mV and the robust split 307 to
406 mV (make model, 24 December 2026, schematic blocks with the extracted
column).

What is still open
------------------

With the fault the model's robust split falls to its fast split, 218 mV at
sf_hot and 253 mV at tt, so model_split_robust still passes and the fault is
not caught there. It stays in signoff/pending as a listed miss. The
model_robust_delay row (the model's robust access less its fast access, at
least 15 ps; 31 to 83 ps over the corners, 0 with the fault) does catch it, as
replica_robust_delay does on the replica bench.

The model follows the one-slice block decks, and these give a larger split
than the whole macro. On the access bench at sf_hot the fast split is 191 mV,
the model's 218 mV. Probes added to a copy of the access deck and of the
sense deck at tt (signoff sim, 24 December 2026) show where it comes from:

=====================================  ===========  ===============
Read of row 7, column 0 (extracted)    whole macro  one-slice deck
=====================================  ===========  ===============
clk to read wordline at vdd/2, ns      1.622        1.598
clk to sae at vdd/2, ns                1.804        1.803
wordline to sae, ns                    0.182        0.205
split at the amplifier inputs, mV      222          297
=====================================  ===========  ===============

sae fires at the same time in both, and the wordline rises 24 ps later in the
macro. Its even read wordline carries the 16 drawn columns' own extracted
wordline wire (2.64 fF each) on top of the 38 fF estimate for the whole
array, which the one-slice decks put on once, with the other 15 cells as
schematic. That is the likely cause, but the one-slice deck was not run with
the other columns' wire added to check it. The macro counts that wire twice
(design review R20). Once the
array's estimates are derived once from a floorplan, the macro's split will
move towards the one-slice figure, and the robust-switch fault will no longer
fail split_robust on the macro either. The replica and model delay rows catch
it at every corner whatever the split.

With the wire estimates taken from the floorplan (README, Floorplan) and the
replica re-trimmed on them, the model's fast split at sf_hot is 160 mV (model
bench, signoff sim of 25 December 2026), so the robust-switch fault now
brings its robust split to 160 mV and fails model_split_robust. The fault
was run on a patched copy at sf_hot; the list of misses no longer holds it.
