Column layout bring-up
======================

The write driver and the sense amplifier are drawn by layout/ilm_column.tcl as
rows of kit generator devices, NMOS and PMOS in turn. An NMOS row takes its
gates up and its sources and drains down, a PMOS row the other way, so every
row has a channel of metal2 tracks above and below it, one track per net. A
net that meets more than one channel, and every port, gets a metal3 column;
ports end 0.5 um above the block's top edge. ilm_column stacks the eight-row
cell block, the precharge, both mux legs, a channel of metal3 tracks for
sa_bl, sa_blb, wd_bl, wd_blb, vdd and vss, and the two periphery blocks, whose
ports come up to the tracks on metal4.

The sense amplifier's input pair (8/0.3) is four 2 um fingers a side in the
order A B B A A B B A, its NMOS latch pair two 2 um fingers a side (A B B A),
and its PMOS latch pair two 0.75 um fingers a side (A B B A), each group with
a dummy at both ends whose gate, source and drain are on the rail. LVS drops
the dummies and merges the fingers (43 devices against 43 in netgen). The
tail fingers sit one at each end of the input row.

Size and extracted wiring
-------------------------

Capacitance-only extraction of ilm_column (`signoff extract
signoff/column.toml ilm_column`, 23 December 2026). Each figure is the
net's whole wiring capacitance, coupling to other nets included.

============================  ==================
Item                          Value
============================  ==================
column, bounding box          26.8 um x 107.2 um
ilm_sense                     17.8 um x 59.0 um
ilm_wdriver                   7.7 um x 14.6 um
bl0, blb0                     19.4 fF, 18.9 fF
sa_bl, sa_blb                 10.3 fF, 12.4 fF
wd_bl, wd_blb                 11.5 fF, 10.8 fF
sae (in the column)           18.9 fF
rwl, wwl (each row)           2.6 fF, 2.8 fF
rwlx, wwlx (each row)         1.35 fF, 1.1 to 1.4 fF
============================  ==================

The column bench (benches/column.sp) reads a 1 and then a 0 with sae a fixed
delay after the read wordline, 109 ps between them at tt, as the sense
bench's macro read path gives (110 ps, schematic). The split at the sense
amplifier's inputs came out 83 mV at tt, 63 mV at ss_cold, 130 mV at
ff_hot, 73 mV at sf_hot and 94 mV at fs_cold (`signoff run
signoff/column.toml`).

Failures met
------------

The first write driver failed Magic's met2.2 at 18 places. The via pads
(0.26 x 0.32 um for via1, 0.37 um for via2) sat on 0.2 um tracks, and two pads
of one net 0.06 um apart left a notch between them. Tracks are now 0.37 um
wide at a 0.6 um pitch, so every pad lies inside its track.

The first assembled column failed nwell.2a and hvi.5, with the write driver's
well 0.62 um from the sense amplifier's; the driver moved 1.4 um to the
right. It also failed met3.2, because the 0.5 um via3 pads at the block ports
sat on metal3 columns 0.7 um apart. The columns are now 0.85 um apart, the
column's metal3 tracks are as wide as a via3 pad, and a port ends 0.5 um above
its block, clear of the via2 pads of the block's top channel.

The first column bench on the extracted column read the 1 wrong: the split at
the sae edge was -28 mV at tt, with +141 mV between bl0 and blb0 at the same
moment. The metal3 columns were placed in net name order, so sae ran beside
sa_blb through the whole 57 um amplifier (4.8 fF between them, 0.3 fF to
sa_bl), and sae's edge lifted sa_blb alone. The inputs' columns are now the
first ones, with vss between them and vdd beside sa_blb, the input tracks have
a rail track next to them, and the input pair is the amplifier's top row with
the clamps right below. sae to sa_blb fell to 0.7 fF, and sa_bl and sa_blb
from 17.8 and 20.1 fF to 10.3 and 12.4 fF.
