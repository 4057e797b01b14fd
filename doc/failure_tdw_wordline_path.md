# Collapse gain: the wordline path's runt pulses at the slow corner

## What failed

The collapse row asks TDW with collapse to be at least 20% shorter than without at ss_1p08V_m40C. `tdw` used to drive the decoder's PULSE input from a source through a kit sg13g2_buf_16, a far stronger driver than the macro's own, and read 25.58%. Driven through the macro's own path (pulse_gen with its end detector's timing node taken from a source edge, pulse_former, the row decoder, the WL wire with the other columns' gates, read at the far end), the same bench read 19.17% (191.84 ps with collapse, 237.33 ps without, bracketed within 19.12 to 19.22%). This is the schematic of pulse_gen, the decoder and the control with the extracted column, `tdw` run outside `signoff` at ss_1p08V_m40C with the cells that `signoff sim` gave it.

## Cause

The former's NAND (3u/3u) drove the 8u/24u PULSE driver, about five times its own input load, so PULSE rose and fell slowly and the far-end WL did not reach full swing at these widths. At the TDW the WL peaked at 0.796 V with collapse and 0.939 V without. About 50 ps of each TDW was the WL's edges, which collapse does not shorten, so the same saving of about 45 ps was divided by a longer TDW.

## Attempts

Each row below is `tdw` at ss_1p08V_m40C (extracted column, schematic pulse generator), and where named `pulse_steps` and `column_margin` sample 14 at fs_1p32V_85C, the die that set the pulse_ratio figure of 2.5333.

| Change | TDW with / without (ps) | Shortening | Result |
|---|---|---|---|
| none | 191.84 / 237.33 | 19.17% | the failure |
| PULSE driver 8u/24u in 4 and 8 fingers, less junction on PULSE | 177.18 / 219.43 | 19.26% | not enough |
| collapse switch and floor diode 1.5 times wider (a netlist trial, not drawn) | 190.34 / 237.33 | 19.80% | not enough, and the floor fell from 0.572 to 0.546 V at ss |
| bitline pull-downs and write enable 1.5 times wider (a netlist trial) | 190.02 / 235.18 | 19.20% | no gain |
| taper NAND 3u, 2u/4u, 5u/10u, driver 12u/24u in fingers | 128.58 / 168.68 | 23.8% | dropped: code 0 grew by 12 to 43 ps, step 0 fell to 1.23 to 1.29, and pulse_ratio at fs sample 14 rose from 2.5333 to 3.1332, because the die's TDW without collapse fell from 103.5 to 82.1 ps while the kept pulse stayed at 257 ps |
| taper NAND 3u, 2u/4u, 4u/8u, the 8u/24u driver, legs fitted again | 140.53 / 181.38 | 22.52% | taken |

A cleaner WL shortens every die's need as much as it helps collapse, and it lengthens the short codes, which the slow edges used to cut. So the taper only works together with a ladder moved down by about the same factor. The 12u/24u driver also spread step 0 between sf and fs (1.233 and 1.288 with the old legs) more than the old 8u/24u one does (1.251 and 1.286), which left no leg fit inside 1.3 to 1.4 at both.

## Fix

pulse_former is the NAND, two taper inverters (2u/4u and 4u/8u) and the 8u/24u driver. The eight legs were fitted again from two runs of `pulse_steps` at the five corners, one with the old legs and one with every leg 1.25 times wider, taking each code's width as linear in one over its leg width and centring each step over the corners. Code 0 is now 145 ps at fs where it was 182 ps, and the ladder runs from 113 ps (ff) to 2.10 ns (ss).

Results after the fix: `signoff sim signoff/krecalram.toml tdw` and `pulse_steps` at the five corners, and `column_margin` sample 14 at fs run outside `signoff` with the cells that `signoff sim` gave it. The figures before are the same benches on the old former, the tdw ones outside `signoff`, the pulse steps from the clean-clone run of 5cc09c9:

| Figure | Before | After |
|---|---|---|
| TDW shortening at ss | 19.17% | 22.47% (140.83 / 181.64 ps) |
| collapse floor, lowest | 0.4357 V at ff | 0.4336 V at ff |
| pulse steps, every step at the five corners | 1.3008 to 1.4681 | 1.3091 to 1.3872 |
| pulse_ratio, fs sample 14 | 2.5333 | 2.3726 (kept pulse 207.9 ps, TDW 87.6 ps) |
