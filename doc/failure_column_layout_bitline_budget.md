# Column layout: the bitlines over their budget (second attempt)

The architecture gives the column 14 to 18 fF on BL (section Blocks). The first drawn column (the first attempt) gave BL 23.10 to 23.47 fF at the five corners (the column_bitline bench on the extracted column, `signoff run signoff/sram_column.toml --only spec`). Magic put 11.2 fF of wiring on BL: 5.7 fF along the array and 4.9 fF in the 19.3 um of Metal2 from the array down through the header, the collapse pair, the pull-downs, the write enable and the D inverter to the input pair's lowest finger.

## Cause

- Magic's sidewall coupling on Metal2 falls as one over the spacing and reaches 8 um. BL sat 210 from the Metal2 pads of the edge stacks (the WL and VSS stacks of every cell) and the DB track, BLB 210 from the D and COLLAPSE tracks; each 0.4 um pad at 210 gave about 0.1 fF.
- Everything below the array that is not on a bitline (header, keeper, collapse switch, diode floor, write enable, D inverter) lengthened the bitlines' run.
- The input pair's bottom finger pair held BL's Metal2 down past the DRAIN0 and TAIL tracks.
- Magic's ext2spice gives a device whose source and drain are one net that net's Metal1 area and perimeter as its source junction. The skew device XMSK0 (source and drain on BL) came out with as=2.03p ps=25.8u instead of its drawn 0.24 um2. This is a property of the extraction, not of the drawing.

## What the second attempt changed (no device size changed)

- BL and BLB at X_BL = 580 from the edges instead of 410: 380 from the edge stacks' pads, 805 from VDDC, and 220 from a neighbour column's pads. The cell's BL contact reaches the via with one Metal1 bar.
- The collapse pair, the write enable, the bitline pull-downs and the write driver's D inverter sit above the precharge. VDDC passes them on Metal4, and D comes up to them on Metal4 at W - 1075, clear of both bitlines. BL ends at the pull-downs' BL row, 3.8 um above the array.
- Below the array: the lower tap row, the skew devices, then the input pair. Each finger pair shares one poly pad, and a poly runner beside the strip joins the lower pair to the contacted top pair. BL's Metal2 ends 3.8 um below the array (19.3 um before).
- The DB and D tracks are 390 from the bitlines. The skew devices' gates sit at the tightest spacing (0.24 um2 of drain a side instead of 0.37), with one contact a side. The precharge's lower VDD row reaches the NWell tie's bar on Metal1.
- The skew devices' width is the constant SKEW_W in the layout script. DRC is clean at 600, 720 and 880.

## Figure reached

The column_bitline bench on the extracted column (`signoff run signoff/sram_column.toml --only lock,drc,pex,spec`, DRC clean; LVS matched on a copy of the schematic without the wire-estimate capacitors):

| corner | BL fF | BLB fF |
|---|---|---|
| tt_1p20V_27C | 19.65 | 19.89 |
| ss_1p08V_m40C | 19.80 | 20.06 |
| ff_1p32V_85C | 19.48 | 19.71 |
| sf_1p08V_m40C | 19.80 | 20.04 |
| fs_1p32V_85C | 19.51 | 19.76 |

Magic's wiring on BL is now 7.9 fF: 4.8 fF along the array (1.36 fF of it to VDDC, 16 x 0.09 fF at the WL stacks), 1.9 fF below it and 1.2 fF above it. XMSK0 still gets BL's Metal1 as its source junction (as=1.76p ps=21.4u). The same bench decks run with ngspice on a copy of the extracted netlist, with only that junction set to the drain's values, gave BL 18.10 to 18.27 fF and BLB 18.24 to 18.40 fF at the five corners. The row still fails: 1.5 to 1.8 fF over 18 fF.

## What is left

- The junction that ext2spice gives XMSK0 and XMSK1: 1.35 to 1.59 fF on BL and 1.45 to 1.71 fF on BLB over the corners, from the two runs above. The sense amplifier's dummies had the same problem on DRAIN0 and TAIL. "Column layout: false junctions on the sense amplifier's internal nets" covers them: they are now redrawn with their gates on VSS.
- VDDC on Metal2 between the bitlines: 1.36 fF on each along the array. Moving it to Metal4 over the array needs a via stack in the cell's centre, where the WL's Metal3 jog runs now.
- The WL and VSS stacks' Metal2 pads at the cell edges (minimum area 0.144 um2, 0.41 um long facing BL): about 1.4 fF along the array. A neighbour column's pads reach 260 nm into this column, so in the macro BL faces pad edges at 220 rather than 380, which this column alone does not show.
