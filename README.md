# ilmdice

ilmdice is a 16-word by 16-bit SRAM macro in SKY130 for the configuration and
lane tables of a radiation-tolerant optical-link transceiver, where a single
upset bit breaks the link. Every bit is a Dual Interlocked Storage Cell
(DICE), whose four storage nodes hold the state in two interlocked pairs, so a
strike on one node is restored by the other three. A pin selects one of two
read speeds: fast, timed for access, and robust, timed for a larger bitline
split. The macro works from 1.62 to 1.98 V and from -40 to 125 C.

Every analog block is hand-written SPICE on sky130_fd_pr nfet_01v8 and
pfet_01v8, and the sequencer is SystemVerilog that runs in the transistor
benches through ngspice's d_cosim. One column of each bit slice (its eight
cells, precharge, both mux legs, write driver and sense amplifier) is drawn,
and every bench that contains it simulates its extracted netlist; the other
blocks are simulated from the schematic with estimated wire loads.

## Block diagram

```
 clk rst_n cs we robust addr[3:0] din[15:0]
   |
 ilm_sequencer (SystemVerilog in d_cosim, sky130_fd_sc_hd output buffers)
   | ra, ra_n, wcol, rcol_n, rd, wr, rob, w[15:0]
   v
 ilm_ctrl: clk buffer, wordline-enable delay ----> ilm_decoder: rwl[15:0], wwl[15:0]
   | pre_n, wle, wen, ren                                ^        |
   v                                       cut0_n, cut1_n         v
 ilm_replica (rob switches a second segment) --sae--> ilm_array: 16 x ilm_slice
                                                    (ilm_column, drawn: 8 ilm_dice, precharge,
                                                     both mux legs, ilm_wdriver, ilm_sense;
                                                     and the other column's 8 ilm_dice)
                                                          |
                                                     dout[15:0], 10 fF each
```

The 256 bits sit in 8 rows of 32 columns. addr[3:1] selects the row and
addr[0] one column of each pair, so bit i of word A is in slice i, column
A mod 2. Each cell has a read wordline on n0 and n1 and a write wordline on
n2 and n3, both decoded by row and column (read and write wordline 2r + c
open row r of column c only), so no access half-selects a cell and no cell
has both nodes of one pair on the same bitline.

## How it works

At the rising edge of clk the sequencer's flip-flops take cs, we, robust,
addr and din, and its outputs settle through kit buffers. ilm_ctrl holds the
wordline enable back by six long-channel inverters (1.41 ns at tt, 2.04 ns at
ss_cold), so that the row and column selects are settled before any wordline
rises; the race bench measures the margin at every corner. Precharge goes off
two delay stages ahead of the enable. The enable launches the replica
wordline and reaches the row decoder, where it goes into the addressed row's
select gate (a NAND4 with the three row lines), so only that row's select
moves. The row select then raises the read wordline of the addressed column,
or on a write its write wordline, and the enable turns on the 16 write
drivers.

On a read, three of the eight replica cells discharge the replica bitline. A
skewed inverter detects it and a two-stage driver fires sae into the 16
StrongARM sense amplifiers. A NAND with the column select and two inverters
of its own off the same detector drive the addressed column's cut line
(cut0_n or cut1_n), which ends the read wordline at its driver's first stage
about 50 ps after sae at tt (wordline_cut_ps, access bench). In robust mode the replica bitline gets
a second segment of eight cell loads, so sae comes later and the split is
larger. Each sense amplifier sets an SR latch that holds dout until the next
read, and a short clamp holds its inputs at vdd while sae falls. One
one-shot in the replica times the 16 clamps through clamp_n. At the
falling edge of clk the enable falls and precharge returns. After a write,
precharge and the write enable wait until a dummy copy of the write
wordline, which fires on writes only, is off, so precharge never overlaps
an open wordline (precharge_overlap_ps). Between writes the
write driver's nodes are held at vdd.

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

layout/ilm_column.tcl draws one column of a slice in Magic from the kit's
device generators (`make layout`, which writes build/gds/): the DICE cell,
the eight-row stack, precharge, both mux legs, the write driver and the
sense amplifier, assembled as ilm_column (15.1 x 103.5 um). The sense
amplifier's input pair (A B B A fingers), latch pairs and clamps are
interdigitated with a shorted dummy at each end. It has a placement of its
own, with one channel of tracks shared by each two rows, so that its nodes
stay short (14.9 x 38 um, doc/notes/column_layout.rst). signoff/column.toml holds
the six cells to zero DRC errors in KLayout and Magic and an LVS match,
extracts capacitance only, and judges the column's own read split at sae
(benches/column.sp) at the five corners. Its planted fault (the via of one
write access gate left out) fails LVS.

The cell is 7.65 um along the wordline by 4.4 um along the bitline. Its four
node columns sit in the order n0, n1, n2, n3, each with the node's pull-down,
access device and pull-up on one metal1 strap, so the two nodes of each pair
are one column apart. Bitlines run on metal3 and the four wordline tracks of
a row (rwl and wwl of this column, rwlx and wwlx of the other one, which
pass over) on metal4. Odd rows are flipped, so neighbours share their rails.

| Figure | Value | Source |
|---|---|---|
| column size | 15.1 x 103.5 um | layout |
| column area (bounding box of ilm_column) | 1,566 um2 | area bench, column layout |
| cell size | 7.65 x 4.4 um | layout |
| least spacing of a pair's diffusions (n0 to n2, n1 to n3) | 3.61 um | spacing bench, column layout |
| bitline wire of the column (bl0, blb0) | 19.4, 18.9 fF | extracted ilm_column |
| sense amplifier inputs (sa_bl, sa_blb) | 7.4, 7.6 fF | extracted ilm_column |
| sense amplifier latch nodes (set_n, reset_n) | 11.8, 11.7 fF | extracted ilm_column |
| sae, clamp_n inside one column | 3.9, 1.6 fF | extracted ilm_column |
| wordline wire a row (rwl, wwl; pass-over rwlx, wwlx) | 2.64, 2.76; 1.35, 1.07 to 1.36 fF | extracted ilm_column |

Wire figures are each net's total extracted capacitance, coupling included.
In the macro every slice's column 0 is the extracted ilm_column.
doc/ilm_column_layout.png is made from build/gds/ilm_column.gds by
scripts/layout_png.py.

## Floorplan

Every wire outside the drawn columns is estimated once, from the floorplan
below, as its length beyond the drawn columns times the drawn column's
extracted capacitance per um on the same metal. The comment beside each
capacitor in circuits/ gives both. The block positions are a plan, not
layout.

The 16 slices sit side by side at a 15.3 um pitch, two 7.65 um cells along
the wordline, so the array is 244.8 um long and 103.5 um tall (35.2 um of
cells over 68.0 um of periphery). Column 1's cells abut column 0's and take
their wordlines from the rwlx and wwlx tracks that pass over the drawn
column. That needs a variant of the cell with its vias on those tracks and
the stack's supply straps moved out of the slice; with the straps kept the
pitch would be 18.1 um and every length along the array 18% longer. Bit 0
is nearest the decoder, whose eight rows sit beside the cell stacks at the
cell pitch (about 132 um wide). Under the decoder, against slice 0's
periphery, sit the control (about 25 um wide), the replica (27 um) and the
sequencer (61 um square). Their widths are estimates from the drawn blocks'
area per um of gate width.

| Metal | Wire in the drawn column, fF per um | Measured on |
|---|---|---|
| metal1 | 0.105 | vdd strap beside the cell stack |
| metal2 | 0.164 | sae's track through the sense amplifier |
| metal3 | 0.187 (0.25 in the dense track channel) | bl0 over the cell stack |
| metal4 | 0.170 | a pass-over wordline track |

Each figure is one wire of a copy of the extracted column cut loose from its
vias and extracted again with signoff's own extraction script. Lines along
the array run on metal4, as the wordlines do, with 0.2 fF for each via
stack down to a slice (an estimate). The main estimates:

| Net | Route | Wire, fF |
|---|---|---|
| sae | 39 um from the replica, 15 gaps of 2.44 um between the drawn tracks | 12.4 |
| clamp_n | 43 um from the replica, 15 gaps of 11.3 um | 34.8 |
| pre_n | 285 um, and column 1's 16 precharge gate bars | 70.3 |
| rcol0_n, rcol1_n, wcol0, wcol1 (array) | 84 um from the sequencer, 245 um along the array | 59.2 |
| wen | 14 um from the control, 245 um along the array | 47.3 |
| w0 to w15 (write data) | 92 um to slice 0, then 15.3 um a slice | 15.8 to 55.0 |
| even rwl, wwl | column 1's pass-over, 16 cells | 21.8, 21.9 |
| odd rwl, wwl | column 1's own track, 16 cells | 42.5, 44.4 |
| bl1, blb1 | as bl0 and blb0 less their mux contacts | 19.2, 18.4 |
| replica rbl and its robust segment | the drawn bitline | 19.4 each |
| wle, cut0_n, cut1_n | along the decoder from the control and the replica | 26.5, 13.4, 13.4 |
| ra*, rcol*_n (decoder) | sequencer to the decoder's rows | 15, 12.6 |

## Timed model

model/ilmdice_model.sv is a timed real-number model with the macro's pins, for
the chip's simulations. It holds the RTL sequencer itself and models the
analog part from its outputs. A write stores its word when the wordline
enable rises. A read sets dout at

```
t_access = t_enable + t_wordline + t_develop(speed) + t_sense + t_out
```

after the rising clock edge, and dout holds until the next read. The bitline
falls at the read current over the bitline capacitance, and the amplifier
inputs follow it through the column mux with a first-order lag, so the split
at sae is I/C (t - T_MUX (1 - exp(-t / T_MUX))) with t the development time.
An unknown input or stored bit, a split under 40 mV, or a sae that would come
after the falling clock edge gives X on dout, never a value; a write with an
unknown address or enable makes every word unknown.

The model bench (scripts/model_bench.py, decks in benches/model/) fits the
parameters at each corner from block runs through signoff's header and
netlist: ilm_ctrl (clk pin to wle), the decoder with a 16-cell read wordline
(wle to rwl), the replica with its sae load in both speeds, and the extracted
column twice, for the bitline capacitance, the read current, the mux lag and
sae to dout into 10 fF. It then runs the model in Icarus and in Verilator,
fails if they differ, and holds the model's access against a one-slice
transistor read path (the sense bench's path, clk pin to dout). The
parameters and errors of the model bench in the CI run of 8b78472 (25
December 2026, blocks schematic with the extracted column):

<!-- model table: written by scripts/model_table.py (make model); do not edit -->

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| T_ENABLE_NS, ns | 1.395 | 2.000 | 1.157 | 1.840 | 1.041 |
| T_WORDLINE_NS, ns | 0.231 | 0.360 | 0.180 | 0.288 | 0.182 |
| T_DEVELOP_FAST_NS, ns | 0.176 | 0.280 | 0.138 | 0.182 | 0.163 |
| T_DEVELOP_ROBUST_NS, ns | 0.245 | 0.414 | 0.183 | 0.256 | 0.224 |
| T_SENSE_NS, ns | 0.426 | 0.728 | 0.316 | 0.526 | 0.340 |
| T_OUT_NS, ns | 0.066 | 0.103 | 0.050 | 0.080 | 0.054 |
| I_READ_UA, uA | 129.2 | 79.7 | 176.9 | 105.3 | 157.0 |
| C_BITLINE_FF, fF | 39.9 | 39.3 | 40.0 | 39.8 | 39.7 |
| T_MUX_NS, ns | 0.176 | 0.258 | 0.147 | 0.209 | 0.142 |
| model access, fast, ns | 2.294 | 3.471 | 1.842 | 2.916 | 1.780 |
| read-path access, fast, ns | 2.262 | 3.354 | 1.829 | 2.878 | 1.755 |
| error, fast, % | 1.42 | 3.48 | 0.73 | 1.32 | 1.44 |
| model access, robust, ns | 2.363 | 3.605 | 1.887 | 2.990 | 1.841 |
| read-path access, robust, ns | 2.310 | 3.438 | 1.863 | 2.924 | 1.802 |
| error, robust, % | 2.28 | 4.85 | 1.28 | 2.27 | 2.19 |
| model robust access less fast access, ps | 69.0 | 134.0 | 45.0 | 74.0 | 61.0 |
| model split, fast, mV | 210 | 221 | 213 | 160 | 260 |
| model split, robust, mV | 365 | 422 | 345 | 287 | 440 |
| read-path split at the amplifier, fast, mV | 277 | 283 | 291 | 218 | 332 |
| read-path split at the amplifier, robust, mV | 435 | 397 | 422 | 354 | 516 |

<!-- end of model table -->

The robust-switch fault moves the model as it moves the circuit: robust mode
times as fast mode, so model_robust_delay (the model's robust access less its
fast access, at least 15 ps) fails at every corner, and the model's robust
split falls to its fast split, 160 mV at sf_hot, which fails
model_split_robust (signoff sim on a patched copy at sf_hot and the faults of
the CI run of 8b78472, 25 December 2026).

Verilator is two-state, so the model's X behaviour is exercised in Icarus
only. Icarus 13 returns 1 for $isunknown of a concatenation even when every
bit is known, so the model tests one signal a call.

## Sequencer logic and flow

The logic bench (tb/ilmdice_logic_tb.sv) drives the model's pins, and so the
RTL sequencer inside it, from a 125 MHz clock with the inputs changing in the
low phase. It keeps the expected contents and compares dout at every rising
edge: every word written and read in both speeds, speed changes on
consecutive reads, cs low with we high, a read right after a write to the same
and to the neighbouring words, reset asserted in the middle of a sequence
(accesses asked for during reset are not taken, and the stored words and
dout survive it) and an unknown address. It prints logic.failures and stops
with an error if it ran no check. The reset test
(tb/ilm_sequencer_reset_tb.sv) counts every output bit of the sequencer
that is unknown from the assertion of reset, with unknown and then known
inputs, to five cycles after its release (logic.reset_unknowns). Its planted
fault leaves the write enable out of the reset.

flow/run.sh takes the RTL through the OpenROAD flow scripts on sky130hd at a
4 ns clock, with ss_n40C_1v60 and ff_n40C_1v95 as the flow's slow and fast
corners, a 5% derate and the timing repair after the clock tree, then times
the routed block at the four Liberty corners one at a time and counts the
router's DRC markers, antenna nets and KLayout DRC markers. The set
flip-flops are left out (dfstp_1 is 1.28 ns from clock to Q at ss_n40C_1v60
against 0.77 to 0.86 ns for dfrtp_1), so rcol_n[1], which resets to 1, is a
reset flip-flop and an inverter; the race bench models it that way. The
clock tree is built from clkbuf_4 and clkbuf_8, two levels as in the race
bench, and the flow times the race bench's own tree at ss_n40C_1v60 beside
it.

Figures of `signoff sim signoff/ilmdice.toml flow` (24 December 2026), the
same in two runs:

| Figure | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|
| setup slack, 5% derate, ns | 0.017 | 0.083 | 1.085 | 1.057 |
| hold slack, 5% derate, ns | 0.051 | 0.165 | 0.253 | 0.265 |

| Figure | Value |
|---|---|
| routing DRC markers, antenna nets, KLayout DRC markers | 0, 0, 0 |
| slew and capacitance violations at the four corners | 0, 0 |
| clock buffer levels from clk to any flip-flop | 2 |
| clock insertion delay at ss_n40C_1v60, routed / race bench's tree | 0.682 / 0.672 ns |
| clock to output at ss_n40C_1v60 (rcol_n[1]), routed / race bench's tree | 1.626 / 1.565 ns |
| wordline-enable delay at ss_cold (race bench, schematic) | 1.99 ns |

The flow's clock to output is Liberty's at 1.60 V, up to the sequencer's
output pin; the race bench times the same path on transistors, through the
macro's output buffers to the decoder, against the enable at every corner
(race_margin, at least 0.3 ns; the row lines settle 1.32 ns after clk at
ss_cold). One flow run takes about 100 CPU seconds and
0.6 GB.

## Datasheet

doc/datasheet.md is written by scripts/datasheet.py (`make sheet`) from the
figures of a signoff run, with the highest clock of each corner and speed
from doc/fmax.csv and its plots from committed scripts. The committed
datasheet is from the values of the CI run of 8b78472 below, and doc/fmax.csv
from `make fmax` on the same circuits (25 December 2026).

## Results

### CI run of 8b78472, extracted column

A clean clone of 8b78472 ran .ci/run with an empty HOME on 25 December 2026:
85.0 minutes (5,100 s) on this 8-core machine, signoff at -j 5, ending in
SIGNOFF OPEN with every failing row on signoff/pending.
signoff/column.toml passed (DRC, LVS, extraction, the column's split at five
corners and its layout fault). In every bench that holds it, column 0 of
each slice is the extracted ilm_column; the other blocks are schematic. The
model rows compare the model with a one-slice transistor read path of the
same netlists. Figures are from that run unless a line says otherwise;
doc/datasheet.md is written from the same run and gives every row at every
corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| pattern_checkerboard (bits read back) | at least 512 | 512 | every corner | met |
| pattern_inverse (bits read back) | at least 512 | 512 | every corner | met |
| rw250_readback (bits) | at least 256 | 256 | tt | met |
| supply_current | at most 1.2 mA | 1.559 mA | tt | missed, open |
| access_fast (clock to dout, fast) | at most 4.0 ns | 3.36 ns | ss_cold | met |
| access_fast_typical (stretch) | at most 2.2 ns | 2.27 ns | tt | missed, open |
| split_robust | at least 200 mV | 295 mV | sf_hot | met |
| split_fast_margin_read0 (3 sigma, 30 samples) | at least 40 mV | 134 mV | sf_hot | met |
| split_fast_margin_read1 (3 sigma, 30 samples) | at least 40 mV | 185 mV | sf_hot | met |
| strike_hold (cells flipped) | 0 | 0 | every corner | met |
| strike_read (stretch, cells flipped of 8) | 0 | 4 | tt, ff_hot, sf_hot | missed, open |
| hold_leakage at 125 C (recorded) | none | 44 nA a bit | fs_cold | recorded |
| pair_strike_charge (recorded) | none | 17.4 to 28.6 fC | every corner | recorded |
| pair_spacing (recorded) | none | 3.61 um | layout of the eight cells | recorded |
| model_access_fast (model against transistors) | within 10% | 3.48% | ss_cold | met |
| model_access_robust (model against transistors) | within 10% | 4.85% | ss_cold | met |
| logic_bench (failed checks) | at most 0 | 0 of 251 | Icarus | met |
| logic_reset (unknown output bits) | at most 0 | 0 (82 checks) | Icarus | met |
| flow_setup (5% derate, 4 ns clock) | at least 0 ns | 0.017 ns | ss_n40C_1v60 | met |
| flow_hold (5% derate) | at least 0 ns | 0.051 ns | ss_n40C_1v60 | met |
| flow_violations (routing, DRC, antenna) | at most 0 | 0 | routed sequencer | met |
| race_margin (project row) | at least 0.3 ns | 0.43 ns | fs_cold | met |
| race_deselected_row (project row) | at least 0.6 vdd | 0.76 vdd | fs_cold | met |
| sa_input_peak (project row, every sample) | at most 200 mV over vdd | 87 mV | ff_hot | met |
| wordline_cut_ps (project row) | at most 200 ps | 62 ps | ss_cold | met |
| precharge_overlap_ps (project row) | at most 0 ps | 0 ps | every corner | met |
| write_driver_idle (project row) | at most 100 mV | 62 mV | fs_cold | met |
| write_driver_release (project row) | at most 0 ps | 0 ps | every corner | met |
| replica_robust_delay (project row) | at least 15 ps | 42.6 ps | ff_hot | met |
| model_split_robust (project row) | at least 200 mV | 287 mV | sf_hot | met |
| model_robust_delay (project row) | at least 15 ps | 45 ps | ff_hot | met |
| flow_clock_levels (project row) | at most 2 | 2 | routed sequencer | met |
| flow_tree_over_race (project row) | at most 0.05 ns | 0.011 ns | ss_n40C_1v60 | met |
| bitline_strike_charge (project row, recorded) | none | 681 fC | ss_cold | recorded |
| column_area (project row, recorded) | none | 1,566 um2 | layout of ilm_column | recorded |
| supply_split_error (project row) | at most 1% | 6e-14% | tt | met |
| start_state_* (project rows) | every cell or check | all | every corner | met |

All five planted faults of ilmdice.toml are caught: the DICE pull-down
fault flips cells in strike_hold; the robust-switch fault fails
replica_robust_delay, model_robust_delay and, since the floorplan's wire
brought the model's fast split at sf_hot to 160 mV, model_split_robust; the
sequencer fault leaves one output bit unknown after reset (logic_reset). The
layout fault of column.toml fails LVS.

Per corner, from the same run (access, race, replica and bitline-strike
benches nominal, sense bench 30 samples):

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| fast access, ns | 2.27 | 3.36 | 1.84 | 2.89 | 1.76 |
| fast split, access bench, mV | 229 | 240 | 234 | 179 | 279 |
| robust split, mV | 369 | 360 | 355 | 295 | 444 |
| wordline cut after sae, ps | 51 | 63 | 39 | 62 | 43 |
| write driver idle drop, mV | 57 | 51 | 60 | 53 | 62 |
| margin read 0 / read 1 (3 sigma), mV | 180 / 235 | 191 / 260 | 208 / 237 | 134 / 185 | 226 / 283 |
| sense-amplifier input over vdd, highest sample, mV | 74 | 54 | 87 | 67 | 82 |
| race margin, ns | 0.64 | 0.72 | 0.56 | 0.94 | 0.43 |
| replica: sae later in robust mode, ps | 67 | 134 | 43 | 74 | 61 |
| model access error, fast / robust, % | 1.42 / 2.28 | 3.48 / 4.85 | 0.73 / 1.28 | 1.32 / 2.27 | 1.44 / 2.19 |
| model robust split, mV | 365 | 422 | 345 | 287 | 440 |
| bitline strike threshold in hold, fC | 2,681 | 681 | 12,027 | 1,521 | 8,013 |

Against the CI run of 6233aa6 (the circuits before this change), the fast
split and the margins at sf_hot are lower (191 to 179 mV, margins 192 / 196
to 134 / 185 mV), because sae lost most of its estimated wire and the replica
was re-trimmed for access (2.28 to 2.27 ns at tt). The race margin is now
timed at the decoder's inputs (design review R27).

The supply current is open at 1.559 mA after four recorded attempts; its
split by block against the budget follows.

### Supply current by block

rw250 gives each block of ilmdice its own 0 V supply source in a copy of the
macro that scripts/gen_benches.py writes from circuits/ (supply_* rows), and
checks that the blocks add up to idd_ma (supply_split_error). The drawn
column has one supply pin, so its amplifier, precharge, write driver and
cells share one figure; the budget's lines are summed to match. Figures from
rw250 at tt on the extracted column, CI run of 8b78472, 25 December 2026
(the same figures as a signoff sim of the same commit):

| Block | Budget, mA | Now, mA |
|---|---|---|
| 16 drawn columns: sense amplifiers, write drivers, column 0's precharge and cells | 0.465 | 0.679 |
| control, with pre_n and wen | 0.16 | 0.282 |
| sequencer's output buffers and the lines they drive | 0.09 | 0.180 |
| replica, sae, clamp and cut | 0.12 | 0.163 |
| column 1's cells and precharge (16) | 0.125 | 0.155 |
| decoder and wordline drivers | 0.10 | 0.099 |
| total (supply_current) | 1.05 | 1.559 |

Only the decoder is within its line. The sequencer's line was set before
the write data lines had any wire: on the floorplan they add about 0.07 mA,
since rw250's data toggles on every write. The attempts, and the split by
device group inside the blocks, are in doc/notes/supply_current.rst.

supply_current leaves out the sequencer's registers and clock tree. Their
RTL runs in d_cosim and draws nothing in rw250, so the sequencer's line
counts only its kit output buffers, and the macro draws more than the total
shows. rw250 with the sequencer as kit cells (ilmdice design review, Review
after the specification was built, R41) is not built yet.

### Bench costs

What each bench cost in the CI run of 19bd0ea on this 8-core machine (clean
clone, empty HOME, signoff at -j 5, one ngspice thread a run, 25 December
2026), from ngspice's own accounting in the run's logs (`make costs`).
Analysis time is ngspice's CPU time for the analyses, and elapsed its wall
time including reading the deck (about 20 s for a whole-macro deck). Largest
program is ngspice's own peak size. The strike and pair-charge decks run
their analyses from .control, where ngspice prints no accounting; they take
under 10 s a run. The flow bench (Yosys and OpenROAD), run again by hand
under /usr/bin/time in the same clone, took 74 s of CPU with a peak of
0.60 GB, and the logic bench under a second, outside the table.

| Bench | ngspice runs | Iterations | Time points | Rejected | Analysis time | Elapsed | Largest program |
|---|---|---|---|---|---|---|---|
| pattern_cb | 5 | 322,490 | 82,282 | 22,781 | 122.5 min | 124.3 min | 4.28 GB |
| pattern_inv | 5 | 322,429 | 82,256 | 22,755 | 121.1 min | 122.7 min | 4.28 GB |
| sense | 150 | 1,958,573 | 505,270 | 137,219 | 97.3 min | 104.1 min | 0.99 GB |
| access | 5 | 54,127 | 13,831 | 3,784 | 22.3 min | 23.7 min | 4.24 GB |
| rw250 | 1 | 38,935 | 9,766 | 2,701 | 16.1 min | 16.4 min | 4.23 GB |
| race | 5 | 35,754 | 11,346 | 105 | 2.7 min | 2.9 min | 1.04 GB |
| model | 25 | 51,757 | 13,692 | 3,340 | 1.6 min | 2.3 min | 0.98 GB |
| fault replica_robust_switch_model_delay | 25 | 51,688 | 13,671 | 3,352 | 1.3 min | 1.9 min | 0.98 GB |
| fault replica_robust_switch_model | 25 | 51,688 | 13,671 | 3,352 | 1.3 min | 1.9 min | 0.98 GB |
| fault replica_robust_switch | 5 | 20,487 | 5,304 | 1,477 | 0.5 min | 0.7 min | 0.75 GB |
| replica | 5 | 20,635 | 5,356 | 1,497 | 0.5 min | 0.7 min | 0.75 GB |
| leak | 10 | 40,224 | 20,080 | 0 | 0.3 min | 0.4 min | 0.21 GB |
| fault dice_n3_pulldown | 5 (5 from .control, not counted) | | | | | | |
| qcrit_pair | 5 (5 from .control, not counted) | | | | | | |
| seu_bitline | 5 (5 from .control, not counted) | | | | | | |
| seu_hold | 5 (5 from .control, not counted) | | | | | | |
| seu_read | 5 (5 from .control, not counted) | | | | | | |
| all | 291 | 2,968,787 | 776,525 | 202,363 | 387.4 min | 402.0 min | |

The run took 84.0 minutes (5,038 s), ending in SIGNOFF OPEN with every
failing row on signoff/pending. The specification table took 4,824 s and
the planted faults 173 s. A datasheet written from its values.csv equals the
committed one, from the CI run of 8b78472, in every figure it prints. With
five whole-macro runs sharing the machine, the pattern, sense, access and
rw250 benches took 12 to 25% more CPU time than on two cores.

On two cores (`taskset -c 0,1`, signoff at -j 2) the CI run of 0cc4e77,
with decks that differ only in the accounting option of four .control
decks, took 179.7 minutes (10,780 s) and 337.0 minutes of ngspice analysis
time: pattern_cb 109.1, pattern_inv 105.8, sense 82.9, access 17.8 and
rw250 12.9 minutes, the rest under 4 each. This misses both aims of R23:
under 110 minutes on two cores, and so CI's limit of 120, and under 45 on
eight. The ten pattern runs alone need 218 minutes of ngspice time, 109
minutes on two cores, and no setting cut the work at equal accuracy
(doc/notes/simulation_cost.rst).

### Crossings

`make crossings` runs each block's shortest bench, and the access bench, at
ss, 1.98 V, -40 C and at ff, 1.62 V, 125 C, outside CI. The figures below
are from its run of 25 December 2026 on the circuits of 8b78472 (extracted
column, nominal).

| Figure | ss, 1.98 V, -40 C | ff, 1.62 V, 125 C |
|---|---|---|
| race margin, ns | 0.410 | 0.826 |
| deselected row select while wle rises, of vdd | 0.75 | 0.80 |
| fast access, ns | 2.05 | 2.49 |
| fast split, access bench, mV | 300 | 175 |
| robust split, mV | 468 | 280 |
| wordline cut after sae, ps | 43 | 62 |
| precharge overlap, ps | 0 | 0 |
| write driver idle drop, mV | 67 | 46 |
| write driver release overlap, ps | 0 | 0 |
| cells flipped by a node strike in hold | 0 | 0 |
| pair strike threshold, fC | 23.8 | 20.7 |
| bitline strike threshold in hold, fC | 3,461 | 5,979 |
| sense bench split, read 0 / read 1, mV | 347 / 391 | 220 / 236 |
| sense-amplifier input above vdd, mV | 77 | 65 |
| start checks (access, race, sense, strike benches) | all | all |

Nothing missed a row at the crossings. The closest is the race margin at
ss, 1.98 V (0.410 ns against the 0.3 ns row). An earlier run of the same
benches, with the write enable's 8 um pull-up, gave a release overlap of
27.7 ps at ss, 1.98 V (doc/notes/write_enable_timing.rst). The stretch row
access_fast_typical (2.2 ns, a tt row) is not judged there.

Earlier costs, for comparison with the bench costs above: the last CI run
on the schematic column (2d183af) took 61 minutes, with pattern runs of 11
to 13 minutes and sense runs of 0.7 to 1.1 minutes. Once the extracted
column came in, the unfinished run of 83cf20b took 27 to 31 minutes a
pattern run, 237 to 279 s an access run and about 120 s a sense run, and
went past CI's 120 minutes.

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

`make typ` and `make corners` end in make's "Error 1" while a row they judge
is missed (supply_current and the two stretch rows today): `signoff sim`
exits non-zero after printing every figure. signoff/pending lists those rows.
On 24 December 2026, on the circuits of 6233aa6, `make typ` took 27.6
minutes, `make corners` 62.4 minutes and `make mc` 41.4 minutes (at -j 4),
each with no other miss. They were not run again on 8b78472, whose benches
ran in CI and, outside it, access, sense, race, replica and model at the
five corners.

`make corners` runs every bench at the five corners, `make mc` the mismatch
runs of the sense bench, and `make seu` the strike, leakage and pair-charge
benches. `make layout` draws the core cells in Magic and `make pex` runs
their DRC, LVS and extraction (signoff/column.toml). `make model` runs the
model bench at the five corners and writes the fitted parameters with the
model's errors into the table of the Timed model section above. `make logic` runs the logic bench,
the reset test and the sequencer's flow. `make fmax` runs benches/slice_rw.sp
at every corner and at clock periods from 3 to 8 ns, outside CI (40 one-slice
runs, about 13 minutes at two at a time), and records each corner's highest
clock in doc/fmax.csv. `make sheet` writes doc/datasheet.md and its plots from
the values.csv of a signoff run (SHEET_VALUES, by default that of `make
check`, and SHEET_RUN to name it) and doc/fmax.csv; it first runs slice_rw at
tt and seu_hold at tt and sf_hot for the plots, and installs matplotlib if it
is missing. `make benches` writes the whole-macro decks again from
scripts/gen_benches.py.

The flow needs OpenROAD, Yosys and the OpenROAD flow scripts ($FLOW_HOME,
/opt/orfs/flow on the project's machines), and the model bench Verilator 5.

CI (.ci/run) runs `make check` with signoff's -j from scripts/ci_jobs.py:
the cores the job may use, and no more whole-macro runs at once than the
available memory holds at 4.5 GB each (5 on the 8-core, 24 GB machine here,
2 on a 2-core one). `JOBS=N` overrides it. Every deck prints ngspice's
accounting, except those that run their analyses from .control, where
ngspice prints none. `make costs` sums each bench's iterations, time points,
rejected points, analysis time and largest program size from the logs of
the last signoff run, and CI prints the same table after the verdict.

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

What the simulation time is spent on, and the ngspice settings tried
against it (none kept), are in doc/notes/simulation_cost.rst.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE file a block; ilm_slice, ilm_array and ilmdice are the levels above |
| rtl/ | the sequencer |
| model/ | the timed real-number model of the macro |
| tb/ | the logic bench around the model and the sequencer's reset test, in Icarus |
| flow/ | the sequencer's OpenROAD flow (flow/run.sh), its SDC and its timing scripts |
| benches/ | ngspice decks; access, pattern_cb, pattern_inv and rw250 are written by scripts/gen_benches.py; benches/model/ holds the model bench's decks and harness |
| signoff/ | the configuration, the copy of the locked limits, and the open items |
| tests/ | tests of the benches' measurements, and the planted faults |
| doc/ | the datasheet, design review and notes on design failures |
