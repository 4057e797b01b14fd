# Bit cell: the write was faster than the shortest WL pulse

The first cell had 0.22/0.13 um access devices and 0.4 um pull-downs. tdw gave a collapse gain of 13.6% at ss_1p08V_m40C, below 20%. With the WL driven by two kit buf_16 instead of the decoder the gain was still 14.9%, and the PULSE width at which the cell flipped was 82.4 ps with collapse and 83.6 ps without.

The cell flipped as soon as the decoder or buffer could form a WL pulse at all. Near that width the WL is a triangle whose 50% width changes by several picoseconds per picosecond of PULSE, so TDW measured the pulse formation and the gain was an artefact of its slope.

The access devices are now 0.15/0.2 um and the pull-downs 0.3 um. Access over pull-up current is 2.2 at sf_1p08V_m40C and pull-down over access 1.67, both inside the cell budgets. tdw now gives a far-end WL of 101.5 ps with collapse and 131.6 ps without at ss, a gain of 22.8%, and 27 to 48% at the other corners.
