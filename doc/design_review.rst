Design review
=============

The plan was broken by working concrete cases through it before any circuit
was drawn. Each row below is a case that held, what it would have cost, the
fix that is now in the design and the run that covers it. Cases R8 and R9
came from a second reading of the plan and were checked here by simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Word 6 then word 8 at ss_cold. The sequencer's row lines settle about
       1.3 ns after clk, later than a 1.0 ns wordline enable, so row 3 opens
       again for a moment with precharge off and the read returns the old word.
       d_cosim gives the sequencer no delay, so no whole-macro bench shows it.
     - high
     - The enable delay in ilm_ctrl is six long-channel inverters (1.35 ns at
       tt, 1.96 ns at ss_cold, measured in the race bench).
     - race bench at every corner, project row race_margin (0.3 ns or more)
   * - R2
     - With the replica wordline rising together with the real one, the
       sense-enable driver's own delay lets the bitlines swing 0.75 V or more,
       so fast and robust reads are alike and a broken robust switch passes.
     - high
     - The replica wordline is driven from ilm_ctrl's enable, two gate delays
       ahead of the decoded wordline. Three of fourteen replica cells pull
       the replica bitline, which puts the fast split at 170 mV at sf_hot,
       the weakest corner, and 222 to 307 mV at the others.
     - access bench prints both splits at every corner; planted fault
       replica_robust_switch must fail split_robust
   * - R3
     - With a 2/0.3 um input pair the offset is about 10.5 mV per sigma, so
       an 80 mV split leaves 38 mV after four sigma.
     - high
     - Input pair 4/0.3 um, latch devices at L = 0.3 um.
     - split_fast_margin_read0 and read1, 30 samples at five corners
   * - R4
     - A sense bench that drives one sense amplifier from its own enable
       fires 0.1 to 0.15 ns early and judges another circuit.
     - high
     - The sense bench is the access bench's read path with one full slice,
       simulated at the same truncation-error tolerance (trtol 1) that
       ngspice forces on the whole-macro decks.
     - sense rows, and its nominal split beside the access bench's
   * - R5
     - A strike on n0 of a read cell discharges the bitline, and n2 on the
       same bitline is written. The 16 half-selected cells of a write are
       exposed the same way.
     - medium
     - Read wordline on n0 and n1, write wordline on n2 and n3, decoded by
       addr[0], so no read or half-selected cell has both nodes of a pair on
       one bitline.
     - seu_read, with precharge off as in a real read, plus half-selected
       cells struck during a write
   * - R6
     - A whole-macro pattern run takes about 25 minutes and 3.4 GB, so CI
       does not fit in 60 minutes.
     - high
     - CPU time and peak memory of each bench are measured at the corners and
       kept in the README, and signoff's -j is chosen for memory.
     - README, table of bench costs
   * - R7
     - A DICE cell long enough for a 5 um pair spacing adds about 8 fF to a
       bitline or 30 fF to a wordline.
     - low
     - The cell lies with its long side along the wordline (5.6 um by
       2.7 um), so the bitline stays short and the wordline carries 36 fF of
       estimated wire.
     - estimated wire loads in ilm_array and ilm_slice, until the column is
       drawn
   * - R8
     - The race bench clocked the flip-flops straight from clk, while the
       synthesised sequencer has a clock tree. Two buffer levels of about
       0.3 ns each put the row lines after the enable at ss_cold.
     - high
     - The race bench has a two-level tree (clkbuf_4, two clkbuf_8) ahead of
       30 dfrtp_1, the reset flip-flop that the asynchronous reset
       synthesises to. The enable delay was lengthened until the least
       margin, at fs_cold, was above 0.3 ns.
     - race bench at every corner
   * - R9
     - Both pattern runs started from a supply ramp, so a cell that powers up
       at 0 is only ever written from 0 to 1, and a cell that can't be
       overwritten still reads back correctly.
     - medium
     - Every cell of a pattern run and of the access bench starts by .ic at
       the complement of the data then written to it. rw250 keeps the
       supply-ramp start.
     - pattern_cb, pattern_inv, access; the project rows start_state_* count
       the cells still at the complement when the first write begins
