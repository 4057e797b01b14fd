# Standby: the current had not settled in the measured window

With the drawn column's extraction in place, `standby` at tt_1p20V_27C (`signoff sim signoff/krecalram.toml standby --corner tt_1p20V_27C`, before the whole sign-off run) gave 0.098 and 0.107 uA in its two gaps against the specification's stretch of 0.1 uA. The schematic column had given 0.076 to 0.081 uA in the last whole sign-off run before the column was drawn. The columns' share was 0.076 to 0.082 uA.

The bench averages each block's supply current from 20 ns after the gap's first edge for 200 ns. The columns' current in that run was still falling through the whole window: in 20 ns slices from the gap's start it was 158, 104, 83, 72, 66, 61, 58, 55, 53, 51 and 50 nA in the first gap, and 168 to 54 nA in the second. A scratch run of the same netlists that starts idle, with no access before it (80 ns, the last 40 ns averaged), gave 37 nA for the 16 extracted columns and 38 nA for 16 schematic ones, with 6.8 nA in control, 6.6 nA in pulse_gen and 1.8 nA in the decoder: about 52 nA in all. So the extraction does not raise the settled leakage; its heavier nets relax more slowly after the last access, and the window catches more of that tail. A one-column scratch deck (the slice of `column_margin`, tt, nominal, its calibration search and then 280 ns with the clock stopped and the bias left on, every node saved) shows where the tail sits: the inner nodes of series stacks, which the last access leaves beyond the rails or between them and which then relax only through off devices. From 30 to 270 ns after the last clock edge they were still moving by 40 to 65 mV: the NAND and NOR stacks of control, the decoder and pulse_gen (for example from 0.86 to 0.92 V and from -0.12 to -0.06 V), and in the column the sense amplifier's input-pair sources (from -0.11 to -0.05 V and from 0.92 to 0.98 V), its tail (from 0.96 to 1.02 V) and the write driver's tail (from 0.89 to 0.95 V). The extraction adds junction and wire capacitance to exactly such nodes.

## Fix

The two gaps are now 150 stopped-clock cycles (3 us) each instead of 11, and the mean is taken where the current has settled: `leakage_ua` is the mean over 200 ns from 2.8 us after the clock edge of the access that starts the gap, the mean over 200 ns of a transient that the krecalram architecture's Verification section sets for this bench. Beside it the bench prints `leakage_end_ua`, the mean over the window's last 20 ns, so a tail still running in the window shows as a gap between the two, and it logs the macro's current in slices from the edge (20 ns slices to 200 ns, then slices that double). The bias still drops 0.2 ns after the last access, CLK stops, and every row is read back after the gaps. The rows and their limits are unchanged.

**Where it settles.** A scratch run with 5 us gaps (commit eed5df2 with the changes of 275a77b but the window at 4.8 us, so 250-cycle gaps: `signoff sim signoff/krecalram.toml standby --corner tt_1p20V_27C -j 1 --out /tmp/sb/runs/explore_tt`, and the same at ff_1p32V_85C) gave the macro's current after the gap's edge, in nA, from the schematic blocks with the drawn column's extraction:

| After the edge | 20-40 ns | 100-120 ns | 180-200 ns | 0.2-0.4 us | 0.4-0.8 us | 0.8-1.6 us | 1.6-3.2 us | 3.2-5.0 us |
|---|---|---|---|---|---|---|---|---|
| tt, after the write | 192.1 | 85.0 | 71.2 | 64.8 | 58.5 | 55.5 | 54.1 | 53.6 |
| tt, after the read | 200.3 | 87.7 | 72.9 | 65.9 | 59.0 | 55.6 | 54.0 | 53.4 |
| ff, after the write | 3287 | 3258 | 3264 | 3264 | 3278 | 3282 | 3284 | 3284 |
| ff, after the read | 3373 | 3259 | 3254 | 3254 | 3266 | 3271 | 3272 | 3272 |

At tt the tail falls by a roughly equal step each time the time doubles, as the inner nodes of the stacks discharge through off devices: the columns give most of it (47.0 nA at 0.2-0.4 us, 37.5 nA at 4.8-5.0 us), control 8.5 to 7.8, the decoder 2.5 to 1.8, pulse_gen 6.8 to 6.4. A 200 ns window's mean lies above the mean over 4.8 to 5.0 us by 21 to 24% from 0.2 us, 3.9 to 4.7% from 1 us, 1.3 to 1.6% from 2 us, 0.6 to 0.8% from 2.8 us and 0.2% from 4 us. At ff the current settles by about 1.6 us (within 0.05% of its value at 5 us from then on); the old window, 20 to 220 ns after the edge, lay 0.7% under the settled value after the write and on it after the read. The window starts at 2.8 us, the first point from which the mean is within 1% of the 5 us value in both gaps at tt. The creep does not stop there: the current of a scratch run that starts idle, with no access before it, was about 52 nA (see above), about 3% under the figure at 2.8 us.

**Long steps in the idle stretch.** ngspice 45 keeps one step limit (TMAX) through a transient: `resume` after a `stop` reads it again from the same analysis, and a second `tran` starts again at time zero, so an idle stretch cannot be given its own limit. The deck's limit is now 10 ns instead of 0.5 ns for the whole transient. In the idle stretch the simulator then steps at the limit from 20 ns after the edge on (300 accepted points a 3 us gap at tt). In the accesses the steps stay set by the breakpoints at the pin edges and by the truncation error: the longest accepted step in the read-back at tt was 4.8 ns, and the read-back took 2534 accepted points instead of 2930. The same deck with a 2 ns limit (275a77b with the limit at 2 ns: `signoff sim signoff/krecalram.toml standby --corner tt_1p20V_27C -j 1 --out /tmp/sb/runs/check2n_tt`) gave 0.05374 and 0.05386 uA, within 0.1% of the 10 ns figures. The 10 ns steps blur the first 200 ns of a tail by about 2% (99.1, 98.7 and 97.1 nA over 20 to 220 ns after the write with the 0.5, 2 and 10 ns limits), which the window no longer holds. A 5 us gap costs about 500 accepted points; the window at 2.8 us holds the gap to 3 us.

**Figures.** `signoff sim signoff/krecalram.toml standby --corner tt_1p20V_27C -j 1 --out /tmp/sb/runs/settle_tt` and the same with `--corner ff_1p32V_85C --out /tmp/sb/runs/settle_ff`, commit 275a77b, the schematic blocks with the drawn column's extraction:

| Corner | Gap | leakage_ua | leakage_end_ua | control | pulse_gen | row_decoder | sram_column |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | after the write | 0.05385 | 0.05383 | 0.00785 | 0.00641 | 0.00180 | 0.03780 |
| tt_1p20V_27C | after the read | 0.05374 | 0.05370 | 0.00785 | 0.00639 | 0.00180 | 0.03770 |
| ff_1p32V_85C | after the write | 3.28374 | 3.28375 | 0.44522 | 0.21359 | 0.07928 | 2.54564 |
| ff_1p32V_85C | after the read | 3.27237 | 3.27237 | 0.45852 | 0.21359 | 0.07913 | 2.52113 |

All in uA; bit_errors is 0 at both corners. standby_leakage_typical reads 0.05385 uA against its stretch of 0.1 uA, and standby_leakage 3.284 uA at ff against 6 uA (3.262 to 3.276 uA with the old window in the clean-clone run of 5ca9104). Their slices from the edge match the table above within 0.4 nA up to 3 us.

**Cost.** ngspice's own count (`rusage all`, now in the deck) for these runs: 512 s of analysis at tt (3593 accepted and 942 rejected time points, 18482 iterations) and 473 s at ff (3551 and 906). The deck of eed5df2 with `rusage all` added (`signoff sim signoff/krecalram.toml standby --corner tt_1p20V_27C -j 1 --out /tmp/sb/runs/base_tt`, run in the same hour) took 582 s at tt with 4392 accepted and 919 rejected points: its two gaps took 880 accepted points at the 0.5 ns limit, and the read-back 2930, 514 of them at the limit. So the bench is about 12% faster at tt while it simulates 6.5 us instead of 0.9 us. The rejected points, about a fifth of all, hardly change with the idle stretch (906 to 945 in every run here), so they sit in the accesses. All these runs shared the machine's eight cores with other simulations (a load of 5 to 9), so the times are upper bounds.
