<!-- Written by scripts/datasheet.py from the values.csv of CI run of 8b78472, 25 December 2026 and doc/fmax.csv. Run `make sheet` again rather than editing it. -->

# ilmdice datasheet

ilmdice is a 16-word by 16-bit static RAM macro in SKY130 for the configuration and lane
tables of a radiation-tolerant optical-link transceiver. Every bit is a Dual Interlocked Storage
Cell (DICE) whose four storage nodes hold the state in two interlocked pairs, so a strike on one
node is restored by the other three. A pin selects one of two read speeds: fast, timed for
access, and robust, timed by a longer replica bitline for a larger split. The macro works from
1.62 to 1.98 V and from -40 to 125 C.

The array is 8 rows of 32 columns. Each of the 16 bit slices holds two columns, a write driver
and a StrongARM sense amplifier timed by the replica. A SystemVerilog sequencer on
sky130_fd_sc_hd registers the request at the rising clock edge and drives the analog blocks
through kit buffers. The access happens in the high phase of the clock and precharge in the low
phase.

## Block diagram and pins

```
 clk rst_n cs we robust addr[3:0] din[15:0]
   |
 ilm_sequencer (flip-flops and kit buffers)
   | ra, ra_n, wcol, rcol_n, rd, wr, rob, w[15:0]
   v
 ilm_ctrl: clock buffer, wordline-enable delay --> ilm_decoder: rwl[15:0], wwl[15:0]
   | pre_n, wle, wen, ren                               ^        |
   v                                          cut0_n, cut1_n     v
 ilm_replica (rob adds a segment) ----- sae -----> ilm_array: 16 bit slices
                                                          |
                                                     dout[15:0]
```

| Pin | Direction | Function |
|---|---|---|
| clk | in | a rising edge starts a cycle, the access is in the high phase and precharge in the low phase |
| rst_n | in | sequencer reset, active low, the macro idles with precharge on |
| cs | in | access in this cycle |
| we | in | 1 write, 0 read |
| robust | in | read speed, 0 fast and 1 robust |
| addr[3:0] | in | word address |
| din[15:0] | in | write data |
| dout[15:0] | out | read data, held until the next read, 10 fF load in every bench |
| vdd, vss | supply | 1.62 to 1.98 V |

## Write and read cycles

The sequencer takes cs, we, robust, addr and din at the rising edge of clk. After the wordline-enable delay the addressed write wordline and the write drivers, or the replica and the addressed read wordline, turn on. On a read the replica fires sae, which also cuts the read wordline, and dout changes shortly after. It holds until the next read. At the falling edge the wordlines close and precharge returns.

The inputs are timed from the clock's arrival at the sequencer's registers, which in the routed block comes from 0.236 ns (ff_n40C_1v95) to 0.682 ns (ss_n40C_1v60) after clk over the flow's four Liberty corners (flow bench on commit 68818f0, with the wires extracted from the routed layout). As the flow's constraints time them with the 4 ns clock, each input must be settled 2.4 ns before the registers' mean arrival and held until 0.2 ns after it, so the chip's clock tree must be balanced to these registers and not to the clk pin.

![Write and read cycles](timing_rw.png)

The plot is from benches/slice_rw.sp at tt and 125 MHz (`build/sheet/timing/spec/slice_rw/tt_period_8e-09`, commit 8b78472). The bench holds one slice with the extracted column, the control, decoder and replica as schematic, and one copy of each load of the other 15 slices whose current is mirrored 14 more times. It writes 0 to word 14 and 1 to word 15 of the slice, both of which held the opposite value, then reads both in fast and then in robust mode. The read wordline opens with the write wordline on a write, and on a read it is cut shortly after sae rises.

## Highest clock

A period passes at a corner and speed when the slice's two writes land, both reads of that speed return their data 0.3 ns before the next edge and toggle dout, sae rises before the clock falls (so the replica and not the clock ends the read), and the split keeps 90% of its value at 8 ns, in robust mode also 200 mV. The clock has a 50% duty cycle. The highest clock is the shortest period that passes along with every longer one. These are one-slice runs without mismatch, so they hold for nominal devices only.

sae must rise within the high phase of the clock. At 8 ns it comes 1.39 to 2.78 ns after the edge over the corners. At ss_cold and sf_hot the shortest periods lose the write too, because the wordline-enable delay takes all or most of the high phase and the write wordline hardly opens. dout may settle after the clock falls, as long as it is there 0.3 ns before the next edge.

| Corner | Fast mode | Run | Robust mode | Run |
|---|---|---|---|---|
| tt | 250 MHz (4 ns) | `build/fmax/run/spec/slice_rw/tt_period_4e-09` | 250 MHz (4 ns) | `build/fmax/run/spec/slice_rw/tt_period_4e-09` |
| ss_cold | 182 MHz (5.5 ns) | `build/fmax/run/spec/slice_rw/ss_cold_period_5.5e-09` | 167 MHz (6 ns) | `build/fmax/run/spec/slice_rw/ss_cold_period_6e-09` |
| ff_hot | 333 MHz (3 ns), the shortest period tried | `build/fmax/run/spec/slice_rw/ff_hot_period_3e-09` | 286 MHz (3.5 ns) | `build/fmax/run/spec/slice_rw/ff_hot_period_3.5e-09` |
| sf_hot | 200 MHz (5 ns) | `build/fmax/run/spec/slice_rw/sf_hot_period_5e-09` | 200 MHz (5 ns) | `build/fmax/run/spec/slice_rw/sf_hot_period_5e-09` |
| fs_cold | 333 MHz (3 ns), the shortest period tried | `build/fmax/run/spec/slice_rw/fs_cold_period_3e-09` | 333 MHz (3 ns), the shortest period tried | `build/fmax/run/spec/slice_rw/fs_cold_period_3e-09` |

Every period of the sweep, from signoff sim of slice_rw at tt, ss_cold, ff_hot, sf_hot, fs_cold and 3, 3.5, 4, 4.5, 5, 5.5, 6, 8 ns (commit 8b78472, 2026-12-25):

| Corner | Speed | 3 ns | 3.5 ns | 4 ns | 4.5 ns | 5 ns | 5.5 ns | 6 ns | 8 ns |
|---|---|---|---|---|---|---|---|---|---|
| tt | fast | sae after the clock fell | sae after the clock fell | pass | pass | pass | pass | pass | pass |
| tt | robust | sae after the clock fell | sae after the clock fell | pass | pass | pass | pass | pass | pass |
| ss_cold | fast | write failed | write failed | sae after the clock fell | sae after the clock fell | sae after the clock fell | pass | pass | pass |
| ss_cold | robust | write failed | write failed | sae after the clock fell | sae after the clock fell | sae after the clock fell | sae after the clock fell | pass | pass |
| ff_hot | fast | pass | pass | pass | pass | pass | pass | pass | pass |
| ff_hot | robust | sae after the clock fell | pass | pass | pass | pass | pass | pass | pass |
| sf_hot | fast | write failed | sae after the clock fell | sae after the clock fell | sae after the clock fell | pass | pass | pass | pass |
| sf_hot | robust | write failed | sae after the clock fell | sae after the clock fell | sae after the clock fell | pass | pass | pass | pass |
| fs_cold | fast | pass | pass | pass | pass | pass | pass | pass | pass |
| fs_cold | robust | pass | pass | pass | pass | pass | pass | pass | pass |

At each corner's 8 ns run (extracted column, rest schematic):

| Corner | Fast access, ns | Robust access, ns | Fast sae, ns | Robust sae, ns | Fast split, mV | Robust split, mV |
|---|---|---|---|---|---|---|
| tt | 2.263 | 2.326 | 1.803 | 1.871 | 280.9 | 425.8 |
| ss_cold | 3.362 | 3.493 | 2.647 | 2.782 | 286.4 | 398.4 |
| ff_hot | 1.83 | 1.87 | 1.474 | 1.52 | 290.7 | 426.5 |
| sf_hot | 2.879 | 2.945 | 2.311 | 2.384 | 221.3 | 343.1 |
| fs_cold | 1.755 | 1.812 | 1.386 | 1.447 | 337.1 | 505.5 |

## Figures at each corner

From CI run of 8b78472, 25 December 2026. Each row names the netlist it was simulated on. Limits are the specification's and the project's own rows, and the sign-off verdict is signoff's.

![Access and split against corner](access_split.png)

The plot shows access and split against corner. Circles are slice_rw at 8 ns from the highest-clock sweep, squares the whole-macro access bench of this run where it ran.

### Read access and bitline split

Access is from the rising clock edge to dout at vdd/2 with 10 fF on dout. The split is the differential at the sense-amplifier inputs when sae crosses vdd/2. The margin rows take the fast-mode split less four sigma of the amplifier's offset over 30 fixed-seed mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| access_fast | at most 4 | 2.27 | 3.36 | 1.84 | 2.89 | 1.76 | ns | extracted column, rest schematic |
| access_fast_typical | at most 2.2, stretch | 2.27 |  |  |  |  | ns | extracted column, rest schematic |
| split_robust | at least 200 | 369 | 360 | 355 | 295 | 444 | mV | extracted column, rest schematic |
| split_fast_margin_read0 (3sigma of 30 samples) | at least 40 | 180 | 191 | 208 | 134 | 226 | mV | extracted column, rest schematic |
| split_fast_margin_read1 (3sigma of 30 samples) | at least 40 | 235 | 260 | 237 | 185 | 283 | mV | extracted column, rest schematic |
| sa_input_peak (every sample) | at most 200 | 73.5 | 54.2 | 86.8 | 66.5 | 81.8 | mV | extracted column, rest schematic |
| wordline_cut_ps | at most 200 | 51.1 | 62.5 | 38.9 | 61.5 | 43.0 | ps | extracted column, rest schematic |
| replica_robust_delay | at least 15 | 66.8 | 134 | 42.6 | 74.0 | 60.7 | ps | schematic |

### Main function

The pattern benches write a checkerboard and its inverse through all 16 words of the whole macro and read them back in both speeds at 125 MHz. rw250 alternates writes and fast reads at 250 MHz from a supply ramp.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| pattern_checkerboard | at least 512 | 512 | 512 | 512 | 512 | 512 | bits | extracted column, rest schematic |
| pattern_inverse | at least 512 | 512 | 512 | 512 | 512 | 512 | bits | extracted column, rest schematic |
| rw250_readback | at least 256 | 256 |  |  |  |  | bits | extracted column, rest schematic |

### Supply current and leakage

The supply current is the mean over the alternating writes and fast reads of rw250 at 250 MHz, typical corner only. It leaves out the sequencer's registers and clock tree, whose RTL draws nothing in the deck, so the macro draws more than this figure. Hold leakage is per bit at 125 C at every process and supply.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| supply_current | at most 1.2 | 1.56 |  |  |  |  | mA | extracted column, rest schematic |
| hold_leakage (temp=125) | recorded | 5.78 | 0.971 | 31.4 | 0.858 | 44.3 | nA | schematic |

### Strikes

A strike is a triangular current of 0.31 pC with 100 ps rise and fall at one storage node. The pair and bitline rows are the least charge that flips a cell.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| strike_hold | at most 0 | 0 | 0 | 0 | 0 | 0 | cells | schematic |
| strike_read | at most 0, stretch | 4 | 3 | 4 | 4 | 0 | cells | schematic |
| pair_strike_charge | recorded | 22.3 | 17.4 | 28.6 | 17.4 | 28.0 | fC | schematic |
| bitline_strike_charge | recorded | 2,681 | 681 | 12,027 | 1,521 | 8,013 | fC | schematic |

![Strike in hold](strike_hold.png)

The plot shows a strike on n0 of a cell holding 0 and of a cell holding 1, from seu_hold at tt and sf_hot (`build/sheet/strike/spec/seu_hold`, commit 8b78472). The struck node is driven past the rail while the pulse lasts, and the cell's other nodes pull it back within about 0.2 ns after it ends.

### Timing inside the macro

These rows hold the sequencing that the access figures rely on.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| race_margin | at least 0.3 | 0.643 | 0.72 | 0.564 | 0.936 | 0.432 | ns | schematic |
| precharge_overlap_ps | at most 0 | 0 | 0 | 0 | 0 | 0 | ps | extracted column, rest schematic |
| write_driver_idle | at most 100 | 57.0 | 50.8 | 59.5 | 52.8 | 61.5 | mV | extracted column, rest schematic |
| write_driver_release | at most 0 | 0 | 0 | 0 | 0 | 0 | ps | extracted column, rest schematic |

### Drawn column

Column 0 of every slice is this drawn column. Its area is the bounding box of ilm_column in the GDS. Pair spacing is the least distance between the diffusions of the two nodes of one interlocked pair.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| column_area | recorded | 1,566 |  |  |  |  | um2 | script |
| pair_spacing | recorded | 3.61 |  |  |  |  | um | script |

![Drawn column](ilm_column_layout.png)

### Start states

Every bench that starts from set node voltages counts what holds just before its first edge or strike.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| start_state_access | at least 256 | 256 | 256 | 256 | 256 | 256 | cells | extracted column, rest schematic |
| start_state_checkerboard | at least 256 | 256 | 256 | 256 | 256 | 256 | cells | extracted column, rest schematic |
| start_state_inverse | at least 256 | 256 | 256 | 256 | 256 | 256 | cells | extracted column, rest schematic |
| start_state_leak | at least 33 | 33 | 33 | 33 | 33 | 33 | checks | schematic |
| start_state_model | at least 29 | 29 | 29 | 29 | 29 | 29 | checks | model against extracted column, rest schematic |
| start_state_qcrit_pair | at least 4 | 4 | 4 | 4 | 4 | 4 | checks | schematic |
| start_state_race | at least 5 | 5 | 5 | 5 | 5 | 5 | checks | schematic |
| start_state_replica | at least 5 | 5 | 5 | 5 | 5 | 5 | checks | schematic |
| start_state_sense (every sample) | at least 8 | 8 | 8 | 8 | 8 | 8 | checks | extracted column, rest schematic |
| start_state_seu_bitline | at least 34 | 34 | 34 | 34 | 34 | 34 | checks | schematic |
| start_state_seu_hold | at least 35 | 35 | 35 | 35 | 35 | 35 | checks | schematic |
| start_state_seu_read | at least 35 | 35 | 35 | 35 | 35 | 35 | checks | schematic |

### Model against transistors

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| model_access_fast | at most 10 | 1.42 | 3.48 | 0.728 | 1.32 | 1.44 | % | model against extracted column, rest schematic |
| model_access_robust | at most 10 | 2.28 | 4.85 | 1.28 | 2.27 | 2.19 | % | model against extracted column, rest schematic |
| model_robust_delay | at least 15 | 69 | 134 | 45 | 74 | 61 | ps | model against extracted column, rest schematic |
| model_split_robust | at least 200 | 365 | 422 | 345 | 287 | 440 | mV | model against extracted column, rest schematic |

### Sequencer logic and flow

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| flow_clock_levels | at most 2 | 2 |  |  |  |  | buffers | script |
| flow_hold | at least 0 | 0.0509 |  |  |  |  | ns | script |
| flow_setup | at least 0 | 0.0171 |  |  |  |  | ns | script |
| flow_tree_over_race | at most 0.05 | 0.0105 |  |  |  |  | ns | script |
| flow_violations | at most 0 | 0 |  |  |  |  | markers | script |
| logic_bench | at most 0 | 0 |  |  |  |  | checks | script |
| logic_reset | at most 0 | 0 |  |  |  |  | bits | script |

### Other rows of this run

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| race_deselected_row | at least 0.6 | 0.774 | 0.783 | 0.781 | 0.796 | 0.758 | vdd | schematic |
| supply_blocks_sum | recorded | 1.56 |  |  |  |  | mA | extracted column, rest schematic |
| supply_columns | recorded | 0.679 |  |  |  |  | mA | extracted column, rest schematic |
| supply_ctrl | recorded | 0.282 |  |  |  |  | mA | extracted column, rest schematic |
| supply_decoder | recorded | 0.0995 |  |  |  |  | mA | extracted column, rest schematic |
| supply_replica | recorded | 0.163 |  |  |  |  | mA | extracted column, rest schematic |
| supply_second_columns | recorded | 0.155 |  |  |  |  | mA | extracted column, rest schematic |
| supply_sequencer | recorded | 0.18 |  |  |  |  | mA | extracted column, rest schematic |
| supply_split_error | at most 1 | 5.7e-14 |  |  |  |  | % | extracted column, rest schematic |

## What was not run

The macro has no feedback amplifier and no self-biased block, so stability and start-up do not apply. Start from a supply ramp with reset asserted is covered by rw250.

Noise was not simulated. ngspice's devices are silent in transient, and the read margin rows take the sense amplifier's offset from mismatch instead.

Mismatch covers only the sense amplifier and one bitline pair (the margin rows). The highest-clock sweep and the timing plot are nominal.

The crossings of supply and temperature (ss at 1.98 V and -40 C, ff at 1.62 V and 125 C) are run by `make crossings` and are not in this datasheet.

Only one column is drawn. The other column of each slice, the decoder, control and replica are schematic, with estimated wire loads along the array. The flow routes the sequencer, but no layout of the whole macro exists, so the only extracted figures are those of ilm_column. The strike benches hold schematic cells only.

The whole-macro decks were not run with the column as schematic for a comparison in signoff: signoff/pending gives the reason and a run by hand.

Total dose, aging, electromigration and supply drop along the rails were not analysed. Strikes are single-node and single-bitline currents; a strike that reaches two nodes of a cell at once is bounded only by the pair's threshold charge.

