# Column layout: long, unequal step nets, and SAE on one output only (fixed)

The skew step was too slow on the BL side on the extracted column, and it carried D. Capacitors summed per net in the extracted column (`signoff extract signoff/sram_column.toml sram_column`, wiring only), with the step NANDs in the step logic at the column's bottom:

| net | total fF | main parts, fF |
|---|---|---|
| STEP0 | 19.41 | VDD 10.75, D 6.24, SKEW 0.97, VSS 0.75 |
| STEP1 | 15.87 | VDD 10.64, VSS 3.02, DB 0.85, Q 0.67 |
| OUT0 / OUT1 | 8.79 / 9.54 | OUT1 also 1.05 to SAE |
| DRAIN0 / DRAIN1 | 7.80 / 7.32 | TAIL 1.91 / 1.63 |
| ql / qlb | 3.05 / 3.65 | |

On that column `sa_skew` at tt_1p20V_27C gave a skew offset of -9.2 mV (BL side) and 93.5 mV (BLB side), and the BL side's step led SAE by -6.6 ps.

## Cause

The step NANDs sat in the step logic at the column's bottom, about 48 um from the skew devices under the array. STEP0 and STEP1 ran that length on Metal4, each 215 nm from the 0.39 um VDD strap; STEP0 also had D 365 nm away on its other side for the whole run, while STEP1 had Q only along the last few um. So both nets were heavy, and only STEP0 took D.

## Fix

A step band between the lower tap row and the skew devices holds both NANDs, mirrored about the column's centre line (the layout script, `step_band`). Its strips lie across the column: one PMOS strip (VDD, D, STEP0, SKEW, VDD, SKEW, STEP1, DB, VDD) in an NWell joined to the lower tap row's, over one NMOS strip (STEP0, D, MS0, SKEW, VSS, SKEW, MS1, DB, STEP1). The PMOS and NMOS gates of each input share one poly line, so each step node is a short Metal1 path: from its PMOS row down to its NMOS row, then to its skew device's gate pad just below. SKEW is contacted between the strips at the centre, on its port line. D and DB reach pads above the PMOS strip from Metal4 tracks that mirror each other at x = 1.075 um and W - 1.075 um. D runs on its track straight from its pin at the bottom past the band and the array to the write driver, with no Metal3 crossing of the bitlines. DB comes up from the D inverter, which stays at the column's bottom. VDDC's Metal4 hop past the write driver moved to DB's x. The band lowers the skew devices by 2.49 um, so both bitlines lengthen by that much. Taking the NANDs out of the bottom shortened the column from 91.47 um to 85.98 um.

Extracted column after the fix (same command, wiring only):

| net | before, fF | after, fF | main parts after, fF |
|---|---|---|---|
| STEP0 | 19.41 | 0.77 | VSS 0.26, BL 0.14, VDD 0.12, D 0.11, SKEW 0.06, STEP1 0.05 |
| STEP1 | 15.87 | 0.76 | VSS 0.26, BLB 0.14, VDD 0.12, DB 0.11, SKEW 0.06, STEP0 0.05 |
| BL | 7.89 | 8.28 | VSS 2.79, VDDC 1.54, VDD 0.60, BLB 0.24, D 0.21 |
| BLB | 7.82 | 8.19 | VSS 2.66, VDDC 1.55, VDD 0.31, D 0.25, BL 0.24 |
| D | 35.32 | 28.82 | VDD 19.71, VSS 6.71 |
| DB (sense amplifier) | 2.43 | 14.91 | VDD 10.52, VSS 3.35 |
| SKEW | 3.47 | 1.22 | VSS 0.59, VDD 0.22 |
| OUT0 / OUT1 | 8.79 / 9.50 | 8.79 / 9.50 | OUT1 1.05 to SAE, OUT0 none (unchanged) |

DRC (`signoff run signoff/sram_column.toml --only drc`) and LVS (`--only lvs`) pass on the fixed column. The column's rule bench `column_rules` gives no latch-up or wide-metal violations (worst LU.b 13.37 um, LU.a 12.04 um).

`signoff sim signoff/krecalram.toml sa_skew --corner tt_1p20V_27C` on the fixed extracted column (row decoder and control on their schematics):

| figure | schematic column | extracted, before | extracted, after |
|---|---|---|---|
| step lead over SAE, STEP0 / STEP1 (ps) | 177 / 181 | -6.6 (BL side) | 182.4 / 181.0 |
| skew offset, BL side / BLB side (mV) | 50.19 / 49.99 | -9.2 / 93.5 | -8.51 / 92.90 |

The bench measured 20.09 fF on BL by its AC probe. On the BL side every read beat the step down to a split under 0.5 mV, so -8.51 mV is an upper bound.

## Second cause: SAE beside OUT1 only

With the step fixed, the step now led SAE as on the schematic, but the offset hardly moved. The two sides sat about 50 mV off 50 mV in opposite directions, so the extracted sense amplifier carried an offset of its own. The largest mismatch left between its two halves was OUT1's 1.05 fF to SAE, with none on OUT0. SAE's Metal2 track runs along the left edge from the tail switch down to the reset gates, 500 nm from OUT1's track for about 11.6 um, and the right edge had nothing in its place. SAE rises across that capacitor as the latch starts to decide.

A trial on a copy of the layout script added an SAE wire outside the right edge, 1.07 um from OUT0's track, which gave OUT0 0.43 fF to SAE. `sa_skew` at tt then gave 13.96 / 73.73 mV. The split between the sides fell from 101 to 60 mV, about 48 mV for each fF of unequal OUT to SAE coupling.

## Second fix

SAE gets a mirror run on Metal2 along the right edge, beside OUT0's track at the same 500 nm as the left run beside OUT1's. It runs between the reset devices' VDD stack and the substrate tie's VSS stack (11.4 um) and hangs from SAE's port line. The link is Metal3 across a gap between the cross-coupled NMOS's VSS rails, then a 2.9 um Metal4 stub at x = W - 0.57 um, clear of DB. The left run still joins the reset gates, so a missing Via2 there still opens them. Extracted column (wiring only):

| net | before, fF | after, fF |
|---|---|---|
| OUT0 | 8.79 (SAE 0) | 9.35 (SAE 0.91) |
| OUT1 | 9.50 (SAE 1.05) | 9.50 (SAE 1.06) |
| SAE | 4.29 | 7.22 (DB 0.56 by the stub) |
| DRAIN0 / DRAIN1 | 7.79 / 7.32 | 7.79 / 7.34 |

DRC and LVS pass, and the planted SAE Via2 fault still fails LVS. `sa_skew` on the extracted column with both fixes (`signoff sim signoff/krecalram.toml sa_skew --corner ...`, row decoder and control on their schematics):

| corner | bench AC probe on BL (fF) | offset, BL side / BLB side (mV) | step lead over SAE, STEP0 / STEP1 (ps) |
|---|---|---|---|
| tt_1p20V_27C | 20.09 | 40.16 / 47.79 | 184.4 / 182.4 |
| ss_1p08V_m40C | 20.24 | 38.08 / 42.70 | 219.3 / 214.5 |
| ff_1p32V_85C | 19.93 | 42.49 / 54.08 | 150.3 / 149.9 |

The schematic column gave 50.19 / 49.99 mV at tt, and 44.90 / 44.94 mV at ss. sf and fs were not run.

## Still open

The BL side fails at ss by 1.9 mV, and tt passes by 0.16 mV. Two things are left.

- A split of 5 to 12 mV remains at all three corners, with the BL side low. It does not come from SAE. A trial moved the right-edge run 70 nm inwards, which gave OUT0 1.065 fF to SAE against OUT1's 1.056. At tt that gave 39.78 / 47.63 mV, no better, so the run stays at the exact mirror position. Other mismatches remain in the extraction: DRAIN0 / DRAIN1 at 7.79 / 7.34 fF (TAIL parts 1.91 / 1.63), and BL / BLB at 8.28 / 8.19 fF.
- The mean offset is low (44 mV at tt, 40 mV at ss) because the drawn bitline is heavier than the schematic's. The cause is the one in "Sense amplifier: the designed offset does not hold a bitline 25% off the column's": the skew device width is still set against the schematic column's bitline. The band added 0.39 fF (BL) and 0.37 fF (BLB) of wiring. That comes from the bitlines' 2.49 um of extra length and from the band's wires that cross them or run under them; the two parts were not separated.
