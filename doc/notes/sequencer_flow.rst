The sequencer's flow and the race bench's flip-flops
=====================================================

The race bench (design review R8) times the sequencer's outputs to the
decoder against the wordline enable, with 30 dfrtp_1 behind a two-level
clock tree. The RTL resets rcol_n[1] to 1, not to 0.

What could fail
---------------

Left free, synthesis may build rcol_n[1] from a set flip-flop (whether the
flow's first run did is not recorded here). dfstp_1 is 1.28 ns from clock to Q at ss_n40C_1v60 against 0.77 to 0.86 ns
for dfrtp_1 (Liberty), so that one row line would have come out about
0.4 ns later than the race bench assumed, where the bench's least margin
is 0.38 ns at fs_cold against the project's 0.3 ns.

Fix
---

The set and set-reset flip-flops are on the flow's don't-use list
(flow/config.mk), so rcol_n[1] is a dfrtp_1 followed by an inverter, and the
race bench builds it the same way (dfrtp_1 and inv_2). The race margins in
the CI run of 6233aa6 (schematic): fs_cold 0.380 ns, tt 0.587, ss_cold
0.655 (0.67 before), ff_hot 0.527 (0.54 before), sf_hot 0.876.

The flow also times the race bench's own tree (flow/race_tree.v) at
ss_n40C_1v60 beside the routed one: insertion delay 0.682 ns routed against
0.672 ns, clock to output 1.626 ns (rcol_n[1]) against 1.565 ns. The project
rows flow_clock_levels (at most 2) and flow_tree_over_race (at most 0.05 ns)
hold the routed tree to what the race bench assumes.

Still thin
----------

The SDC asks the outputs 1.6 ns after clk at the slow corner, which is what
the race margin allows, and the worst setup slack is 0.017 ns at
ss_n40C_1v60 with the 5% derate (flow bench, CI run of 6233aa6). A longer
enable delay would give the outputs more room but lengthens every access.
