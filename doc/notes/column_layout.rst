Column layout bring-up
======================

The write driver and the sense amplifier are drawn by layout/ilm_column.tcl as
rows of kit generator devices, NMOS and PMOS in turn. An NMOS row takes its
gates up and its sources and drains down, a PMOS row the other way, so every
row has a channel of metal2 tracks above and below it, one track per net. A
net that meets more than one channel, and every port, gets a metal3 column;
nets whose spans lie apart share one. Ports end 0.5 um above the block's top
edge, except the sense amplifier's dout, which leaves 0.5 um below its bottom
edge next to the output driver.

ilm_column stacks the eight-row cell block, the precharge, both mux legs side
by side, a channel of metal3 tracks for sa_bl, sa_blb, wd_bl, wd_blb, vdd and
vss, the sense amplifier and, at the bottom, the write driver. The periphery's
ports come up to the tracks on metal4; the write driver's pass over the sense
amplifier, which has no metal4.

The sense amplifier's input pair (8/0.3) is two 4 um fingers a side in the
order A B B A, the NMOS latch pair two 2 um fingers a side, the PMOS latch
pair two 0.75 um fingers a side and the input clamps two 1.5 um fingers a
side, in the same order. Each matched group but the clamps has a dummy at both
ends, with gate, source and drain on the rail, which LVS drops (43 devices
against 43 in netgen). The tail fingers sit one at each end of the input
row, and the input pair is the top row, so the inputs stay short.

Size and extracted wiring
-------------------------

Capacitance-only extraction of ilm_column (`signoff extract
signoff/column.toml ilm_column`, 23 December 2026). Each figure is the
net's whole wiring capacitance, coupling to other nets included.

============================  ==================
Item                          Value
============================  ==================
column, bounding box          15.3 um x 126.3 um
ilm_sense                     15.1 um x 61.0 um
ilm_wdriver                   7.7 um x 14.6 um
bl0, blb0                     19.4 fF, 18.9 fF
sa_bl, sa_blb                 9.0 fF, 10.1 fF
wd_bl, wd_blb                 21.4 fF, 18.5 fF
drain_bl, drain_blb           11.1 fF, 10.1 fF
set_n, reset_n                19.5 fF, 18.7 fF
q, q_n                        13.3 fF, 18.9 fF
dout (in the column)          5.9 fF
sae (in the column)           19.7 fF
rwl, wwl (each row)           2.6 fF, 2.8 fF
rwlx, wwlx (each row)         1.35 fF, 1.1 to 1.4 fF
============================  ==================

The column bench (benches/column.sp) reads a 1 and then a 0 with sae a fixed
delay after the read wordline, 109 ps between them at tt, as the sense
bench's macro read path gives (110 ps, schematic). The split at the sense
amplifier's inputs is 96 mV at tt, 73 mV at ss_cold, 148 mV at ff_hot,
85 mV at sf_hot and 109 mV at fs_cold (`signoff run signoff/column.toml`).
The schematic column, with no wiring at all, gives 341 mV at tt in the same
bench.

Failures met
------------

The first write driver failed Magic's met2.2 at 18 places. The via pads
(0.26 x 0.32 um for via1, 0.37 um for via2) sat on 0.2 um tracks, and two pads
of one net 0.06 um apart left a notch between them. Tracks are now 0.37 um
wide at a 0.6 um pitch, so every pad lies inside its track. The same notch
came back later on the metal3 columns, between the via2 pads of two tracks of
one net 0.6 um apart; the columns are now as wide as a via2 pad.

The first assembled column failed nwell.2a and hvi.5, with the write driver's
well 0.62 um from the sense amplifier's. It also failed met3.2, because the
0.5 um via3 pads at the block ports sat on metal3 columns 0.7 um apart. The
columns are now 0.85 um apart, the column's metal3 tracks are as wide as a
via3 pad, and a port ends 0.5 um above its block, clear of the via2 pads of
the block's top channel. With the write driver moved below the sense
amplifier its metal4 shorted sa_blb to vdd at a port via, so the script now
places the driver where its metal4 passes 0.7 um clear of those vias.

The first column bench on the extracted column read the 1 wrong: the split at
the sae edge was -28 mV at tt, with +141 mV between bl0 and blb0 at the same
moment. The metal3 columns were placed in net name order, so sae ran beside
sa_blb through the whole 57 um amplifier (4.8 fF between them, 0.3 fF to
sa_bl), and sae's edge lifted sa_blb alone. The columns of the three
differential pairs (sa_bl/sa_blb, drain_bl/drain_blb, set_n/reset_n) now come
first, each mirrored with an empty column or a rail at its ends, and the input
pair is the amplifier's top row with the clamps right below. An attempt that
also gave every pair's tracks a rail on both sides, with extra rail tracks
drawn across the block, left set_n and reset_n 3.5 fF apart and grew the
amplifier to 73 um, so it was dropped.

The read path on the drawn column
---------------------------------

With ilm_column listed with its layout in signoff/ilmdice.toml, every macro
deck simulates its extraction. At tt (`signoff sim signoff/ilmdice.toml
access --corner tt --samples 0`) the fast access came out 2.39 ns and the
robust one 2.43 ns, against 1.99 and 2.04 ns for the schematic column (the
same deck with the column-0 node names put back by hand, since signoff stops
on them under --schematic). The fast and robust splits were 226 and 327 mV
(schematic 227 and 379 mV). The sense bench at tt gave a fast split of
140 mV (schematic 216 mV) and an input peak of 193 mV above vdd (schematic
102 mV), close to its 200 mV limit.

Two layout changes were tried on the access time. Taking dout out at the
bottom of the amplifier, next to its driver, and moving the set and reset
inverters' PMOS beside the latch cut dout from 14.8 to 5.9 fF and set_n and
reset_n from 24 to 19 fF, and the fast access from 2.45 to 2.39 ns. Moving the
clamp's last one-shot stage (xp_c1, xp_c2, xn_c1, xn_c2) beside the clamps
raised the sense bench's input peak from 193 to 242 mV at tt, so it was
dropped.

Compact sense amplifier
-----------------------

The sense amplifier now has a placement of its own (draw_rows and draw_sense
in layout/ilm_column.tcl), while the write driver keeps draw_block. The
channel between two rows is shared by both rows, every channel's track order
is written out by hand, a track runs only over its own net's stretch, and
nets with stretches far apart share a track. Metal3 columns sit in fixed
slots and run only between the channels their net meets. The rows, bottom up,
are the output latch PMOS, the output latch NMOS with the set and reset
inverters, the StrongARM's reset devices and PMOS latch with the inverters'
PMOS, the NMOS latch with the tail, the input pair, and the clamps. The NMOS
latch lies finger for finger under the input pair, so each latch source meets
its input drain in the channel between them, and the PMOS latch lies under the
NMOS latch, so their gates share one channel. The clamps now have a dummy at
both ends like the other matched groups. Dummies tie their gate to their
source in metal1, so the gate channels carry no rail tracks.

The ports sa_bl and sa_blb are on their track in the top channel, where the
column's metal4 lands, and sae and clamp_n are labelled on their only track
(sae at the left edge). dout still leaves at the bottom, vdd and vss at the
top.

The amplifier went from 14.9 um x 50.75 um to 14.9 um x 38.05 um. Both
figures are without the clamp one-shot, which had moved to the replica just
before (the old layout with it was 61 um tall). Wiring capacitance from
`signoff extract signoff/column.toml ilm_column`, whole net with coupling:

==============  ===========  ==========
Net             Before (fF)  After (fF)
==============  ===========  ==========
set_n           19.5         11.8
reset_n         18.5         11.7
q_n             13.6         8.5
set             11.9         5.7
sae             11.1         3.9
drain_bl        11.1         8.4
reset           10.5         4.6
drain_blb       10.2         8.0
sa_blb          10.1         7.6
q               10.0         6.5
sa_bl           9.0          7.4
tail            6.0          6.4
clamp_n         4.9          1.6
qn_mid          4.9          3.3
dout            4.1          4.6
==============  ===========  ==========

The column bench's split went to 92 mV at tt, 62 mV at ss_cold, 142 mV at
ff_hot, 79 mV at sf_hot and 108 mV at fs_cold, against 88, 64, 137, 76 and
104 mV with the old amplifier.

Three DRC failures came up on the way. Columns that meet a single channel
were drawn as a 0.38 um via2 pad of metal3, under the 0.24 um² of met3.6, so
they are now 0.5 um square. The dummy's gate tie first used a 0.23 um metal1
bar beside the 0.29 um pad of the gate's mcon, which left a notch (met1.2).
The bar is now as tall as the pad. In a shared channel two straps of one net
can land on one track 0.34 um apart, one from each row, and their via1 pads
left a 0.08 um gap (met1.2), so such straps are joined by a metal1 bar along
the track. The script also stops with an error where a strap from one row
would cross a strap of another net from the other row, which happens when
the lower row's net has the higher track.

The macro on the schematic column
---------------------------------

From the last CI run before the drawn column came into the read path, for
comparison with the extracted figures in the README.

::

    | Row | Limit | Worst | Where | Status |
    |---|---|---|---|---|
    | pattern_checkerboard (bits read back) | at least 512 | 512 | every corner | met |
    | pattern_inverse (bits read back) | at least 512 | 512 | every corner | met |
    | rw250_readback (bits) | at least 256 | 256 | tt | met |
    | supply_current | at most 1.2 mA | 1.297 mA | tt | missed, open |
    | access_fast (clock to dout, fast) | at most 4.0 ns | 2.89 ns | ss_cold | met |
    | access_fast_typical (stretch) | at most 2.2 ns | 1.98 ns | tt | met |
    | split_robust | at least 200 mV | 312 mV | sf_hot | met |
    | split_fast_margin_read0 (3 sigma, 30 samples) | at least 40 mV | 70.7 mV | sf_hot | met |
    | split_fast_margin_read1 (3 sigma, 30 samples) | at least 40 mV | 92.9 mV | sf_hot | met |
    | strike_hold (cells flipped) | 0 | 0 | every corner | met |
    | strike_read (stretch, cells flipped of 8) | 0 | 4 | tt, ff_hot, sf_hot | missed, open |
    | hold_leakage at 125 C (recorded) | none | 44 nA a bit | fs_cold | recorded |
    | pair_strike_charge (recorded) | none | 17.4 to 28.6 fC | every corner | recorded |
    | pair_spacing (recorded) | none | 3.61 um | layout of the eight cells | recorded |
    | race_margin (project row) | at least 0.3 ns | 0.39 ns | fs_cold | met |
    | sa_input_peak (project row, every sample) | at most 200 mV over vdd | 103 mV | fs_cold | met |
    | bitline_strike_charge (project row, recorded) | none | 681 fC | ss_cold | recorded |
    | start_state_* (project rows) | every cell or check | all | every corner | met |


Both planted faults of ilmdice.toml are caught (figures in the CI log), and
the layout fault of column.toml fails LVS.

Per corner, from the same run (access bench nominal, sense bench 30 samples):

::

    | Corner | tt | ss_cold | ff_hot | sf_hot | fs_cold |
    |---|---|---|---|---|---|
    | fast split, mV | 226 | 243 | 231 | 174 | 280 |
    | robust split, mV | 395 | 387 | 390 | 312 | 478 |
    | fast access, ns | 1.98 | 2.89 | 1.62 | 2.54 | 1.52 |
    | margin read 0 / read 1 (3 sigma), mV | 112 / 136 | 119 / 143 | 119 / 146 | 71 / 93 | 153 / 182 |
    | sense split read 0 / read 1, mean, mV | 211 / 223 | 231 / 242 | 203 / 213 | 160 / 170 | 264 / 277 |
    | sense split, sigma, mV | 30 / 30 | 35 / 34 | 24 / 24 | 27 / 26 | 34 / 33 |
    | sense-amplifier offset, sigma, mV | 6.0 | 5.4 | 6.5 | 6.1 | 5.9 |
    | sense-amplifier input over vdd, highest sample, mV | 86 | 95 | 100 | 99 | 103 |
    | race margin, ns | 0.60 | 0.70 | 0.55 | 0.89 | 0.39 |
    | bitline strike threshold in hold, fC | 2,681 | 681 | 12,027 | 1,521 | 8,013 |


Three changes since the first landing (ba42a6e) move the read path. The
sense amplifier clamps its inputs to vdd for 0.3 to 0.6 ns after sae falls,
which removes most of the kickback overshoot (doc/notes/sense_kickback.rst).
The clamp's one-shot loads sae, so sae came later and the fast split at
sf_hot rose from 170 to 207 mV, where the planted robust-switch fault would
no longer fail split_robust. The replica was re-trimmed to three pulling
cells of eight (doc/notes/replica_length.rst), which gives 174 mV, and 174 mV
with the fault. The sense bench now starts from .ic with uic, runs one full
read before the two it measures, and prints a start figure. Its read-0 split
had come out low under the old, false operating point, so the margins rose
although the split fell. The clamp also raised the supply current from 1.206
to 1.297 mA (doc/notes/supply_current.rst).
