Sense enable stuck high
=======================

In the first read-path run the replica bitline discharged within 0.25 ns of
the replica launch, but sae sat at vdd from time zero and only fell after the
replica fired. The wordline enable waits for sae to be low, so the real
wordline rose late, after sae, and nothing was sensed.

Cause: the detector on the replica bitline inverts, and the driver behind it
had three more inverting stages, so sae was the complement of what was meant.

Fix: the driver is two stages (4/2 um, then 20/10 um into the 16 sense
amplifiers and about 150 fF of wire). sae now rises about 0.1 ns after the
read wordline at tt (schematic, bring-up run of the read path).
