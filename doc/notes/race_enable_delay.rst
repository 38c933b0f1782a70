Race margin at fs_cold
======================

With the sequencer's flip-flops behind a two-level clock tree, the race bench
gave 0.31 ns of margin at fs_cold with dfxtp_1 and 0.29 ns with dfrtp_1, the
flip-flop that the sequencer's asynchronous reset synthesises to. The project
row asks for 0.3 ns at every corner.

Cause: at fs_cold (1.98 V, -40 C) the enable delay of six inverters at
L = 0.5 um shrank to 0.90 ns, faster than the flop, buffer and NAND3 path
shrank.

Fix: the six delay inverters are at L = 0.55 um. The margin is now 0.39 ns at
fs_cold and 0.54 to 0.89 ns elsewhere, and the enable rises 1.35 ns after clk
at tt (race bench, schematic). Eight inverters at L = 0.5 um gave 0.52 ns at
fs_cold but cost 0.2 ns of access at tt.
