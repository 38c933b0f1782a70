# ilmdice

ilmdice is a 16-word by 16-bit SRAM macro in SKY130 for the configuration and
lane tables of a radiation-tolerant optical-link transceiver, where a single
upset bit breaks the link. Every bit is a Dual Interlocked Storage Cell
(DICE), whose four storage nodes hold the state in two interlocked pairs, so a
strike on one node is restored by the other three. A pin selects one of two
read speeds: fast, timed for access, and robust, timed for a larger bitline
split. The macro works from 1.62 to 1.98 V and from -40 to 125 C.

This is the first cut: every analog block is hand-written SPICE on
sky130_fd_pr nfet_01v8 and pfet_01v8, and the sequencer is SystemVerilog that
runs in the transistor benches through ngspice's d_cosim. Nothing is drawn
yet, so every figure below comes from the schematic, with estimated wire loads.

## Block diagram

```
 clk rst_n cs we robust addr[3:0] din[15:0]
   |
 ilm_sequencer (SystemVerilog in d_cosim, sky130_fd_sc_hd output buffers)
   | ra, ra_n, wcol, rcol_n, rd, wr, rob, w[15:0]
   v
 ilm_ctrl: clk buffer, wordline-enable delay ----> ilm_decoder: rwl[7:0], wwl[15:0]
   | pre_n, wle, wen, ren                                |
   v                                                      v
 ilm_replica (rob switches a second segment) --sae--> ilm_array: 16 x ilm_slice
                                                    (2 columns of 8 ilm_dice, ilm_precharge,
                                                     ilm_colmux, ilm_wdriver, ilm_sense)
                                                          |
                                                     dout[15:0], 10 fF each
```

The 256 bits sit in 8 rows of 32 columns. addr[3:1] selects the row and
addr[0] one column of each pair, so bit i of word A is in slice i, column
A mod 2. Each cell has a read wordline on n0 and n1 and a write wordline on
n2 and n3, so a read or a half-selected cell never has both nodes of one pair
on the same bitline.

## How it works

At the rising edge of clk the sequencer's flip-flops take cs, we, robust,
addr and din, and its outputs settle through kit buffers. ilm_ctrl holds the
wordline enable back by six long-channel inverters (1.35 ns at tt, 1.96 ns at
ss_cold), so that the row lines are settled before any wordline rises; the
race bench shows at least 0.39 ns of margin at every corner. The enable turns
precharge off, launches the replica wordline and, two gate delays later,
raises the decoded read wordline. On a write it also raises the write
wordline of the addressed column and enables the 16 write drivers for the
rest of the high phase.

On a read, three of the eight replica cells discharge the replica bitline. A
skewed inverter detects it and a two-stage driver fires sae into the 16
StrongARM sense amplifiers. sae also ends the wordline, but through wle and
the decoder, seven stages later (487 ps at tt in the design review's access
run), so the low bitline still reaches ground on every read. An earlier cut
at the wordline driver is open (design review R10). In robust mode the replica bitline gets a second segment of
eight cell loads, so sae comes later and the split is larger. Each sense
amplifier sets an SR latch that holds dout until the next read. At the
falling edge of clk the enable falls and precharge returns.

The DICE cell is drawn-size estimated at 5.6 um along the wordline by 2.7 um
along the bitline, with the two nodes of each pair at opposite ends, so the
bitline stays short (6.5 fF of wire) and each wordline carries 36 fF of wire.
These estimated loads are capacitors scaled by the corner parameter wire in
ilm_slice, ilm_array and the blocks, until the column is drawn.

The macro has no feedback amplifier and no self-biased block, so the
specification's stability and start-up rows do not apply. Start from a supply
ramp with reset asserted is covered by rw250.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | a rising edge starts a cycle; access in the high phase, precharge in the low phase |
| rst_n | in | sequencer reset, active low; the macro idles with precharge on |
| cs | in | access in this cycle |
| we | in | 1 write, 0 read |
| robust | in | read speed: 0 fast, 1 robust |
| addr[3:0] | in | word address |
| din[15:0] | in | write data |
| dout[15:0] | out | read data, held until the next read |
| vdd, vss | supply | 1.62 to 1.98 V |

## Drawn core

layout/ilm_column.tcl draws the core in Magic from the kit's device
generators (`make layout`, which writes build/gds/). So far it draws the DICE
cell, the column's eight cells, the precharge and a mux leg. The write driver
and sense amplifier are not drawn and the column is not assembled yet, so the
read path below still simulates the schematic column with its estimated wire
loads.

The cell is 7.65 um along the wordline by 4.4 um along the bitline. Its four
node columns sit in the order n0, n1, n2, n3, each with the node's pull-down,
access device and pull-up on one metal1 strap, so the two nodes of each pair
are one column apart. The pull-downs and pull-ups take their gates from the
next and previous column over metal2. Bitlines run on metal3 and the four
wordline tracks of a row (rwl and wwl of this column, rwlx and wwlx of the
other one, which pass over) on metal4. Odd rows are flipped, so neighbours
share their rails.

| Figure | Value | Source |
|---|---|---|
| cell size | 7.65 x 4.4 um | layout |
| least spacing of a pair's diffusions (n0 to n2, n1 to n3) | 3.61 um | spacing bench, layout of the eight cells |
| bitline wire a cell (bl, blb) | 2.18, 2.06 fF | extracted (capacitance only), ilm_dice alone |
| wordline wire a cell (rwl, wwl) | 2.28, 2.47 fF | extracted, ilm_dice alone |
| bitline wire of the eight cells (bl0, blb0) | 17.6, 16.9 fF | extracted, eight-row stack |

The wire figures are each net's total extracted capacitance inside the cell,
coupling included. signoff/column.toml holds the drawn leaf cells (ilm_dice,
ilm_precharge, ilm_colmux) to zero DRC errors
in KLayout and Magic and to an LVS match, and its planted fault (the via of
one write access gate left out) fails LVS. doc/ilm_column_layout.png is made
from build/gds/ilm_cells.gds by scripts/layout_png.py.

## Results

Every figure is from the schematic (no layout yet), with estimated wire
loads, from the clean-clone CI run of commit ba42a6e (`signoff run` through
.ci/run, 23 December 2026, SIGNOFF OPEN). Corners are those of
signoff/ilmdice.limits.toml.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| pattern_checkerboard (bits read back) | at least 512 | 512 | every corner | met |
| pattern_inverse (bits read back) | at least 512 | 512 | every corner | met |
| rw250_readback (bits) | at least 256 | 256 | tt | met |
| supply_current | at most 1.2 mA | 1.206 mA | tt | missed, open |
| access_fast (clock to dout, fast) | at most 4.0 ns | 2.86 ns | ss_cold | met |
| access_fast_typical (stretch) | at most 2.2 ns | 1.97 ns | tt | met |
| split_robust | at least 200 mV | 318 mV | sf_hot | met |
| split_fast_margin_read0 (3 sigma, 30 samples) | at least 40 mV | 87 mV | sf_hot | met |
| split_fast_margin_read1 (3 sigma, 30 samples) | at least 40 mV | 66 mV | sf_hot | met |
| strike_hold (cells flipped) | 0 | 0 | every corner | met |
| strike_read (stretch, cells flipped) | 0 | 8 | tt, ff_hot, sf_hot | missed, open |
| hold_leakage at 125 C (recorded) | none | 44 nA a bit | fs_cold | recorded |
| pair_strike_charge (recorded) | none | 17.4 to 28.6 fC | every corner | recorded |
| race_margin (the project's own row) | at least 0.3 ns | 0.39 ns | fs_cold | met |
| start_state_checkerboard, _inverse, _access (the project's own rows) | 256 cells | 256 | every corner | met |

Both planted faults are caught: the robust-segment switch tied off gives a
robust split of 172 mV at sf_hot (split_robust), and n3's pull-down gated by
n2 flips 3 cells in hold at every corner (strike_hold).

Per corner, from the same run (access bench nominal, sense bench 30 samples):

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| fast split, mV | 237 | 268 | 222 | 170 | 307 |
| robust split, mV | 422 | 407 | 391 | 318 | 512 |
| fast access, ns | 1.97 | 2.86 | 1.61 | 2.53 | 1.52 |
| robust access, ns | 2.02 | 2.95 | 1.65 | 2.58 | 1.56 |
| margin read 0 / read 1 (3 sigma), mV | 143 / 116 | 141 / 137 | 128 / 110 | 87 / 66 | 211 / 178 |
| sense split read 0 / read 1, mean, mV | 257 / 231 | 258 / 261 | 214 / 202 | 177 / 165 | 335 / 302 |
| sense split, sigma, mV | 37 / 36 | 39 / 40 | 28 / 28 | 30 / 30 | 42 / 39 |
| sense-amplifier offset, sigma, mV | 6.6 | 5.3 | 7.9 | 7.3 | 6.1 |
| race margin, ns | 0.60 | 0.70 | 0.55 | 0.89 | 0.39 |

The fast split meets the design review's aim (130 mV or more everywhere,
under 200 mV at the weakest corner). The sense bench's mean split at tt (257
and 231 mV) stands beside the access bench's 237 mV on the same read path.

### Since that run

Three changes since ba42a6e move the read path. The sense amplifier clamps
its inputs to vdd for 0.3 to 0.6 ns after sae falls, which removes most of
the kickback overshoot (doc/notes/sense_kickback.rst). The clamp's one-shot
loads sae, so sae came later and the fast split at sf_hot rose to 207 mV,
where the planted robust-switch fault would no longer fail split_robust. The
replica was re-trimmed to three pulling cells of eight
(doc/notes/replica_length.rst). The sense bench now starts from .ic with uic,
runs one full read before the two it measures, and prints a start figure.

Figures of these changes, from `signoff sim` runs of 23 December 2026 on the
schematic (access bench nominal, sense bench 2 samples a corner):

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| fast split, mV | 226 | 243 | 231 | 174 | 280 |
| robust split, mV | 395 | 387 | 390 | 312 | 478 |
| fast access, ns | 1.98 | 2.89 | 1.62 | 2.54 | 1.52 |
| robust split with the switch fault, mV | - | - | - | 174 | - |
| sense-amplifier input above vdd after sae falls, mV | 83 (the sense worker's tt run) | 79 to 99 | 92 to 99 | 91 to 99 (30 samples) | 97 to 99 |

At sf_hot with 30 samples the sense bench gives a mean split of 160 mV
(read 0) and 170 mV (read 1) with 26.8 and 26.3 mV sigma, an offset sigma of
6.1 mV, and margins (3 sigma) of 70.7 and 92.9 mV against the specification's
40 mV (87 and 66 mV in the CI run of ba42a6e).

The project's new rows are sa_input_peak (at most 200 mV above vdd, every
sense sample at every corner), the recorded bitline_strike_charge, and the
start figures of the sense, strike, leakage and pair-charge decks. The
threshold charge of a strike on one bitline in hold (seu_bitline, schematic)
is 2,681 fC at tt, 681 at ss_cold, 12,027 at ff_hot, 1,521 at sf_hot and
8,013 at fs_cold.

### Crossings

`make crossings` runs each block's shortest bench at ss, 1.98 V, -40 C and at
ff, 1.62 V, 125 C, outside CI. The figures below are from `signoff sim` runs
of 23 December 2026 on the schematic, nominal, beside the worst of the five
corners. The access bench is in the target but was not run at the crossings
in this round: it was left out while the CI run held the machine's memory.

| Figure | ss, 1.98 V, -40 C | ff, 1.62 V, 125 C | worst of the five corners |
|---|---|---|---|
| race margin, ns | 0.375 | 0.797 | 0.392 (fs_cold) |
| cells flipped by a node strike in hold | 0 | 0 | 0 |
| pair strike threshold, fC | 23.8 | 20.7 | 17.4 (ss_cold, sf_hot) |
| bitline strike threshold in hold, fC | 3,461 | 5,979 | 681 (ss_cold) |
| sense bench split, read 0 / read 1, mV | 278 / 285 | 160 / 165 | 160 / 170 (sf_hot, mean of 30 samples) |
| sense-amplifier input above vdd, mV | 86 | 77 | 99 (sf_hot, 30 samples) |
| sense bench start checks | 8 of 8 | 8 of 8 | 8 of 8 |

Nothing missed a row at the crossings. The closest is the race margin at ss,
1.98 V, which is 0.375 ns against the 0.3 ns row.

What each bench costs on this machine, one ngspice thread a run. Times are
each run's wall time in that CI run; five runs shared the eight cores, so each
had a core to itself and its wall time stands for its CPU time. Peak memory is
the resident size of one run measured with /usr/bin/time during development
(access at ss_cold, pattern_cb at sf_hot, sense at ff_hot, rw250 at tt).

| Bench | Runs in CI | Time a run at ss_cold | Time a run, all corners | Sum | Peak memory |
|---|---|---|---|---|---|
| pattern_cb, pattern_inv | 10 | 16.5, 14.5 min | 12.7 to 16.7 min | 150 min | 3.8 GB |
| access | 5, and 5 more for a planted fault | 2.7 min | 2.3 to 3.0 min | 26 min | 3.8 GB |
| rw250 | 1 (tt only) | - | 8.9 min | 9 min | 3.8 GB |
| sense | 150 | 0.9 to 6.6 min | 0.9 to 6.6 min | 265 min | 1.4 GB |
| race | 5 | 0.7 min | 0.7 to 0.8 min | 4 min | 0.9 GB |
| seu_hold (and 5 for a fault), seu_read, leak, qcrit_pair | 25 | under 0.4 min | under 0.4 min | 3 min | 0.4 GB |

Five whole-macro runs fit in memory at once, so CI runs signoff with -j 5 on
this 8-core machine. The specification table took 5,325 s and the planted
faults 463 s, so .ci/run took 5,790 s (97 minutes), under CI's limit of 120
but far over the 30 minutes aimed at; a 2-core machine would not fit. The
sense bench is now the largest part; its runs at ss_cold and fs_cold are the
longest, and the offset search's sub-millivolt steps, which leave the
amplifier slow to decide, are the likely cause (not yet profiled). The
pattern runs took 21 to 29 minutes each before their uic start (22 December).

## Running it

`signoff` (in /opt/signoff on the project's machines) is a required tool: it
simulates the benches at the corners of signoff/ilmdice.limits.toml and holds
each figure to its row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the list of open items,
signoff/pending, which CI prints. ngspice 45 with XSPICE and Icarus Verilog
are needed too; `$PDK_ROOT` must hold sky130A.

Two commands do all set-up and work:

```
make typ      # every bench at the typical corner, mismatch rows left out (the main job)
make check    # the measurement tests, then signoff run on signoff/column.toml and signoff/ilmdice.toml
```

`make corners` runs every bench at the five corners, `make mc` the mismatch
runs of the sense bench, and `make seu` the strike, leakage and pair-charge
benches. `make layout` draws the core cells in Magic and `make pex` runs
their DRC, LVS and extraction (signoff/column.toml). `make model`, `make
logic` and `make sheet` stop with a message: the model, the logic flow and
the datasheet are not built yet. `make benches` writes the whole-macro decks again from
scripts/gen_benches.py.

## Simulator settings

Every bench runs with `.options klu` and trtol=1 (signoff/ilmdice.toml). ngspice
forces trtol to 1 whenever an XSPICE device is present, as in the whole-macro
decks with the sequencer's bridges; the other benches get the same setting,
because at ngspice's default of 7 the sense bench's split came out 50 mV
larger than the access bench's (doc/notes/simulator_tolerance.rst).

The access and pattern decks set every cell by .ic and start with uic, which
skips an operating point that cost about 75 s a run (ngspice's .ic scans all
nodes for each held node on every iteration). Under uic the other nodes start
at 0 V and the supplies step on at t = 0, so each of these decks counts the
cells still at their start state when the first write begins (the project's
rows start_state_checkerboard, start_state_inverse and start_state_access).
At tt, against an operating-point start with a 0.1 ns largest step, uic moved
the access bench's figures by at most 2.3 ps and 1 mV and cut its run from
230 to 130 s, and a 0.5 ns largest step moved them by at most 2.6 ps and
2.2 mV (signoff sim on copies of the deck, before the replica change).
rw250 starts from a supply ramp.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE file a block; ilm_slice, ilm_array and ilmdice are the levels above |
| rtl/ | the sequencer |
| benches/ | ngspice decks; access, pattern_cb, pattern_inv and rw250 are written by scripts/gen_benches.py |
| signoff/ | the configuration, the copy of the locked limits, and the open items |
| tests/ | tests of the benches' measurements, and the planted faults |
| doc/ | design review and notes on design failures |
