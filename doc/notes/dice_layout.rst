DICE cell layout bring-up
=========================

The first drawn DICE cell failed LVS with 14 nets against the schematic's 10.
Every pull-up gate was a net of its own (`signoff extract` on a scratch
configuration with ilm_dice alone).

Cause: the kit's Magic generator centres a device cell on its bounding box,
not on its gate. With the gate contact on top only, the gate sits 0.155 um
(nfet) or 0.178 um (pfet) below the cell's origin, so the pull-up's poly
contact came out 0.18 um below the li stub drawn for it. The pull-down and
access stubs overlapped their contacts by chance.

Fix: the script places each device by its gate, using the generator's
offset of half the contact's overhang. LVS then matched 12 devices and 6
ports.

The first DRC run on the matched cell found the pull-up's well reaching
0.03 um past the well edge drawn for it (the generator grows the well around
the poly end cap too), which left notches and put n-diffusion 0.32 um from the
well. Taps drawn as 0.29 um squares broke licon.7 and li.5, the stacked
wordline via had too little metal3 (met3.6) and was 0.25 um from the blb
line, and the via of the bitline drop sat 0.12 um from the vss rail. The
pull-up moved up 0.04 um (cell height 4.4 um), taps became 0.41 by 0.29 um
with a 0.35 um li pad, the via3 pad grew to 0.5 um and moved to 1.3 um, and
the bitline strap track moved to 0.5 um. KLayout and Magic then found no
violation.

Stacking eight rows shorted each rwl to its wwl in LVS. Magic's `box
position` keeps the box's size, so each port label was drawn as the last
rectangle's area and covered both tracks. Labels are now drawn on a zero-size
box over a pad of their own in the top cell, as signoff's LVS requires.
