# Column layout: wide Metal4 straps widened the spacing rule

The VSS and VDD straps were first drawn 0.4 um wide, with the D, Q, STEP0 and STEP1 tracks 0.21 um beside them, the plain Metal4 spacing (M4.b). The kit's deck flagged four M4.e errors (the scratch run of the kit's decks on the whole column): a line wider than 0.39 um with more than 1 um of parallel run needs 0.24 um to its neighbour, and the straps run the whole column.

The straps are now 0.39 um wide, which M4.e does not count as wide, and still hold each Via3 with 0.1 um of Metal4 around it. The same limit holds for the Metal2 and Metal3 pads of the via stacks (0.38 and 0.39 um), so none of them brings in M2.e or M3.e either.
