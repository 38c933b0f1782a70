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
