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

On a read, three of the fourteen replica cells discharge the replica bitline. A
skewed inverter detects it and a two-stage driver fires sae into the 16
StrongARM sense amplifiers. sae also ends the wordline, which caps the
bitline swing. In robust mode the replica bitline gets a second segment of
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

## Results

Every figure is from the schematic (no layout yet), with estimated wire
loads, from the clean-clone CI run of this first cut (`signoff run` through
.ci/run, 22 December 2026) unless the row says otherwise. Corners are those of
signoff/ilmdice.limits.toml.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| pattern_checkerboard (bits read back) | at least 512 | 512 | every corner | met |
| pattern_inverse (bits read back) | at least 512 | 512 | every corner | met |
| rw250_readback (bits) | at least 256 | 256 | tt | met |
| supply_current | at most 1.2 mA | 1.203 mA | tt | missed, open |
| access_fast (clock to dout, fast) | at most 4.0 ns | 2.89 ns | ss_cold | met |
| access_fast_typical (stretch) | at most 2.2 ns | 1.99 ns | tt | met |
| split_robust | at least 200 mV | 429 mV | sf_hot | met |
| split_fast_margin_read0 (3 sigma, 30 samples) | at least 40 mV | -22 mV | ff_hot | missed, open |
| split_fast_margin_read1 (3 sigma, 30 samples) | at least 40 mV | 12 mV | ff_hot | missed, open |
| strike_hold (cells flipped) | 0 | 0 | every corner | met |
| strike_read (stretch, cells flipped) | 0 | 8 | tt, ff_hot, sf_hot | missed, open |
| hold_leakage at 125 C (recorded) | none | 44 nA a bit | fs_cold | recorded |
| pair_strike_charge (recorded) | none | 17.4 to 28.6 fC | every corner | recorded |
| race_margin (the project's own row) | at least 0.3 ns | 0.39 ns | fs_cold | met |

The strike, leakage and pair-charge figures come from runs of those benches
at each corner during development, and agree with CI's.

Fast and robust split at slice 15 in the access bench (nominal, mV):

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| fast split | 293 | 312 | 281 | 220 | 367 |
| robust split | 539 | 472 | 535 | 429 | 653 |
| fast access, ns | 1.99 | 2.89 | 1.62 | 2.54 | 1.53 |
| robust access, ns | 2.05 | 3.03 | 1.67 | 2.62 | 1.59 |

The sense bench, which is the same read path with one full slice and
mismatch on every device, gives a mean fast split of 323 and 312 mV at tt for
reads of 0 and 1, beside the access bench's 293 mV.
The sense amplifier's offset is 5.2 to 6.9 mV per sigma over the corners.

What each bench costs on this machine, one ngspice thread a run:

| Bench | Runs in CI | CPU time a run | Peak memory |
|---|---|---|---|
| pattern_cb, pattern_inv | 10 | 21 to 29 min | 3.8 GB |
| access | 5, and 5 more for a planted fault | 5 to 10 min | 3.8 GB |
| rw250 | 1 | 11 min | 3.8 GB |
| sense | 150 | 23 to 190 s (loaded machine) | 1.4 GB |
| race | 5 | 31 to 44 s | 0.9 GB |
| seu_hold, seu_read, leak, qcrit_pair | 5 each | 2 to 20 s | 0.4 GB |

Five whole-macro runs fit in memory at once, so CI runs signoff with -j 5 on
this 8-core machine. The specification table took 85 minutes and the planted
faults 20 more, so CI took 106 minutes, over the 30 minutes aimed at and
close under CI's limit of 120. A 2-core machine would not fit in the limit. The pattern runs are most of it (two waves of about 27
minutes). At ss_cold a pattern run took 21 min and an access run 5 min.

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
make check    # the measurement tests, then signoff run on signoff/ilmdice.toml
```

`make corners` runs every bench at the five corners, `make mc` the mismatch
runs of the sense bench, and `make seu` the strike, leakage and pair-charge
benches. `make pex`, `make model`, `make logic` and `make sheet` stop with a
message: the drawn column, the model, the logic flow and the datasheet are not
built yet. `make benches` writes the whole-macro decks again from
scripts/gen_benches.py.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE file a block; ilm_slice, ilm_array and ilmdice are the levels above |
| rtl/ | the sequencer |
| benches/ | ngspice decks; access, pattern_cb, pattern_inv and rw250 are written by scripts/gen_benches.py |
| signoff/ | the configuration, the copy of the locked limits, and the open items |
| tests/ | tests of the benches' measurements, and the planted faults |
| doc/ | design review and notes on design failures |
