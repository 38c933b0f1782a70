Supply current at 250 MHz
=========================

rw250 writes and reads back the 16 words in alternating cycles at 250 MHz
and averages the macro's supply current over the last 12 pairs. The first run
of the read path with the first-cut sense amplifier gave 1.08 mA at tt. With
the final sense amplifier (8/0.3 um input pair, 4/0.3 um latch and two
inverters ahead of the output latch, chosen for offset) it gives 1.203 mA,
just over the specification's 1.2 mA (schematic, clean-clone run of CI on
22 December 2026). With the replica of three pulling cells on fourteen loads
(replica_length.rst) it is 1.206 mA (rw250 at tt through `signoff sim`, 23
December 2026): the six added replica cells are precharged every read, which
costs a little more than the smaller bitline swing saves.

Where it goes, estimated from the loads: a write raises the read wordline of
the whole row, so all 32 columns discharge a bitline through the read port
until the end of the high phase, and the 16 addressed columns then swing
fully. Precharge, sae (16 amplifiers and 150 fF of wire) and the write
enable each move 150 to 330 fF every cycle. The sequencer's output buffers
are in the figure too.

Next: end the read wordline of a write once the cell has flipped, the way
sae ends it on a read, so the half-selected columns stop discharging. This
is a change of the cycle and is left to the next issue.

After the sense amplifier's input clamp (sense_kickback.rst) and the replica
of three pulling cells in eight, rw250 at tt draws 1.297 mA (clean-clone CI
run of 2d183af, 23 December 2026). The clamp costs about 0.09 mA. Each of
the 16 amplifiers now has a one-shot of two long-channel inverters and a
NAND on sae, and its clamp recharges the inputs, so sae and the one-shot
move roughly 25 fF more in every amplifier on every read. This was not
broken down by simulation. Driving the 16 clamps from one shared one-shot
in the replica, rather than one in each amplifier, is the first thing to
try. The review's R10, R11 and R15 (about 0.23 mA by its estimate) are
still to come.

With the column-decoded read wordline and the cut from the replica (R15,
R10), rw250 at tt drew 1.255 mA on the schematic column, whose bitlines then
carried no wire of their own. The same deck, run by hand with one supply
source per block, split it as follows (mA, 250 MHz, alternate writes and
reads):

=====================================  ======
Block                                  Supply
=====================================  ======
sense amplifiers (16)                  0.366
precharge (bitline restore)            0.249
control, incl. pre_n and wen drivers   0.172
replica, sae driver and cut buffer     0.170
decoder and wordline drivers           0.141
sequencer                              0.094
write drivers                          0.045
cells                                  0.017
=====================================  ======

The sense amplifiers come first, as the review expected: about 2.9 pC a
read for the 16 of them, most of it their StrongARM nodes, the one-shot and
the clamp. The cut buffer's 0.35 pF costs about 80 uA of the replica's
share, and the wider read NOR3 stacks put about 35 uA more on wle_n. The
precharge overlap fix (R11) then saved 0.44 pC a write, but its dummy
wordline switches on reads too. The figure with the drawn column and R11 is
in the README, from CI.

With the drawn column in the read path rw250 at tt draws 2.03 mA (signoff
sim of 23 December 2026), against 1.30 mA for the same netlists with the
schematic column. Split by block by hand, the 16 extracted columns take
1.09 mA against about 0.55 mA for the same blocks on the schematic. The
schematic column has no wire at all, since its estimated loads left with the
layout, so it is the optimistic side of the comparison. The column bench, run
by hand with the column on a supply of its own, draws 0.96 pC over its two
reads and their precharge extracted against 0.43 pC on the schematic, and
4 uA at rest against 0.2 uA. So most of the difference is the drawn column's
wiring: the sense amplifier is 61 um tall, and its StrongARM and latch
nodes (set_n, reset_n, q_n) carry about 19 fF each, its inputs 9 to 10 fF and
the write driver's outputs 19 to 21 fF. A compact amplifier, with its
internal nodes kept short, is the next thing to try. The rest current was
not traced.

Where it goes on the drawn column
---------------------------------

To see where the 2.03 mA goes we gave every block of ilmdice its own 0 V
source in a copy of the rw250 deck at tt, and inside the extracted column one
source for each group of devices, sorted by the nets they touch. The figures
are mean currents over the same window as idd_ma (design of cf0b651):

=====================================  ======
Block                                  mA
=====================================  ======
sense amplifiers (16)                  0.833
precharge, both columns                0.291
control, incl. pre_n and wen drivers   0.263
replica, sae and cut drivers           0.247
decoder and wordline drivers           0.162
sequencer                              0.108
write drivers                          0.100
cells                                  0.023
=====================================  ======

The amplifiers draw about 0.42 pC each on every read. Going by the extracted
capacitance of their nodes, most of it is their own StrongARM nodes (one of
set_n and reset_n, both drains and the tail), then the one-shot of the input
clamp, then the output latch and dout, which toggle on every read of this
pattern and carry the bench's 10 fF load. The first attempt at the current
was the column-decoded read wordline with its cut and the precharge fix (R10,
R11 and R15) above.

Second attempt: one clamp one-shot
----------------------------------

Each amplifier's one-shot switched four nodes of 10 to 13 fF of wiring on
every read. One one-shot in the replica now drives clamp_n to all 16 clamps
(sense_kickback.rst). sae lost about 8 fF a column, so it crossed about 45 ps
earlier and the fast split at tt fell from 320 to 201 mV in the sense bench.
The sae driver's last stage went from 20/10 to 12/6 um to restore it
(331 mV). rw250 at tt then drew 1.720 mA (signoff sim, 24 December 2026),
0.31 mA less, and the amplifiers' share fell to 0.536 mA.

Third attempt: a compact amplifier
----------------------------------

The amplifier was redrawn with channels shared between rows and tracks only
as long as their nets (column_layout.rst). It is 38 um tall instead of 51 um,
set_n and reset_n carry 11.7 fF instead of 19, and sae 3.9 fF a column
instead of 11. sae then came earlier again. With its last stage at 10/5 um
the sense bench gave 282/264 mV at tt, and rw250 at tt drew 1.582 mA
(signoff sim, 24 December 2026). The split by block, before the second
attempt and after the third, in mA:

=====================================  ======  ======
Block                                  before  after
=====================================  ======  ======
sense amplifiers (16)                  0.833   0.443
precharge, both columns                0.291   0.271
control, incl. pre_n and wen drivers   0.263   0.263
replica, sae, clamp and cut drivers    0.247   0.216
decoder and wordline drivers           0.162   0.162
sequencer                              0.108   0.108
write drivers                          0.100   0.094
cells                                  0.023   0.030
=====================================  ======  ======

The figures after are slice 15's parts times 16, from the waveforms of the
same deck. Per read the amplifiers now draw about 0.22 pC each.

At 10/5 um the access bench gave a robust split of 215 mV at ff, 1.62 V,
125 C, against 246 mV before, and 161 mV fast at sf_hot. The last stage is
now 9/4.5 um: 247 mV robust at that crossing, and 191 mV fast and 270 mV
robust at sf_hot, which keeps the fast split at sf_hot under the 200 mV the
replica is trimmed to. With it rw250 at tt draws 1.583 mA (CI run of
4d12419, 24 December 2026).

The split in the bench
----------------------

rw250 itself now prints the split. scripts/gen_benches.py writes copies of
ilmdice, ilm_array and ilm_slice into the deck from the instance lines of
circuits/, with each block's supply through its own 0 V source, and prints
the mean current of each over the window of idd_ma, their sum and
supply_split_error_pct, which the row supply_split_error holds under 1%.
The 16 drawn columns share one source, since the extracted column has one
supply pin; column 1's cells and precharge have another. At tt, extracted
column (signoff sim, 24 December 2026, commit 8a76b90's deck):

=====================================  ======
Block                                  mA
=====================================  ======
drawn columns (16), periphery included 0.685
control                                0.264
replica                                0.218
decoder                                0.162
column 1's cells and precharge (16)    0.146
sequencer's output buffers             0.108
sum                                    1.583
idd_ma                                 1.583
=====================================  ======

The sum matches idd_ma to 1e-13 %. The 0 V sources moved idd_ma from
1.58301 to 1.58299 mA.

Fourth attempt: a budget by block
---------------------------------

The review of the second landing (R20, R21) asked for a budget by block, the
enable gated where its fan-out is one row, the amplifier isolated from its
bitlines while it fires, the cut reaching only the drivers it must stop,
and every estimated wire taken from a floorplan. The budget, for rw250's
conditions at tt on the extracted column:

=====================================  ===========  ===========
Block                                  before, mA   budget, mA
=====================================  ===========  ===========
sense amplifiers (16)                  0.443        0.28
precharge                              0.271        0.22
control, with pre_n and wen            0.263        0.16
replica, sae, clamp and cut            0.216        0.12
decoder and wordline drivers           0.162        0.10
sequencer                              0.108        0.09
write drivers                          0.094        0.06
cells                                  0.030        0.03
total                                  1.587        1.05
=====================================  ===========  ===========

Each step below was run as rw250 at tt through a copy of signoff's own deck
(extracted column) in which every block, and inside the extracted column
every group of devices by the nets it touches, took its supply through a
0 V source. The figures are mean currents over idd_ma's window, in mA.

===============================================  =======  =====  =====  =====  =====  =====  =====
Step                                             idd_ma   seq    ctrl   dec    rep    cols   col 1
===============================================  =======  =====  =====  =====  =====  =====  =====
second landing                                   1.583    0.108  0.264  0.162  0.218  0.685  0.146
row-gated enable, cut by column, dummy on        1.480    0.088  0.262  0.101  0.242  0.669  0.115
writes, isolated mux
isolation dropped, wires from the floorplan      1.569    0.180  0.287  0.100  0.164  0.686  0.152
half-width StrongARM and clamps                  1.411    0.180  0.287  0.100  0.133  0.579  0.132
===============================================  =======  =====  =====  =====  =====  =====  =====

"cols" is the 16 drawn columns (their amplifiers, precharge, mux legs, write
drivers and cells) and "col 1" the other column's cells and precharge.

Gating the enable by row took 61 uA off the decoder, as estimated: wle now
drives eight NAND4 gates and one row's select moves, where the 12/6
inverter drove 32 NOR3 inputs. The dummy write wordline on writes only took
little, because wle's new load landed in the control block.

Isolating the amplifier (the read mux off from sae until the clamp had
restored its inputs) saved 64 uA of precharge, but the amplifiers took 17 uA
more and the new select lines 25 uA, as the review predicted (R28). It also
cut the split (R25), so it was dropped.

The floorplan (README, Floorplan) then added more than it removed. sae lost
138 fF, but the lines that run the array's length had been estimated too
low, and the write data lines, which toggle on every write of rw250, had no
wire at all: the sequencer's output buffers went from 0.09 to 0.18 mA.

Halving the StrongARM (input pair 4/0.3 um, latch 2/0.3 and 1/0.3 um, tail
2 um, reset 0.5 um) and its clamps saved 0.16 mA, most of it the reset
devices' recharge of the internal nodes. It was redrawn (DRC, LVS and the
column bench passed) and then left out. The drawn wiring of set_n, reset_n
and the drains hardly shrank, so its asymmetry (drain_bl 7.50 against
drain_blb 7.16 fF) weighed twice as much: the sense bench's offset at the
nominal corner moved from -5.5 to -23.5 mV at tt, and with the sae stage at
6/3 um split_fast_margin_read0 at sf_hot came to 49 mV (3 sigma of 30
samples) against 40 mV, from 192 mV. An amplifier this small needs its
drain and latch tracks balanced first.

The split inside the groups at the third step showed where the rest goes:
the amplifiers' reset devices 275 uA (the StrongARM nodes recharged every
read), the pre_n driver 98 uA, the output latches 90 uA and the output
drivers 34 uA (dout toggles on every read of rw250), the sae driver 67 uA,
wen 56 uA, the clamp driver 40 uA, wle 39 uA and the dummy wordline 24 uA.

What landed
-----------

The enable gated by row, the cut by column, the dummy write wordline on
writes only at half charge, the floorplan's wire and the replica re-trimmed
on it (sae stage 9/4.5 to 7.5/3.75 um, since sae lost 138 fF and rbl gained
13 fF). Fixing the write enable's timing after the new row select
(doc/notes/write_enable_timing.rst) made wle's driver 8/4 um and wen's
pull-up 12 um. rw250 at tt then draws 1.559 mA (signoff sim of 8b78472, 25
December 2026), split as in the README.

What is left
------------

The specification's 1.2 mA is 0.36 mA away. Without the wire that the
floorplan added the same circuits would draw about 1.47 mA, so the changes
of the fourth attempt took about 0.11 mA off and the honest wire put 0.09 mA
back. The candidates, from the group split above:

- The StrongARM's internal nodes (275 uA in the reset devices). The
  half-width amplifier saved 0.16 mA but needs its drain and latch tracks
  balanced first, so that the offset stays near -5 mV instead of -20 mV.
- The sequencer's data registers beside the write drivers instead of
  beside the replica, which shortens the 16 write data lines from 92 to
  322 um to about a slice's run each, roughly 0.05 mA in rw250.
- Precharge decoded by column, about 30 uA of pre_n, once the column select
  is shown to arrive before precharge goes off at every corner.
- The write driver above the amplifier instead of below it, which shortens
  wd_bl and wd_blb from about 16 fF, about 40 uA.
- The output latches and dout (124 uA) toggle on every read of rw250's
  checkerboard, and no change of the read path removes that.

The row stays open in signoff/pending with this figure.
