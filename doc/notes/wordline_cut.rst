Column-decoded read wordline and its cut
========================================

The read wordline is now decoded by column (16 read wordlines, one per row
and column) and cut from the replica. Each driver is a NOR3 of wle_n, the row
select and the column select, a NAND2 of that with cut_n, and the 10/5 um
last stage. cut_n comes from its own three-inverter buffer off the replica's
detector, so sae keeps its load.

First attempt, sense bench at tt (schematic, nominal): the NOR3 had the
write path's 2.5 um PMOS stack with wle_n at the rail, and the NAND2 2 um
devices. The read wordline reached 50% 328 ps after wle, only 35 ps before
sae, and the fast split fell to 16 mV on the read of 0 (42 mV on the read
of 1). The replica's own wordline is two inverters off ren, so every
picosecond added to the array's driver comes off the development time.
wle_n was moved next to the NOR3's output, where its PMOS no longer has to
charge the stack above it, the stack grew to 4 um and the NAND2's NMOS to
3 um. The wordline then reached 50% 238 ps after wle and the split was
208 mV.

The same run showed the cut itself too slow: 167 ps from sae at 50% to the
wordline at 50%, with cut_n at 50% already at the sae edge. The NAND2's 2 um
PMOS was slow to lift the last stage's gate. At 4 um, with the cut buffer
grown to 1.5/0.75, 6/3 and 24/12 um for the larger load (32 NAND2 inputs,
about 0.35 pF), sae to the wordline's fall measured 100 ps at tt, 118 ps at
sf_hot and 135 ps at ss_cold (sense bench, schematic column, nominal).

The cut buffer's load is recharged after every read. At 0.35 pF that is
about 0.65 pC a read, roughly 80 uA of the supply current in rw250, where
half the cycles are reads.
