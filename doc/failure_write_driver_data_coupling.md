# Write driver: the data register's edge on a read pushes the bitlines apart

## What was seen

`column_margin` now takes each die's TDR from its own margin reads, the time from the far-end WL's 50% rise to a 100 mV split (the note on the sign-off's CPU profile). On the same cells the long reads of the bench before gave the same figure within -1.6 to +2.6 ps (-1.7 to +2.8%, +0.6% on average) on 28 of the 32 reads; the other four, the first read of the margins deck on each die of even seed, came out 17.9 to 31.2 ps (22 to 26%) later:

| Corner, sample | Row | TDR in the margin read | TDR from a long read |
|---|---|---|---|
| tt, 2 | 1 | 91.7 ps | 72.7 ps |
| tt, 4 | 2 | 88.9 ps | 71.0 ps |
| ss, 2 | 1 | 165.4 ps | 134.2 ps |
| ss, 4 | 2 | 156.7 ps | 128.6 ps |

These are from `signoff sim` of `column_margin --long-reads` (a scratch configuration that adds the flag), 4 samples at tt_1p20V_27C and at ss_1p08V_m40C, extracted column, schematic blocks. Every read still returned the right data (rw_fail 0) with at least 250 mV at SAE.

## Cause

On those dies the last write of the deck writes 1 and the first read follows it with D low, so the data register `xrd0` turns DR0 over at the read's clock edge, just as PRE_B releases the bitlines. DR0 drives the gate of the write driver's BLB pull-down (1u) and, through its inverter, that of the BL pull-down (1u). With WE_INT low their tail is open, but each gate's overlap capacitance still couples its swing into its bitline, and the two gates swing opposite ways. In the margins deck of tt sample 2, after PRE_B released, BL stood at 1.260 V and BLB at 1.222 V before the WL rose (sample 1, with DR0 steady: 1.2337 V and 1.2337 V): 38 mV against a read of 0. The cell then needs 22 to 26% longer to reach the 100 mV split.

This is the macro's own behaviour, not the bench's: every column registers D at every clock edge, reads included, so any read whose D pin differs from the cycle before starts with this imbalance on the columns whose bit turned over.

## What it means now

The reads pass at every corner of the sign-off, and TDW without collapse, not TDR, sets every die's need (TDR at most 0.89 of TDW over the 100 dies of the clean-clone run of 82a9b62, which takes TDR in the margin reads), so no row moves. The split it costs is a margin the sense amplifier does not get back: on a die whose amplifier offset stands against the read, it adds to the offset.

## Fix, not built

Hold the pull-down gates low while WE is low (a NOR of WE_B with D and with DB in place of the inverter), or register D only on writes. Either changes the drawn column, so it waits for the column's next drawing; the design review keeps the case with its runs.
