Sense amplifier kickback
========================

When sae fell, the inputs of ilm_sense rose to 2.19 V at tt (vdd + 0.39 V)
in the access bench, and firing pulled the high bitline from 1.83 to 1.25 V.
The input pair (8/0.3 um) holds about 20 fC of channel charge while its tail
conducts. At firing that charge is drawn from the inputs, and when sae falls
and the tail and drains reset it is pushed back out through the gates. The
PMOS mux and the precharge take it away too slowly to stop the overshoot.

We tried the following in a one-column deck (one amplifier, the column's
eight cells, precharge, both mux legs and the write driver, sae from a
sky130_fd_sc_hd__buf_8 into 150 fF and 15 more amplifiers), schematic,
nominal. The figure is the highest input above vdd after sae falls.

======================================  =======  =======
Attempt                                 tt, mV   ff_hot, mV
======================================  =======  =======
first cut                               245      286
drain reset devices removed             131      153
input clamp after sae falls, 1 um       137      159
input clamp after sae falls, 2 um       92       104
input clamp after sae falls, 3 um       67       73
input clamp after sae falls, 4 um       53       58
======================================  =======  =======

The one-column deck reads lower than the access bench (245 against 390 mV
at tt), so we keep a margin of about 2 against the 200 mV row. Removing the
drain reset leaves the drains at vdd - Vt and the decision dependent on the
last one, so it was not kept. Neutralising devices driven from sae in
antiphase would cancel the charge, but they add about 20 fF of channel to
each input during the bitline swing, which costs more split than the clamp.

Fix: a PMOS of 3 um from each input to vdd, on for 0.3 to 0.6 ns after sae
falls (a one-shot of a NAND of sae_n and sae delayed by two long inverters).
It is off while sae is high, so it plays no part in the decision. The
one-column deck gives 56 to 73 mV at the five corners, and the sense bench
at tt prints input_peak_mv = 83 mV. Each input gains about 1.5 fF.

Drawn column
------------

With the extracted column in the sense bench the peak came back: 196 mV at
tt and 218 mV at fs_cold (nominal, sense bench, 23 December 2026). At
fs_cold the inputs peaked at 13.0 ns, while clamp_n was still at 1.38 V and
only reached ground 100 ps later. The one-shot's first inverter (0.84/0.42
um) and the NAND's 1 um stack now drive the wiring of a 61 um tall
amplifier, so the clamp came on after the kick instead of with it. A first
look had blamed the column select, which the bench then switched in the low
phase of the clock, right on top of sae's fall; the bench now switches it
0.4 ns after the clock edge, as the sequencer does, and the peak was still
196 mV at tt. The inverter became 2/1 um and the NAND's stack 2 um, and the
peak fell to 72 mV at tt and 78 mV at fs_cold. The extracted amplifier also
shows a systematic offset of -3.5 to -5.5 mV with no mismatch, which the
margin rows carry.

One one-shot for all amplifiers
-------------------------------

Each amplifier's one-shot (the sae_n inverter, two long inverters and the
NAND) switched four nodes of 10 to 13 fF of wiring on every read, in all 16
amplifiers, and loaded sae as well. The one-shot now sits in the replica, off
its own sae_n, and drives clamp_n to the 16 clamps through a 6/8 um inverter
(circuits/ilm_replica.sp). clamp_n follows sae's fall by one stage, as the
local one did, so the clamp still comes on with the kick. Nominal sense
bench figures with the clamp in the replica and the redrawn amplifier (24
December 2026):

=========  ===============  ===============
Corner     input over vdd   offset, nominal
=========  ===============  ===============
tt         71 mV            -5.5 mV
ss_cold    52 mV            -3.5 mV
sf_hot     64 mV            -5.5 mV
fs_cold    79 mV            -6.5 mV
=========  ===============  ===============

The mismatch samples of every corner are in the CI run. The supply current
this saves is in supply_current.rst.
