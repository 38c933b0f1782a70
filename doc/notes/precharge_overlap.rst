Precharge against the wordlines
===============================

ilm_ctrl turns precharge off (pre_n high) for an access and back on at the
end of the high phase. Precharge must never be on while a wordline is open,
since the precharge devices then fight the cell or the write driver on the
bitline. The access bench measures this as overlap_ps: the time, from the
first clock edge, that pre_n is below vdd - 0.4 V while any of the 16 write
wordlines, the 8 read wordlines or the replica wordline is above 0.4 V. It
also prints driver_release_ps, the time that wen is below vdd - 0.4 V (the
write drivers' idle pull-ups on) while a write wordline is above 0.4 V.

What was seen
-------------

Access bench at tt before the change (signoff sim, schematic, with the write
drivers' idle pull-ups already in):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - overlap with the write wordlines (2 writes)
     - 618 ps
     - 0
   * - overlap with the read wordlines
     - 550 ps
     - 0
   * - overlap with the replica wordline (5 reads)
     - 810 ps
     - 0
   * - overlap_ps, all wordlines
     - 1427 ps
     - 0
   * - driver_release_ps
     - 589 ps
     - 0
   * - fast access
     - 1.976 ns
     - 1.995 ns

At the end of a write, precharge and wen fell two gate delays after the
enable, while the write and read wordlines fell six gate delays after it,
through wle and the decoder: pre_n crossed 1.4 V 300 ps before the write
wordline crossed 0.4 V. On every read the replica wordline rose 110 ps
before pre_n reached 1.4 V, and it stayed on until the end of the high
phase, so it was still above 0.4 V 60 ps after precharge came back.

Fix
---

- A dummy write wordline in ilm_ctrl copies the decoder's path from wle to a
  write wordline: an inverter, the NOR3 with its sizes (always selected), the
  1.5/0.75 and 4/2 inverters and the load of a write wordline (32 access
  gates of 0.42/0.15 um and 36 fF of wire). Its first inverter (0.42/0.42)
  is weaker for its load than the decoder's 12/6 on 24 gate inputs, so the
  copy falls after the real wordlines. At tt it falls below 0.4 V 70 ps after
  the write wordline.
- Precharge stays off, and wen stays high, until the dummy wordline is off.
  At tt pre_n now crosses 1.4 V 180 ps after the write wordline is below
  0.4 V, and precharge returns about 500 ps later than before. That leaves
  over 2 ns of precharge at 250 MHz.
- Precharge goes off two delay stages ahead of the enable, from a chain of
  four of the long-channel delay inverters of its own, so the replica's
  precharge is off before its wordline rises.
- The replica wordline is ended by sae (the replica launch is now a NAND3 of
  the enable, rd and sae_n), so it is off long before precharge returns. The
  replica bitline is then below 0.1 V, since it keeps falling for the five
  gate delays from sae to the wordline's fall.

Attempts
--------

The first cut drove the precharge gate from clk_b and d4 of the enable's
delay chain directly. The gate's 7 um of input on each node delayed the
enable by 340 ps and the fast access went from 1.976 to 2.315 ns at tt. A
minimum NAND2 on d4 still delayed the enable by 42 ps (2.018 ns), which is
why the early start has its own chain. The remaining 19 ps come from the
extra load on clk_b and the third input of the replica launch.

The race bench gives 0.410 ns of margin at fs_cold, the least of the five
corners, and the enable now rises 1.372 ns after clk at tt.

Figures at the five corners
---------------------------

Access bench after the change (signoff sim, schematic, nominal, 23 December
2026), beside the fast access of the clean-clone CI run of 2d183af:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - overlap_ps
     - 0
     - 0
     - 0
     - 0
     - 0
   * - driver_release_ps
     - 0
     - 0
     - 0
     - 0
     - 0
   * - idle drop below vdd, mV
     - 34
     - 30
     - 38
     - 32
     - 36
   * - fast access, ns (before)
     - 1.995 (1.98)
     - 2.915 (2.89)
     - 1.634 (1.62)
     - 2.558 (2.54)
     - 1.537 (1.52)
   * - fast split, mV
     - 217
     - 245
     - 208
     - 172
     - 272
   * - race margin, ns
     - 0.62
     - 0.73
     - 0.56
     - 0.92
     - 0.41

At the crossing ss, 1.98 V, -40 C the access bench gives 0 ps of overlap,
37 mV of idle drop and 1.789 ns of fast access, and the race bench 0.396 ns
of margin (0.819 ns at ff, 1.62 V, 125 C). rw250 at tt also prints 0 ps of
overlap, and pattern_cb at sf_hot reads back all 512 bits. The idle drop is the low
write-driver node's dip when the column select falls at the start of the
read after a write.

Supply current
--------------

In the access bench at tt a write now draws 4.13 pC instead of 4.57 pC, and
a read 6.51 pC instead of 6.28 pC. The dummy wordline also runs on reads,
where it holds precharge off until wle's wordlines are off, and its load
(about 100 fF) accounts for most of the rise. rw250 at tt gives 1.294 mA
(1.297 mA before, clean-clone CI run). Gating the dummy with wr, as the write
wordlines are gated by wcol, would save about 0.18 pC a read (about 20 uA in
rw250) by estimate, but was not tried. sae comes 1.80 to 1.85 ns after the
clock edge at tt (access bench), and at 250 MHz clk falls 2 ns after it, so
the read wordline, which falls 484 ps after sae until the cut at its driver
lands, is still up when clk falls. The dummy is then what keeps precharge
off until it is down.

Cost
----

The new measures add no simulation work: the access deck with them, on the
old circuit, took the same 10,009 iterations and 2,586 time points as
without. After the change the access bench took 187 to 226 s of CPU at the
five corners and 4.03 GB of memory (3.98 GB before), and rw250 659 s.
