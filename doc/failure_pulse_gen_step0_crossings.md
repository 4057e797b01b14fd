# Pulse generator: step 0 bent apart at the crossings of the ranges

## What failed

The locked corners pair the slow process with the low supply and cold, and the fast one with the high supply and heat. At two crossings of the ranges, each with its own process corner's passives, step 0 of the ladder left the window of 1.3 to 1.4 (`signoff sim tools/crossings.toml pulse_steps --corner NAME -j 1`, schematic blocks, loads probed on the extracted column):

| Corner | Code 0 to 7 far-end WL width (ps) | Step 0 | Steps 1 to 6 |
|---|---|---|---|
| ff_1p32V_m40C | 118.93 to 981.07 | 1.4054 | 1.3288 to 1.3661 |
| ss_1p08V_85C | 267.53 to 1922.3 | 1.2859 | 1.3046 to 1.3545 |

In the same runs at the other crossings that `make crossings` uses, step 0 of the ff transistors with the wcs passives read 1.4001, over the window too, and step 0 spread from 1.2859 to 1.4054 over the fifteen points (the five corners and the ten crossings), 1.093 times, while the window is 1.077 times wide. The legs had last been fitted over the five corners only, where step 0 lay between 1.3121 and 1.3912.

## Cause

A copy of the `pulse_steps` deck with the timing nodes saved (the replica node XR, the timing node X, the detector outputs, the former's NAND output, PULSE and the far-end WL) split each width into the time between the two detector outputs and the rest of the path. The rest (end path less start path) was 61.5 ps at ff_1p32V_m40C and 135.3 ps at ss_1p08V_85C for code 0, and the detector-to-detector time 57.5 and 132.2 ps: both grew about 2.3 times from the fast point to the slow one, so the fixed part held the same share of code 0 at both. What differed was the detector-to-detector time of code 1 over code 0: 1.68 at ff_1p32V_m40C and 1.48 at ss_1p08V_85C. Between the half-supply crossings of X and XR it was 1.71 and 1.50.

Every leg and the replica leg switched through the same 1u/0.13u device. Code 0's mirror is 4.0u wide and the replica's 12u, so their switches carried 4 and 12 times the current density of code 7's. At the low supply and heat, with the least gate drive, the switch's drop takes more of the wide legs' current than of the narrow ones', so code 0 runs long against code 1; at the high supply and cold much less. That reading was not measured on its own; attempt 1 below, which changed only the switches, moved step 0 at ss_1p08V_85C by far the most and narrowed the spread.

## Attempts

1. Each leg's switch at half its mirror width (2.01u for code 0, 6u for the replica), the gates left at 0.5u/2u, the idle drains on XR sized so that XR carries the same switch drains as X. With the legs unchanged, step 0 (settled reads, codes 0, 1, 0, 1, 2, 3) spread from 1.4033 to 1.4568 over tt, sf, fs and the four points of the slow and fast transistors with crossed supply, temperature or passives: 1.038 times. Each gate was still 0.5u/2u while the switches now differed six times in width; the gates' edges were not measured.
2. The gate NOR scaled with its leg too (wn a quarter, wp the whole of the leg's width, the 0.5u/2u of a 2u leg), so the whole leg is one cell scaled. Same points, legs unchanged: 1.3302 to 1.3554, 1.019 times; over all fifteen points 1.3302 to 1.3762.
3. The legs fitted over the fifteen points: the copied deck run with the legs as they were and 15% narrower gave each code's width as a power of its leg width at each point, and each step in turn was centred in the window over the fifteen points, settled reads and the first read after BIAS_EN alike, with code 0 near 169 ps at tt. Legs 4.429, 3.544, 2.771, 2.139, 1.641, 1.241, 0.926 and 0.684u: `pulse_steps` at the fifteen points read every step within 1.3122 to 1.3849, step 0 of the first read lowest (1.3122 at ss_1p08V_85C, 1.3167 at tt).
4. Code 0's leg from 4.429 to 4.453u, to lift step 0 of the first read by about half a percent: `pulse_steps` at the fifteen points read every step within 1.3230 to 1.3858. This is the design on main.

## Fix

The whole leg (gate, switch and mirror halves) scales with its width, and the legs are fitted over the five corners and the ten crossings. The fixed part of the end path did not need to change.

## Runs

`signoff sim tools/crossings.toml pulse_steps --corner NAME -j 1` at the five corners, ff_1p32V_m40C, ss_1p08V_85C, the two passives crossings and the six other points of `make crossings` given by `--at`, schematic blocks with the probed loads, before the repair and after attempts 3 and 4. Attempts 1 and 2 and the fit were run on the copied deck only. After attempt 4 (`signoff sim signoff/krecalram.toml BENCH --corner NAME`, extracted column):

| Bench | Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| `pulse_steps` | step 0 | 1.3279 | 1.3686 | 1.3410 | 1.3389 | 1.3714 |
| `pulse_steps` | all steps | 1.3279 to 1.3603 | 1.3574 to 1.3858 | 1.3410 to 1.3709 | 1.3389 to 1.3655 | 1.3470 to 1.3722 |
| `tdw` | collapse_gain | 32.43% | 22.72% | 46.21% | 25.51% | 42.44% |
| `sa_skew` | skew_offset, mV | 49.92, 50.83 | 42.28, 43.25 | 52.95, 53.56 | 45.82, 46.68 | 49.00, 49.83 |
| `column_margin`, 3 samples | pulse_ratio | 2.0567 to 2.1517 | 1.7551 to 1.8630 | 2.2103 to 2.3154 | 1.8526 to 1.9725 | 2.2739 to 2.3462 |

At the crossings, step 0 reads 1.3510 at ff_1p32V_m40C and 1.3241 at ss_1p08V_85C. Every die of `column_margin` still passed first at code 0 and kept code 1 with rw_fail 0. Against the run before the repair (3 samples a corner: 2.1611 at tt, 1.8836 at ss, 2.2410 at ff, 1.9541 at sf and 2.3627 at fs), the worst pulse_ratio fell at tt, ss and fs and rose 3.3% at ff and 0.9% at sf; the worst over the corners fell from 2.3627 to 2.3462.

`make crossings` on 9200777 (the crossings record in doc/) met pulse_step at all ten crossings, 1.3230 to 1.3843, and collapse_gain, collapse_floor, skew_lead and skew_own_offset wherever its benches gave figures. Its `sa_skew` at the fs process, 1.08 V, -40 C stopped with no figure: both sides' splits jump 2.68 mV between read ends 7 fs apart, where the former's shortest WL pulse appears, over the bench's 2 mV. On d8c9b53, before this repair, the same run gave 45.04 and 49.61 mV there (own offset 2.28 mV); the scaled legs moved the start of the pulse by 15 ps there (PULSE 541 ps after START against 526), and the bench places its read ends from that edge, so its bisection tried other ends. It stays under `skew_offset_range` on the pending list.
