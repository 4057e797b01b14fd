# Slice loads from the extracted column

The slices (`column_margin`, `column_drift`, `tdw`, `sa_skew` and `pulse_steps`) simulate one or two columns and stand in for the rest of the macro with capacitors. Those capacitors now come from a probe of the drawn column as the sign-off gives it to every bench: the capacitance-only extraction of `build/sram_column.gds`, at the run's corner. `krecalram/loads.py` holds the probe and what the benches share (the register clock load and the start guesses of the bisections), so no bench imports another.

## The probe

The probe is one transient of one `sram_column` instance. Each of its nets (WL0, PRE_B, WE, COLLAPSE, SAE, SKEW and D) has its own source, and the sources in turn ramp their net from 0 to VDD in 30 ps, hold it 0.6 ns, ramp it back and rest 0.6 ns, while every other net sits low. Each source's delivered charge is integrated by the solver on a capacitor of its own (a current-controlled current source into 1 fF), so the charge comes from the same integration as the devices' own. The load of a net is that charge over the swing, on the rising and on the falling ramp. A bench uses the larger of the two.

The cells start in a checkerboard, the output latch at 0 and the bitlines precharged. The run takes about 2.5 CPU-seconds. It fails if ngspice reports any error, if a net does not swing within 2% of both rails in its window, or if a load comes out below 0.1 fF or above 200 fF. Each bench probes once a process for each header and supply, in its run folder (`loads.sp`, `loads.txt`); `column_drift` therefore probes once at each phase's supply and temperature.

## Probed loads

Loads of one column in fF, rising/falling charge over swing, extracted column. The tt, ff and ss rows are the probes printed by `tdw` in the runs named below (`sa_skew` and `pulse_steps` printed the same values at each of these corners). The mismatch row is sample 1 of the `column_margin` run, whose probe sees that die's mismatch draw.

| Corner | WL (one row) | PRE_B | WE_INT | COLLAPSE | SAE | SKEW | DR (D) |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 1.73/1.73 | 2.53/2.53 | 4.24/4.07 | 8.44/8.10 | 13.27/13.16 | 4.28/4.13 | 32.80/32.99 |
| ff_1p32V_85C | 1.75/1.75 | 2.61/2.61 | 4.32/4.23 | 8.75/8.56 | 13.47/13.41 | 4.42/4.33 | 32.89/33.09 |
| ss_1p08V_m40C | 1.71/1.71 | 2.46/2.46 | 4.12/3.89 | 8.08/7.59 | 13.29/13.12 | 4.15/3.93 | 32.72/32.86 |
| tt_1p20V_27C, mismatch seed 1, load used | 1.74 | 2.52 | 4.27 | 8.44 | 13.37 | 4.26 | see note |
| Old constants, per column | 1.25 | 4.67 | 4.67 | 5.13 | 7.20 | 4.20 | 6 |

The old constants are those of `column_margin` (15 columns: PRE_B 70 fF, SAE 108 fF, WE_INT 70 fF, COLLAPSE 77 fF, SKEW 63 fF, 1.25 fF of WL a column, 6 fF on each data output). `tdw` and `sa_skew` loaded WL0 with 14 loose schematic cells and 0.25 fF of wire each, `sa_skew` took the control loads above, `tdw` drove PRE_B, WE and COLLAPSE from kit buffers into its two columns alone, and `pulse_steps` loaded the row with 16 loose cells and 0.25 fF each, PRE_B with 16 precharge pairs on 7 fF bitlines, and left WE_INT, COLLAPSE, SAE, SKEW and the data outputs open.

Most of D's load is wire: the extraction puts 28.8 fF of Metal on D, which runs the column's height, against about 4 fF of gates. The mismatch row's DR is not in the decks, because every present deck of `column_margin` leaves the data outputs out (`other_column_loads(data=False)`). Per 16 columns the probe gives about 135 fF on COLLAPSE and 212 fF on SAE, where the sizing comments of `control_timing` assume about 70 fF and 80 fF. The timing rows below include that, and the drivers were not resized.

## How each bench uses them

| Bench | Row | Control lines | Other |
|---|---|---|---|
| `column_margin`, `column_drift` | 8 columns' WL load before the 6 ohm wire, 7 after it | 15 columns on PRE_B, SAE, WE_INT, COLLAPSE, SKEW; one column on each of DR1 to DR15 where the control drives them | clock load of 15 data registers, unchanged |
| `tdw` | 14 columns on WL0 | 14 columns on each, all driven by `control_timing` | COLLAPSE, PRE_B and WE_INT from `control_timing` (below) |
| `sa_skew` | 14 columns on WL0 | 14 columns on each | clock load of 14 data registers |
| `pulse_steps` | 8 columns' WL load on each side of the 6 ohm wire | 16 columns on each; one column on each of DR0 to DR15 | now a command bench writing the same deck |

`tdw` now takes COLLAPSE, PRE_B and WE_INT from `control_timing`: a clock edge registers EN, WE and CAL (low for the write with collapse, high for the one without), and PEND rises from a source edge where the PULSE source falls. In the macro the pulse generator raises PULSE some time after the control's START (398 ps at tt, 625 ps at ss, 283 ps at ff, code 0), so `tdw` first runs the control and the pulse generator over one bias cycle to find that delay, then starts every trial's PULSE source so that PULSE rises that long after START. COLLAPSE then leads the far WL by 375 ps at tt, 612 ps at ss and 255 ps at ff, against the architecture's 150 ps and the old bench's fixed 300 ps. TDW, `collapse_gain` and `vddc_floor_v` are taken as before. The bench's ngspice time went from 77 s to 276 s at tt, because each trial now runs the control from its clock edge, and the pulse generator's run adds about 20 s.

## Before and after

Every run below is `signoff sim signoff/krecalram.toml BENCH --corner CORNER` on the extracted column (the other blocks on their schematics). Before is an export of commit a9cb4ba, after is this branch: `sa_skew` and `pulse_steps` on the files of 7bad02a, `tdw` on those of f0e13a2, and `column_margin` (`--samples 2`) on those of 809dfe1.

| Bench, figure | Corner | Before (a9cb4ba) | After | Row |
|---|---|---|---|---|
| tdw, tdw_collapse_ps | tt_1p20V_27C | 59.86 | 64.60 | |
| tdw, tdw_plain_ps | tt_1p20V_27C | 85.51 | 98.35 | |
| tdw, collapse_gain_pct | tt_1p20V_27C | 30.00 | 34.32 | judged at ss only |
| tdw, vddc_floor_v | tt_1p20V_27C | 0.5035 | 0.5020 | met |
| tdw, tdw_collapse_ps | ff_1p32V_85C | 34.26 | 37.21 | |
| tdw, tdw_plain_ps | ff_1p32V_85C | 59.78 | 66.23 | |
| tdw, collapse_gain_pct | ff_1p32V_85C | 42.70 | 43.82 | judged at ss only |
| tdw, vddc_floor_v | ff_1p32V_85C | 0.4334 | 0.4316 | met |
| tdw, tdw_collapse_ps | ss_1p08V_m40C | 113.91 | 128.39 | |
| tdw, tdw_plain_ps | ss_1p08V_m40C | 146.66 | 172.52 | |
| tdw, collapse_gain_pct | ss_1p08V_m40C | 22.33 | 25.58 | met (at least 20) |
| tdw, vddc_floor_v | ss_1p08V_m40C | 0.5696 | 0.5715 | met |
| sa_skew, offset_mv BL side, BLB side | tt_1p20V_27C | 43.24, 50.90 | 43.60, 51.01 | met |
| sa_skew, skew_lead_ps | tt_1p20V_27C | 184.19, 181.79 | 208.86, 206.43 | met |
| sa_skew, offset_mv BL side, BLB side | ff_1p32V_85C | 46.32, 57.09 | 46.81, 56.54 | met |
| sa_skew, skew_lead_ps | ff_1p32V_85C | 149.03, 148.32 | 167.24, 166.52 | met |
| pulse_steps, step_ratio 0 to 6 | tt_1p20V_27C | 1.354, 1.303, 1.340, 1.341, 1.339, 1.338, 1.325 | 1.389, 1.311, 1.331, 1.347, 1.337, 1.340, 1.325 | met |
| pulse_steps, pulse_ps code 0, code 7 | tt_1p20V_27C | 211.4, 1589.4 | 204.9, 1587.6 | |
| pulse_steps, step_ratio 0 to 6 | ff_1p32V_85C | 1.463, 1.375, 1.366, 1.363, 1.349, 1.339, 1.317 | 1.468, 1.387, 1.362, 1.365, 1.353, 1.340, 1.316 | missed before and after (step 0) |
| pulse_steps, pulse_ps code 0, code 7 | ff_1p32V_85C | 129.3, 1150.8 | 127.2, 1148.8 | |
| pulse_steps, bias_ua | tt, ff | 16.21, 20.85 | 16.21, 20.85 | |
| sa_skew, offset_mv BL side, BLB side | ss_1p08V_m40C | 41.03, 45.57 | 40.88, 45.47 | met |
| sa_skew, skew_lead_ps | ss_1p08V_m40C | 217.37, 213.46 | 255.54, 251.15 | met |
| pulse_steps, step_ratio 0 to 6 | ss_1p08V_m40C | 1.316, 1.2996, 1.337, 1.342, 1.357, 1.365, 1.331 | 1.333, 1.3008, 1.335, 1.346, 1.357, 1.366, 1.329 | missed before (step 1), met after |
| pulse_steps, pulse_ps code 0, code 7 | ss_1p08V_m40C | 325.1, 2458.3 | 319.4, 2452.2 | |
| column_margin, rw_fail, samples 1 and 2 | tt_1p20V_27C | not run | 0, 0 | met |
| column_margin, pulse_ratio, samples 1 and 2 | tt_1p20V_27C | not run | 2.1902, 1.9771 | missed (sample 1), as before the change |
| column_margin, tdw_ps, tdr_ps, samples 1 and 2 | tt_1p20V_27C | not run | 132.75, 135.05; 83.72, 84.77 | |
| column_margin, first_pass_code, cal_code, cal_fail, guard_lost | tt_1p20V_27C | not run | 0, 1, 0, 0 on both | met |

`column_margin` has no before run of its own here. The nearest is the crossings record's run of the same two dies on commit eed5df2 (`signoff sim tools/crossings.toml column_margin --corner tt_1p20V_27C --samples 2`): pulse_ratio 2.066 to 2.2777, tdw_ps 128.04 to 128.51, tdr_ps 81.18 to 81.92, no failed access, code 1 kept on both. `pulse_ratio` was missed there too and stands on `signoff/pending`.

The loads moved no met row across its limit. `pulse_step` stays missed at ff_1p32V_85C, as it is on `signoff/pending`: step 0 went from 1.463 to 1.468. At ss its step 1 went from 1.2996 (missed) to 1.3008 (met). The short steps move with small timing changes elsewhere, as the pending entry describes, so this is not a fix. At tt step 0 went from 1.354 to 1.389, inside 1.3 to 1.4 but nearer its top: with the probed loads code 0 came out 6.4 ps shorter and code 1 1.6 ps shorter. In `tdw` the plain TDW rose by 15% at tt and 18% at ss. The probed row is heavier than the 14 loose cells were, so the WL's edges are slower and a pulse of a given 50% width peaks lower: at tt the last passing plain write peaked at 1.076 V on a 98.4 ps WL, where before it peaked at 1.131 V on 85.5 ps.

## Not run

`column_margin` ran once, at tt with two samples, after the change, and not before it. `column_drift`, which shares the changed lines and probes once a phase, was not run. No bench was run at sf_1p08V_m40C or fs_1p32V_85C, and `sa_skew` with `--bl-scale` and the crossings were not rerun.

The clean-clone run of 5cc09c9 (`.ci/run`, extracted column) then ran every slice at every corner its rows name, with these loads: collapse_gain 25.58% at ss, skew_offset 40.88 to 56.54 mV, skew_lead 166.52 to 255.54 ps, collapse floor 0.4316 to 0.5715 V, rw_fail 0 in all 100 `column_margin` dies and the six `column_drift` dies, and pulse_step missed only at ff (step 0 1.468, every other step 1.3008 to 1.3868), as on the pending list. The README's table has the run.
