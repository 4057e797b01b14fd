# Standby: the current had not settled in the measured window

With the drawn column's extraction in place, `standby` at tt_1p20V_27C (`signoff sim signoff/krecalram.toml standby --corner tt_1p20V_27C`, before the whole sign-off run) gave 0.098 and 0.107 uA in its two gaps against the specification's stretch of 0.1 uA. The schematic column had given 0.076 to 0.081 uA in the last whole sign-off run before the column was drawn. The columns' share was 0.076 to 0.082 uA.

The bench averages each block's supply current from 20 ns after the gap's first edge for 200 ns. The columns' current in that run was still falling through the whole window: in 20 ns slices from the gap's start it was 158, 104, 83, 72, 66, 61, 58, 55, 53, 51 and 50 nA in the first gap, and 168 to 54 nA in the second. A scratch run of the same netlists that starts idle, with no access before it (80 ns, the last 40 ns averaged), gave 37 nA for the 16 extracted columns and 38 nA for 16 schematic ones, with 6.8 nA in control, 6.6 nA in pulse_gen and 1.8 nA in the decoder: about 52 nA in all. So the extraction does not raise the settled leakage; its heavier nets relax more slowly after the last access, and the window catches more of that tail. A one-column scratch deck (the slice of `column_margin`, tt, nominal, its calibration search and then 280 ns with the clock stopped and the bias left on, every node saved) shows where the tail sits: the inner nodes of series stacks, which the last access leaves beyond the rails or between them and which then relax only through off devices. From 30 to 270 ns after the last clock edge they were still moving by 40 to 65 mV: the NAND and NOR stacks of control, the decoder and pulse_gen (for example from 0.86 to 0.92 V and from -0.12 to -0.06 V), and in the column the sense amplifier's input-pair sources (from -0.11 to -0.05 V and from 0.92 to 0.98 V), its tail (from 0.96 to 1.02 V) and the write driver's tail (from 0.89 to 0.95 V). The extraction adds junction and wire capacitance to exactly such nodes.

Fix, not made yet: measure the standby current where it has settled, with a longer gap whose idle stretch the simulator may cross in long steps, and print the current at the window's end beside its mean so that a tail shows. Until then the stretch row (which gates nothing) reads over 0.1 uA on the extracted column, and standby_leakage (at most 6 uA, ff) includes the tail and so reads high, not low.
