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
       margin, at fs_cold, was above 0.3 ns. The routed sequencer's tree
       is held to the same two levels and to within 0.05 ns of the race
       bench's insertion delay at ss_n40C_1v60, and the race bench builds
       rcol_n[1] from a reset flip-flop and an inverter as the flow does.
     - race bench at every corner; flow_clock_levels and
       flow_tree_over_race on the flow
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

Review of the first landing
---------------------------

The landed macro was read again from its netlists and waveforms, with the
sense bench's mismatch runs under the simulator's accounting, strikes on the
bitlines and the two crossings. Rows marked open are listed in
signoff/pending until their fix lands.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Any read at tt or sf_hot. The read wordline falls 487 to 576 ps
       after sae, seven stages on through wle, so the low bitline of both
       columns on the wordline reaches ground on every read.
     - high
     - cut_n, from three inverters of its own off the replica's detector,
       drives a NAND2 at each read wordline driver's first stage; the 10/5 um
       last stage and sae keep their loads (wordline_cut.rst). The access
       bench on the extracted column measures 33 ps at tt and 36 ps at
       sf_hot.
     - project row wordline_cut_ps (at most 200 ps, every corner)
   * - R11
     - End of a write. Precharge comes on 270 to 356 ps before the
       wordlines are off, about 0.6 pC of crowbar a write and a second
       150 mV disturbance of the row. The replica wordline also rises while
       the replica's precharge is partly on.
     - high
     - A dummy write wordline in ilm_ctrl copies the decoder's path from wle
       with the load of a write wordline, and precharge and wen stay on
       until it is off. Precharge goes off two delay stages ahead of the
       enable, and sae ends the replica wordline (precharge_overlap.rst).
       Before the change the access bench at tt gave 1427 ps of overlap.
     - project row precharge_overlap_ps (at most 0 ps), access bench
   * - R12
     - Between writes the write driver's low side floats at about 1.05 V,
       and before the first write both sides float at about 1.3 V.
       Pull-ups gated by wen would drive the written bitline high while the
       wordlines are still on.
     - medium
     - The driver's idle pull-ups (ilm_wdriver) are gated by wen, which now
       falls only after the dummy write wordline is off. Before that change
       wen was low for 589 ps with a write wordline open (access bench, tt).
     - project rows write_driver_idle (at most 100 mV below vdd while idle)
       and write_driver_release (at most 0 ps), access bench
   * - R13
     - When sae falls the sense amplifier's inputs rise to 2.19 V at tt
       (vdd + 0.39 V), and firing pulls the high bitline from 1.83 to 1.25 V.
     - medium
     - A 3 um PMOS from each input to vdd, on for 0.3 to 0.6 ns after sae
       falls and off while sae is high (sense_kickback.rst). The offset
       sigma at sf_hot is 6.1 mV over 30 samples (7.3 mV before); the other
       corners come from the CI run. On the extracted column the clamp came
       on after the kick (218 mV at fs_cold), so its one-shot's first stage
       and NAND stack were widened (78 mV, sense_kickback.rst). For the
       supply current the 16 one-shots later became one in the replica,
       which drives clamp_n to every clamp (79 mV at fs_cold, nominal).
     - project row sa_input_peak (at most 200 mV above vdd, every sense
       sample at five corners)
   * - R14
     - Sense bench at ss_cold with mismatch. Newton fails, gmin stepping
       ends with clk at 0.75 V and a false sae fires, and 35 storage
       circuits have no start. The read-0 split comes out 17 to 20 mV low.
     - high
     - The sense bench starts with uic from .ic on every amplifier, output
       latch, bitline and replica node, runs one full read before the two
       it measures, and prints start_ok. The seu, leak and pair-charge
       decks print start figures too. The replica's load cells are replica
       cells on a grounded wordline and hold no state; the race bench prints
       a start figure as well.
     - project rows start_state_sense, start_state_seu_hold,
       start_state_seu_read, start_state_seu_bitline, start_state_leak,
       start_state_qcrit_pair
   * - R15
     - rw250 at tt draws 1.206 mA against the specification's 1.2 mA.
     - high
     - The read wordline is decoded by column (16 read wordlines, a NOR3 of
       wle_n, row select and rcol_n), so no read half-selects a cell. rcol_n
       races the enable in the race bench, and the sense bench's read
       wordlines carry 16 cells each. rw250 at tt drew 1.255 mA with R10 and
       R15 and the schematic column; the breakdown by block is in
       supply_current.rst. With the drawn column it rose to 2.03 mA. One
       clamp one-shot for the 16 amplifiers and a compact amplifier layout
       brought it to 1.58 mA, still over the limit after three recorded
       attempts.
     - supply_current (still pending), race_margin, start_state_race
   * - R16
     - A 0.31 pC strike on a bitline during a read flips the read cell in 2
       of 4 cases, and in hold 0.75 pC at ss_cold flips the whole column,
       because the bitline goes about 1 V below ground and opens the off
       access devices from their drain side.
     - medium
     - The hold threshold is now measured (seu_bitline, 681 fC at ss_cold
       the least). Stronger precharge raised it by 8 to 22% at ss_cold, at
       two to four times the pre_n load, so it was not kept
       (bitline_strike.rst).
     - recorded project row bitline_strike_charge
   * - R17
     - Comments that measurements contradict (read current, read wordline
       load, row-line fan-out, bitline restore time, a predecode stage, and
       the README's claim that sae caps the bitline swing).
     - low
     - Each comment now gives the review's measured figure (about 107 uA,
       61 fF, 4 inputs, 360 to 400 ps at tt), the decoder's NAND3 is called
       the row select, and the README says that the wordline is cut late.
     - reading
   * - R18
     - At ss, 1.98 V, -40 C the access measure took a later edge (17.76 ns),
       because dout15 had powered up at the first read's value.
     - medium
     - Access is measured only on a read that follows a read of the opposite
       dout15, from the clock edge to a dout15 edge within the same cycle,
       and the figure fails when dout15 already held the expected level
       before the edge. A failed figure voids the run.
     - measurement tests with a read that does not toggle, a glitch back to
       the old level and a powered-up output (tests/test_bench_measures.py)
   * - R19
     - CI took 97 minutes against the aim of 30, and the sense bench's 150
       runs took 265 of 460 run-minutes.
     - high
     - The sense bench's uic start removes the failed operating point (110
       down to 48 s of CPU a run at ss_cold), and its offset search keeps
       0.5 mV steps and voids the margins when it ends at its range. With
       the drawn column the runs grew again. One idle sense amplifier and
       one cell a wordline, with their line current mirrored 14 times, now
       stand for the 15 that only load sae and the read wordlines, and the
       deck stops before the clock edge after the search: 47% less time a
       run at tt, splits within 0.1 mV (doc/notes/sense_bench_cost.rst). A
       six-decision search was tried and failed at ss_cold, whose offset
       mean is -15 mV. The planted robust-switch fault is aimed at a new
       short replica bench (about 10 s a run) instead of the access bench
       (about 4 minutes). The whole-macro decks were not cut. CI took 70
       minutes on fc7b153, and 70.1 minutes on 1b8f54c with the redrawn
       amplifier. A run of 4d12419, with the same decks, took 85 minutes,
       every bench 15 to 40% slower, the unchanged race bench too. With
       the model, logic and flow benches and their faults, CI took 89.3
       minutes on 6233aa6 (about 415 CPU-minutes).
     - README, bench costs and CI time
   * - R31
     - The datasheet gave no input set-up or hold time. The registers'
       clock arrives up to 0.682 ns after clk (flow bench, 68818f0), so a
       tree balanced to clk can change inputs early.
     - medium
     - Datasheet gives the flow's input budget.
     - reading

Review of the supply plan
-------------------------

After the second landing the macro drew 1.583 mA in rw250 at tt against the
specification's 1.2 mA. The plan to bring it down (enable gated by row,
dummy write wordline on writes only, read mux isolated while the amplifier
fires, cut by column, estimated wires from a floorplan) was worked through
on copies of the sense and race benches before it was built. R20 to R22 are
the second landing's findings that this work closes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The array's estimated sae wire (150 fF) doubled the 16 drawn
       columns' own sae tracks.
     - medium
     - Every estimated wire now comes from one floorplan to scale (README,
       Floorplan): sae 12.4 fF. The other lines along the array only have
       their pins in the drawn column, so their estimates rose (pre_n 70 fF,
       column selects 59 fF, wen 47 fF), the wordlines split into 22 fF
       (even) and 43 fF (odd), and the write data lines gained 16 to 55 fF
       that they never had.
     - reading; rw250's block figures
   * - R21
     - rw250 at tt drew 1.583 mA against 1.2 mA.
     - high
     - Row select NAND4 with wle, so wle switches 8 gates instead of 32;
       cut by column; dummy write wordline on writes only and at half
       charge; sae stage trimmed down for the lighter sae. A half-width
       StrongARM saved 0.16 mA more but took the read-0 margin at sf_hot
       to 49 mV and was left out. Still open, see
       doc/notes/supply_current.rst.
     - supply_current, rw250's block figures
   * - R22
     - The replica bitline carried 6 fF of wire against the drawn
       bitline's 19.4 fF.
     - low
     - 19.4 fF on rbl and on the robust segment, and the sae stage
       trimmed again (7/3.5 um).
     - split rows, sense and access benches
   * - R25
     - The isolating mux select was turned off from sae_n through a 4 um
       PMOS, so the inputs froze 0.1 to 0.3 ns before sae crossed. Read-0
       split in the sense bench copy at ss_cold 160 mV against 427 mV.
     - high
     - Isolation dropped (R28).
     - sense bench at five corners
   * - R26
     - The floorplan's wire moves the fast split down: sae loses 138 fF
       and crosses earlier by more than the heavier replica bitline delays
       it (sf_hot, schematic copy: 398 mV to 291 mV).
     - medium
     - The sae stage went from 9/4.5 to 7.5/3.75 um, trimmed on the sense
       and access benches with the final wire: fast split 179 mV at sf_hot
       and access 2.27 ns at tt (access bench).
     - split rows, sense and access benches
   * - R27
     - The race bench timed the row select, which now holds wle itself, so
       the addressed row always settles after wle (margin voided at
       fs_cold).
     - medium
     - The bench times the row lines and the read column selects at the
       decoder's inputs against wle, and prints the deselected row's lowest
       select while wle rises (race_deselected_row, at least 0.6 vdd).
     - race_margin, race_deselected_row
   * - R28
     - Isolation saves far less than planned: the clamp must restore the
       isolated inputs and the new select switches twice per read and
       write pair, net 0 to 20 uA. Measured on the whole macro at tt:
       precharge 64 uA less, the amplifiers 17 uA and the replica 25 uA
       more.
     - high
     - Dropped. The read mux keeps the sequencer's column select.
     - rw250 by hand, one source per block
   * - R29
     - The plan's budget does not close even with every estimate at its
       top.
     - high
     - Confirmed by the runs: supply_current stays open with its best
       figure and the candidates left (doc/notes/supply_current.rst).
     - supply_current
   * - R30
     - The isolating select in the working copy lacked the write term of
       the plan.
     - low
     - Moot with R28.
     - reading

Review of the CI cost
---------------------

R23 came from the review of the drawn column: CI took 70 minutes on eight
cores at the second landing and would take about 170 on two, past CI's
limit of 120. It was worked on the access and sense decks with ngspice's
accounting (doc/notes/simulation_cost.rst, sense_bench_cost.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - CI does not land on a 2-core machine. The whole-macro runs are two
       thirds of the cost and the sense bench's 150 runs a quarter.
     - high
     - Still open. The time points sit on the circuit's own switching at
       trtol 1, and every rejection is a truncation-error one spread over
       the busy part of each cycle; no source, bridge or start setting
       stands out. No ngspice setting cut the work within 5 ps and 3 mV
       (reltol 2e-3 saved 20% and moved the write driver's idle drop at
       ss_cold by 41 mV), and a shorter offset search saves under 2%
       because its cycles cost their events, not their length. .ci/run
       now picks -j from the cores and the memory, and every deck prints
       its accounting. CI took 179.7 minutes on two cores (0cc4e77), the
       ten pattern runs alone 109.
     - .ci/run on two cores, README bench costs
