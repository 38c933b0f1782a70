Strikes during a read
=====================

seu_read strikes each storage node, for both stored values, in a cell being
read (precharge off, read wordline on). A write now opens the wordlines of
its own column only, so no cell is half-selected and those cases are gone
from the bench. 4 of the 8 cells flip at tt and sf_hot (schematic, signoff
sim at those corners on the column-decoded bench), so the stretch row
strike_read is unmet. Every cell holds for the same strikes in hold
(seu_hold, 0 flips at all corners).

Cause: the struck node drags its floating bitline to about -0.6 V (0.31 pC
is about eleven times the bitline's charge). The other read-side node of the
cell has lost its pull-down, because that pull-down is gated by the struck
node or by its neighbour, while its bitline is still near vdd. The read port
then writes the opposite value into n0 and n1 together. A strike that starts
after the wordline is fully up does not flip the cell at tt, so the bench
starts each strike as the wordline crosses half the supply.

Tried, in a copy and at tt only: read access at L = 0.3 um (8 flips),
pull-downs of 1.26 um (8 flips), pull-ups of 0.84 um (0 to 8 flips across the
corners, at a cost in writability). Sizing alone does not close it.

Next: a decoupled read port, with the bitline discharged through a read
wordline device in series with a device gated by a storage node, so that no
storage node sees a bitline during a read. It adds two devices a cell and
changes the read current budget.
