Write enable and the row-gated enable
=====================================

The row select became a NAND4 with wle (doc/notes/supply_current.rst), and
the dummy write wordline in ilm_ctrl became a copy of the new path that
fires on writes only. Two project rows then failed on the access bench, and
one fix was tried and undone. All figures are from the access bench with the
extracted column, 24 December 2026.

Write enable behind the wordline
--------------------------------

write_driver_release counts the time that wen is below vdd - 0.4 V while a
write wordline is above 0.4 V. At ss, 1.98 V, -40 C it read 27.7 ps, and at
ff_hot and fs_cold 38.8 and 21.0 ps, all at the start of a write, not the
end: the wordline now rises through a NAND4 and a NOR2 instead of an
inverter and a NOR3 and came up before wen, whose 8 um pull-up drives the
16 write drivers and 106 fF of wire. wen's pull-up is now 12 um and the
NMOS stack that pulls wen_x down 3 um, and the row reads 0 ps at every
corner.

Dummy wordline too late
-----------------------

With its NAND4 pull-up at half the decoder's width (0.42 against 0.84 um)
the dummy fell 0.37 ns after the write wordline at ss_cold, and precharge
and wen waited for it. The write drivers' idle pull-ups then had too little
of the low phase left, and write_driver_idle read 140 mV at ss_cold against
its 100 mV. At 0.6 um the dummy still falls after every write wordline
(write_driver_release 0 ps) and the idle drop is 51 mV at ss_cold.

Widening the row select's pull-up to 1.5 um, to end the real wordline
sooner, was tried first. It loaded sel_n, so the wordline rose later: the
fast split at sf_hot fell to 117 mV and the access at tt rose to 2.295 ns.
It was undone, and wle's driver went from 6/3 to 8/4 um instead.
