Sense amplifier latch hysteresis
================================

The first cut of ilm_sense had its NAND output latch straight on the
StrongARM's internal nodes. A staircase of input steps, run up and then down,
switched at +2.5 mV and -2.4 mV, and at first the decision carried a 40 mV
systematic error.

Cause: the latch's held state loaded the two StrongARM nodes unequally, so
the last result pulled the next decision towards itself.

Fix: each StrongARM node drives a 1.5/1 um inverter, and a NOR latch behind
the inverters holds dout. The hysteresis is now under 0.25 mV. With a 4/0.3 um
input pair and a 2/0.3 um latch the offset sigma was 9.9 mV, so the input
pair is 8/0.3 um and the latch 4/0.3 um, which gives 6.1 mV over 30 samples
and 5.0 mV over 100 at tt (offset bench of the sense amplifier alone,
schematic). It resolves 40 mV in 0.23 ns at ss_cold.
