# Sense amplifier: an offset of its own from the drawing (fixed)

`sa_skew` reads a calibration read after a write cycle on the extracted column and bisects the split that beats each skew step; half the BL side less the BLB side is the amplifier's own offset. On the drawn column before this fix (`sa_skew` run with the header and cells that `signoff sim signoff/krecalram.toml sa_skew` gives it, extracted column, row decoder, pulse generator and control on their schematics):

| corner | BL side (mV) | BLB side (mV) | own offset (mV) |
|---|---|---|---|
| tt_1p20V_27C | 42.80 | 51.29 | -4.24 |
| ss_1p08V_m40C | 41.94 | 44.57 | -1.32 |
| ff_1p32V_85C | 46.22 | 58.05 | -5.91 |
| sf_1p08V_m40C | 41.96 | 47.26 | -2.65 |
| fs_1p32V_85C | 46.84 | 56.94 | -5.05 |

The schematic column gives -0.09 mV at fs, and +0.21 mV with its bitlines loaded to the drawn column's 20 fF (`sa_skew --bl-scale 1.665`), so the offset came from the drawing.

## How the latch decides

At the split that the bisection finds, the latch is at its balance point: after SAE rises both outputs sit near 0.55 V for about 300 ps before one falls (a read with the step at fs on the extracted column). In that time the NAND latch's nodes start to move from the outputs' mid level, and the input pair's gates take back charge from the falling DRAIN and TAIL nodes. So the outcome follows everything that loads or kicks one half more than the other: the static load on OUT0 and OUT1, SAE's coupling to them, ql's and qlb's coupling to them, and the total capacitance of each bitline. None of it needs to be large: 0.1 fF added from BL to VSS moved the own offset by -1.6 mV at fs.

## Cause

Trials on copies of the extracted netlist, each setting chosen capacitor pairs to the mean of the pair and its mirror image, `sa_skew` at fs_1p32V_85C (the bench run with the same header and netlist as `signoff sim`; the unedited copy gives -5.05 mV):

| capacitors set to the mirror mean | BL side / BLB side (mV) | own offset (mV) |
|---|---|---|
| OUT0 and OUT1 to SAE only (0.912 / 1.056 fF) | 56.58 / 47.76 | +4.41 |
| OUT0 and OUT1 to Q only (0.586 / 0.101 fF) | 35.96 / 68.60 | -16.32 |
| OUT0 and OUT1 to everything but the other half's DRAIN and latch node | 54.44 / 50.50 | +1.97 |
| DRAIN0 and DRAIN1 to everything but the other half's output (TAIL 1.905 / 1.626 fF) | 43.19 / 60.74 | -8.77 |
| ql, qlb, STACK, STEP and MS nets, but ql's and qlb's coupling to the other half's output | 46.97 / 56.65 | -4.84 |
| BL and BLB wiring and their junction totals | 49.84 / 54.25 | -2.21 |
| BL and BLB junction totals only | 43.68 / 59.05 | -7.69 |
| BL and BLB to PRE_B only (0.084 / 0.228 fF) | 44.70 / 60.59 | -7.94 |
| BL and BLB to TAIL only (0.106 / 0.164 fF) | 47.54 / 56.57 | -4.52 |
| every mirror pair of the amplifier and the bitlines | 50.96 / 51.20 | -0.12 |

The last row also gave -0.07 mV at tt. So a fully mirrored wiring has no own offset; the largest single causes were the output tracks' SAE and Q neighbours, with the drain tracks' TAIL coupling pulling the other way. In the drawing:

- SAE's left edge track ran from the reset gates (y = -25.20 um) to the tail switch (-11.11 um); its mirror run at the right edge only from -24.00 to -12.83 um, between the reset devices' VDD stack (Metal2 at x = 2.78 to 2.98 um, 210 nm from OUT0's track) and the substrate tie's VSS stack. OUT1 had 0.14 fF more to SAE, and DRAIN0 0.08 fF more (the left track's top faced DRAIN0's track with nothing between).
- Q's one Metal2 track (x = 2.03 um) ran 240 nm from OUT0's through the latch.
- OUT1's track was 1.21 um longer than OUT0's (its gate pads lie lower in the NAND strip and higher in the cross-coupled NMOS), and ql's track ended 465 nm below qlb's at the top.
- In the input pair (AABBBBAA), DRAIN0's track ran over the outer pairs and DRAIN1's over the inner ones only, 1.16 um less beside the TAIL track. BL was contacted at its top pair and BLB at its upper pair, one pair lower, so BLB's Metal2 ran 1.16 um further down.
- The dummies of the input pair, the cross-coupled NMOS and the cross-coupled PMOS were padded on the left only, under OUT1's and BL's tracks.
- The precharge's gates were joined and contacted at the right only, with the PRE_B poly pad (x = 2.345 um) under BLB's Metal2 edge and the PRE_B via 290 nm from BLB.
- BLB holds one cell bitline pad of Metal1 more than BL (the array's two edge boundaries are BLB's: nine pads against eight), and Magic's ext2spice gives each skew device its bitline's Metal1 area and perimeter as a junction (the note "Column layout: the bitlines over their budget (second attempt)"). With the edge cells' unshared BLB diffusion, BLB's junctions were 0.20 um2 and 2.56 um larger.

## Fix

The layout script (`input_pair`, `cross_pair`, `pmos_band`, `latch`, `precharge` and the tracks in `main`):

- Both SAE edge tracks run from above the reset devices' VDD stack to below the right edge's VSS stack (-24.25 and -24.26 um to -12.83 um), beside OUT1's and OUT0's tracks. Each hangs from the port line by Metal3 at y = -14.33 um and a Metal4 stub (x = 0.57 um beside D, x = 2.60 um beside DB). The reset gates' Metal3 stub crosses the whole column and climbs the left edge (200 nm wide) to the left track's foot, where its Via2 is (the planted SAE via fault now leaves out this one). That climb beside OUT1 has no mirror image, as the reset devices' VDD stack holds the right edge there, so the right track sits 10 nm in from the edge (`SAE_TRIM`), 490 nm from OUT0's track against the left one's 500 nm. The tail switch's gate has its own Metal2 pad at the left edge, the mirror of the VSS pads at the right. The reset devices' VDD stack moved to the right edge, 410 nm from OUT0's track.
- OUT0's and OUT1's tracks, ql's and qlb's, and in the input pair DRAIN0's and DRAIN1's, each span the same rows.
- Q runs on two Metal2 tracks, x = 1.175 and 1.995 um, 275 nm from OUT1's and OUT0's.
- Every dummy of the input pair, the cross-coupled NMOS and PMOS is padded at both sides.
- BL and BLB are contacted alike at the level of BL's top pair: BLB's runner goes on up to it, and each side's pad lies beyond its runner (x = 0.325 and 2.845 um) with a Metal2 jog to its track, so both tracks end at y = -6.33 um. BL's pad carries a Metal1 tail down beside its runner, 160 by 270 nm (`BL_TAIL`), which evens the two bitlines' capacitance.
- The precharge's gates are joined at both sides, each joint with a pad at the level of the other bitline's row (the right one contacted, 125 nm clear of BLB), and the PRE_B port line has a Metal2 stub at each side, x = 1.115 and 2.055 um, 335 nm from each bitline's track.

No device changed; the skew devices stay 0.78 um.

Extracted column (`signoff extract signoff/sram_column.toml sram_column`, wiring capacitors, fF):

| pair | before | after |
|---|---|---|
| DRAIN0 / DRAIN1 total | 7.790 / 7.342 | 7.773 / 7.769 |
| DRAIN0 / DRAIN1 to TAIL | 1.905 / 1.626 | 1.902 / 1.901 |
| DRAIN0 / DRAIN1 to SAE | 0.319 / 0.246 | 0.269 / 0.244 |
| DRAIN0 to OUT1 / DRAIN1 to OUT0 | 2.187 / 2.142 | 2.187 / 2.189 |
| OUT0 / OUT1 total | 9.350 / 9.502 | 9.973 / 9.987 |
| OUT0 / OUT1 to SAE | 0.912 / 1.056 | 1.008 / 1.001 |
| OUT0 / OUT1 to Q | 0.586 / 0.101 | 0.651 / 0.651 |
| OUT0 / OUT1 to VSS | 1.479 / 1.757 | 1.695 / 1.717 |
| OUT0 / OUT1 to VDD | 1.900 / 1.971 | 1.915 / 1.915 |
| OUT0 to qlb / OUT1 to ql | 1.639 / 1.726 | 1.824 / 1.822 |
| ql / qlb total | 3.035 / 3.645 | 3.375 / 3.794 |
| BL / BLB total | 8.285 / 8.196 | 8.401 / 8.248 |
| BL / BLB to PRE_B | 0.084 / 0.228 | 0.218 / 0.204 |
| BL / BLB to TAIL | 0.106 / 0.164 | 0.106 / 0.099 |
| SAE total | 7.22 | 8.96 |

The bitlines' totals by the column_bitline probe at fs, BL and BLB with D high: 20.044 and 20.185 fF before, 20.211 and 20.269 fF after. The two sides of `sa_skew` step BL with D high and BLB with D low, and BL with D high against BLB with D low was 0.078 fF lighter before and is 0.004 fF heavier after.

`signoff run signoff/sram_column.toml`: DRC and LVS pass, the planted SAE via fault fails LVS, `column_rules` gives no latch-up or wide-metal violations (worst LU.b 13.37 um, LU.a 12.04 um), and only the bitline row stays open. `bl_ff` rose by 0.165 to 0.172 fF: 20.183 fF at ff to 20.486 fF at sf, against 20.018 to 20.317 fF before (`blb_ff` 20.236 to 20.552 fF, against 20.151 to 20.470 fF).

`signoff sim signoff/krecalram.toml sa_skew --corner ...` on the fixed extracted column, with the pulse former of that time (its NAND straight into the PULSE driver):

| corner | BL side (mV) | BLB side (mV) | own offset (mV) | step lead over SAE, STEP0 / STEP1 (ps) |
|---|---|---|---|---|
| tt_1p20V_27C | 48.79 | 47.89 | +0.45 | 205.3 / 203.9 |
| ss_1p08V_m40C | 43.49 | 42.51 | +0.49 | 252.9 / 249.1 |
| ff_1p32V_85C | 51.18 | 51.00 | +0.09 | 169.0 / 168.8 |
| sf_1p08V_m40C | 46.22 | 45.36 | +0.43 | 207.0 / 204.5 |
| fs_1p32V_85C | 50.39 | 49.92 | +0.24 | 201.7 / 201.5 |

With the tapered pulse former and the legs fitted to it (the note on the collapse gain's wordline path), the same bench at the five corners (`signoff sim signoff/krecalram.toml sa_skew -j 5`, and again at fs and tt after the bisection learned to stop on a narrow end):

| corner | BL side (mV) | BLB side (mV) | own offset (mV) | step lead over SAE, STEP0 / STEP1 (ps) |
|---|---|---|---|---|
| tt_1p20V_27C | 49.73 | 49.14 | +0.30 | 204.8 / 203.8 |
| ss_1p08V_m40C | 42.62 | 41.64 | +0.49 | 250.6 / 247.6 |
| ff_1p32V_85C | 52.87 | 52.25 | +0.31 | 167.9 / 167.7 |
| sf_1p08V_m40C | 47.06 | 46.20 | +0.43 | 206.5 / 203.0 |
| fs_1p32V_85C | 48.34 | 47.61 | +0.36 | 199.8 / 199.4 |

At fs the split stepped by 0.85 mV between ends a few femtoseconds apart (the solver's own steps), so the bisection there stops when the end's interval is under 10 fs; before that it ran to its 40 reads.

## Steps on the way and trials dropped

`sa_skew` on each intermediate extraction (the bench run with the same header and netlist as `signoff sim`, or `signoff sim` where named):

1. Drain tracks, output tracks and bitline depth balanced (BLB contacted at BL's level, BL as before), Q on two tracks, dummies of the input pair and the cross-coupled NMOS padded at both sides, the reset gates' Metal3 stub across the column: fs 53.29 / 51.92 mV (+0.68), tt 47.13 / 47.12 mV (0.00).
2. Both SAE edge tracks and their links mirrored: fs 54.41 / 50.20 mV (+2.11), tt 48.59 / 45.39 mV (+1.60), ff 53.72 / 50.59 mV (+1.56). On that extraction at fs, the outputs' couplings to ql and qlb set to their mean gave +0.26 mV, the bitlines' pairs -1.55 mV, every pair -0.07 mV.
3. The reset VDD stack at the edge, the PMOS dummies at both sides, ql's track as long as qlb's, the PRE_B pad and via moved off BLB: tt +0.78, fs +0.77, ff +0.60, sf +1.89 and ss +2.56 mV (45.72 / 40.59). At ss, every mirror pair set to its mean gave -0.15 mV, the bitlines alone -1.94 mV: BLB was still the heavier bitline, by 0.13 fF, mostly its extra cell pad counted as junction.
4. BL contacted like BLB and a 540 nm Metal1 tail on BL's pad (`signoff sim`): tt 46.00 / 47.76 (-0.88), ss 44.64 / 42.14 (+1.25), sf 44.60 / 44.53 (+0.03), fs 50.54 / 52.91 mV (-1.18). At ff the bench failed: on the BLB side's read at its bisected end, the WL peaked at 0.658 V, under the 0.66 V (half VDD) at which the bench times the pulse. PRE_B still reached BLB (0.200 fF) more than BL (0.097 fF), which lifts BLB as the precharge lets go, so the BLB side needed a WL pulse too short to reach half VDD.
5. PRE_B balanced (both joints, a stub at each side) and the tail cut to 270 nm: ff 49.63 / 52.68 (-1.53), fs 48.67 / 51.69 (-1.51), ss 42.88 / 43.44 mV (-0.28), with the WL pulses of the two sides now alike. At ff, the outputs' pairs set to their mean gave +0.09 mV; OUT1 still had 0.023 fF more to SAE (the left track's Metal3 foot) and 0.018 fF more to VSS. The narrower foot, the right VDD stack's Metal2 moved down so that the right track starts as low as the left, and `SAE_TRIM` made the fix above.

Dropped:

- BL's track run on down to BLB's depth in place of BLB's runner: BL 20.044 to 20.228 fF at fs, too much of the bitline's margin.
- BLB's contact reached by a Metal1 jog: the skew device took it as junction, BLB 20.185 to 20.380 fF at fs.
- The PMOS dummies padded at both sides while the reset VDD stack stood 210 nm from OUT0's track: OUT0 then had 0.12 fF more to VDD than OUT1.
- BL's track run up to the pull-downs' top row like BLB's: BL 20.372 fF at fs (0.32 more, by the DB track and gate pad beside it).
- A Metal1 tail of 1250 nm on BL's pad (the whole junction surplus): BL 20.378 fF at fs, then 0.17 fF heavier than BLB on the stepped side.
- The pull-downs' gate pads moved in to 0.935 um from the edges: 0.02 fF off BLB to D, and Gat.d and Cnt.e errors.
- The PRE_B poly pad centred on the gates' joint with the via at 1.995 um: Gat.b and M1.b errors (the via's Metal1 came 120 nm from BL's row bar).

## Still open

The amplifier's nets are not all mirror images: the tail switch's gate pad is at the left edge and its VSS stack at the right, the reset devices' VDD stack at the right edge and the reset gates' Metal3 foot at the left, and qlb drives the Q driver. Left in the extraction: DRAIN1 0.048 fF more to VSS, DRAIN0 0.025 fF more to SAE, OUT1 0.022 fF more to VSS. BL's Metal1 tail evens an extraction artefact as much as the silicon's capacitance: on silicon it is a few hundredths of a fF of wire, while BLB keeps its edge cells' unshared diffusion (0.09 um2, 1.2 um) and one cell pad more. SAE carries 1.7 fF more wire a column (the second link and stub), which delays SAE a little: the step lead over SAE grew by 5 to 13 ps (at ss from 240.1 / 237.3 ps to 252.9 / 249.1 ps).
