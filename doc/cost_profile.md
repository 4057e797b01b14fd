# Where the sign-off's CPU time goes

The architecture first held `signoff run` of every configuration to 300 CPU-minutes and `column_margin` to 2 CPU-minutes a sample; after the drawn column came back it holds the whole `.ci/run` to 75 minutes on 8 cores, `signoff run` of both configurations to 550 CPU-minutes and `column_margin` to 3 CPU-minutes a sample at tt and 3.5 at ss. This note keeps the profile behind the README's CPU table, what was tried to cut it, and the check of each lighter form against the full slice. Every figure is from ngspice's own `rusage`, from the CPU time that the bench logs for each deck, or from the run folders' file times, on the drawn column's extraction with the other blocks' schematics, tt_1p20V_27C, sample 1 unless it says otherwise.

## The run that CI stopped, and what came out of each sample

The clean-clone `.ci/run` of 1d73c17 took 131.3 minutes on 8 cores, about 1009 CPU-minutes of run time (976 for the benches, 33 for the macro's planted fault), and CI stopped the landing at its 120. `column_margin` took 677 of them: at tt a sample averaged 76 s for the search, 204 s for the 30 margin cycles, 72 s for the two long-read TDR decks and 65 s for the six TDW bisections (the CPU time that the bench logs for each deck). `tdw` took 5.6 to 6.0 CPU-minutes at each of five corners, four of which only the collapse floor's row read. A sample now does this:

- **One group of rows.** The margins deck writes and reads one group of rows of 1 to 14, rows four apart (1, 5, 9, 13; 2, 6, 10, 14; 3, 7, 11; 4, 8, 12), one in each block of four rows, whose targets alternate between blocks and between seeds, so every read still moves Q. The group turns over every second seed, so the two seeds of a pair write each of their rows both ways, and the 20 seeds of a corner write and read every row of 1 to 14 both ways two or three times (rows 1, 2, 5, 6, 9, 10, 13 and 14 three times). The deck is 8 or 10 cycles in place of 30. What a die no longer shows is the cells of the rows outside its group; mismatch_write_read is still judged on every write and read of every die, and each die flips and reads back every cell it writes.
- **The search from the preset's contents.** The die starts from the contents that the preset's two writes at code 7 leave, set by `.ic`, so the search deck at code 0 is 10 cycles in place of 12 and holds one code and one CAL level, which lets the control's CODE and CAL registers take their lighter form there too. `macro_cal` still runs the preset, and `column_margin --power-up 0` or `1` runs it from those power-up contents (`make crossings` does both).
- **TDR in the margin reads.** Each read of the margins deck gives its cell's TDR, the time from the far-end WL's 50% rise to a 100 mV split: the kept pulse is longer than that time at every corner, and SAE fires after the WL falls, so until then the bitlines move as in a long read. The long-read deck runs only where a read's split comes after its WL falls, or with `--long-reads`. A die's worst TDR is now over the three or four cells it reads, where the long reads took all 16; TDW without collapse sets every die's need in these runs, so pulse_ratio does not move by it.
- **TDW one way a cell.** Rows 0, 7 and 15 are each written one way, alternating down the column and between seeds (three bisections in place of six), and the first bisection is bracketed around the die's kept pulse over 2, within 1.3 times either way (7 bisection steps in place of 12).
- **The pulse generator's held parts.** Where BIAS_EN and the code hold through a deck (the search and the margins decks), the generator's kick timer and switch and its code decoder are left out (`light_pulse_gen` in krecalram/light.py): KICK low, each leg's select tied to its level. The bias's NOR stays, since ACT couples into BOFF through it, and so do the kick's mirror and series device for their gate capacitance on NBIAS. These parts now come last in pulse_gen, so every other device draws the same mismatch in both forms; this gave every die of `column_margin` a new draw of its pulse generator once more. The search and margins decks went from 2520 and 2562 circuit equations to 2255 and 2297.
- **`tdw` at ss.** The bisections run where collapse_gain is held; `collapse_floor`, the same bench with `--floor-only`, runs the timing run and the held write at all five corners (44 s of CPU at ff against about 340 s for the whole `tdw`, the same 0.4350 V).

Checks, on the extracted column with the other blocks' schematics:

TDR in the margin reads against long reads of the same cells, each cell holding its margin target in the long read (`signoff sim` of a scratch configuration that adds `--long-reads`, 4 samples at tt_1p20V_27C and at ss_1p08V_m40C, before the pulse generator's lighter form): 28 of the 32 reads agree within -1.6 to +2.6 ps (-1.7 to +2.8%, +0.6% on average). The other four, the first read of each die of even seed, read 17.9 to 31.2 ps (22 to 26%) later: there the data register turns over as the bitlines are released (the note on the write driver's data coupling in doc/), which a read of the macro meets as well.

The pulse generator's lighter form against the full slice on the same dies (`signoff sim` of the bench and of a scratch configuration that adds `--full-slice`, 2 samples at tt and at ss):

| Corner, sample | rw_fail | Kept pulse, full / light | Split at SAE, full / light | pulse_ratio, full / light |
|---|---|---|---|---|
| tt, 1 | 0 both | 223.57 / 222.81 ps (-0.34%) | 362.51 / 360.85 mV | 2.0936 / 2.0826 |
| tt, 2 | 0 both | 232.86 / 231.86 ps (-0.43%) | 344.83 / 340.87 mV | 2.1008 / 2.0918 |
| ss, 1 | 0 both | 334.19 / 327.91 ps (-1.88%) | 276.18 / 275.19 mV | 1.7948 / 1.7628 |
| ss, 2 | 0 both | 347.97 / 349.62 ps (+0.47%) | 261.22 / 256.59 mV | 1.7901 / 1.7949 |

The ss die 1 is over 1% on the sign-off's settings, so its first write was run again to 24 ns in both forms with reltol 1e-4, abstol 1e-12, vntol 1e-6, trtol 1 and a 50 ps largest step: the kept pulse is 329.40 ps in the full form and 327.91 ps in the lighter one (-0.45%). The full form's 334.19 ps on the sign-off's settings lies 1.45% above its own converged width, the time-step scatter of about 1.3% found below, so the form was taken. A first lighter form that also tied BOFF low read 327.32 ps there (-0.63%) and was not taken, because ACT reaches BOFF through the NOR.

The clean-clone `.ci/run` of 82a9b62 (empty HOME, shared/ beside it, nothing else on the machine) then exited 0 after 76.3 minutes on 8 cores, both sign-offs SIGNOFF OPEN with only pending rows failing, about 527 CPU-minutes of run time (benches 493, planted fault 34). By the CPU time that the bench logs for each deck, a `column_margin` sample averaged, in seconds:

| Corner | Search, 10 cycles | Margins, 8 or 10 cycles | TDW, 3 bisections | Sample |
|---|---|---|---|---|
| tt | 55.4 | 51.8 | 32.7 | 2.4 min |
| ss | 51.4 | 48.2 | 32.9 | 2.3 min |
| ff | 47.6 | 43.7 | 30.5 | 2.1 min |
| sf | 52.0 | 48.2 | 32.7 | 2.3 min |
| fs | 47.1 | 44.5 | 29.4 | 2.1 min |

against 76, 204, 72 (TDR) and 65 s at tt in the run of 1d73c17; `column_margin` took 224 CPU-minutes where it took 677. No die needed the long reads or a rerun with tighter settings; every die passed first at code 0 and kept code 1 with rw_fail 0, and TDR was at most 0.89 of the die's TDW. The run was still 1.3 minutes over the 75: the benches ended 68.6 minutes in, `standby` running alone on two cores for the last 8.7 of them because its locked rows come after `column_margin`'s in the sign-off's order, and the planted fault's five `sa_skew` runs took 7.3 minutes after that. `macro_rw`, unchanged but for the order of the pulse generator's lines, took 21.8 CPU-minutes against 19.2 in the run of 1d73c17, so the machine was about 13% slower than then. A second clean-clone run of the same code (cff1ebb, one comment apart) wrote the same tables in 69.5 minutes (benches about 446 CPU-minutes, fault 32, `column_margin` 202 at 2.2 a sample at tt, `macro_rw` 19.4), so the 75 is met or missed by the machine's speed alone; A third, of 7af5287 (the same figures' code but for the order of `tdw`'s prints, a log line and comments), wrote the same tables in 78.3 minutes (benches about 513 CPU-minutes, fault 34, `column_margin` 236, `macro_rw` 22.6 min). `run_cost` stays on the pending list with the three runs.

## Margins once a sample, and lighter slices

This section and those after it describe the bench before the cuts above (rows 1 to 14 every sample, TDR from long reads, six TDW bisections), with the runs of that time.

A slice cycle costs in proportion to the devices that ngspice evaluates (see the profile of a sample below: matrix load is about 92% of a deck), so the cuts are in cycles and devices, not in tolerances.

- **Margins once a sample.** Each cell of rows 1 to 14 starts from the inverse of its target by `.ic` and is written once with collapse and read once with the skew off: 14 writes and 14 reads and two idle cycles, where the bench wrote and read every row both ways (58 cycles). The targets alternate down the column, so every read moves Q (the latch starts at the inverse of the first read's target), and between seeds (`margin_word` in benches/column_margin.py takes the row plus the sample's seed), so a sample writes each cell one way and the 20 seeds of a corner write every row both ways, ten dies each. What a single sample no longer shows is one die's cell taking both values; mismatch_write_read is still judged on every write and read of every die.
- **Rows that no access selects.** In the search deck (rows 0 and 15 only) rows 1 to 14, and in the margins deck rows 0 and 15, keep only their devices on PULSE and on their own WL (the two pass devices and the hold device, gates at the unselected row's levels); their select gates are left out. The predecode stays whole. `light_row_decoder` in krecalram/light.py writes this form from the decoder's own netlist.
- **Registers whose pin holds one level.** Idle cycles now hold CODE and CAL at those of the access next to them, so in the margins deck (one code, CAL low) and in every search deck after code 0 (one code, CAL high) the CAL and CODE registers hold a constant; each keeps its output inverter, fed from the rail that gives its level, and loads the clock phases with 3 fF each for its four clock gates (`light_control_timing`).
- **The Q load.** The load flop's clock is held, so only its D input moves: the slices and the macro decks load each Q with the flop's Liberty D capacitance (1.55 fF, sg13g2_dfrbp_1, typical) plus the 10 fF of wire, in place of its 34 devices (544 in a macro deck).
- **The mismatch draws.** The column and then the pulse generator come first in every slice deck, so their draws are the same in the search and margins decks whatever lighter forms follow. This reordering gave every die a new draw of its pulse generator, so the dies are not those of earlier runs.

`benches/column_margin.py --full-slice` writes every deck in its full form. The check, `signoff sim` of the bench with and without it on the same dies (the full form from a scratch configuration that adds the flag; 8 to 11 simulations sharing the 8 cores):

| Corner, sample | First pass, kept | rw_fail | Split at SAE, full / light | Kept pulse, full / light | pulse_ratio, full / light |
|---|---|---|---|---|---|
| tt, 1 | 0, 1 both | 0 both | 442.80 / 440.14 mV (-0.60%) | 287.18 / 287.09 ps (-0.03%) | 2.2428 / 2.2421 |
| tt, 2 | 0, 1 both | 0 both | 430.92 / 431.17 mV (+0.06%) | 287.76 / 288.22 ps (+0.16%) | 2.2392 / 2.2428 |
| ss, 1 | 0, 1 both | 0 both | 345.24 / 343.81 mV (-0.41%) | 436.43 / 439.48 ps (+0.70%) | 1.9264 / 1.9399 |
| ss, 2 | 0, 1 both | 0 both | 329.41 / 331.95 mV (+0.77%) | 432.36 / 433.54 ps (+0.27%) | 1.8575 / 1.8625 |

TDR and TDW decks are the same in both forms, and gave the same figures (tt: TDR 81.18 and 81.92 ps, worst TDW 128.04 and 128.51 ps; ss: TDR 147.9 and 149.8 ps, worst TDW 226.6 and 232.8 ps). Every figure is within 1%.

CPU of the decks at tt, seconds, in the same runs (search and margins; the TDR and TDW decks did not change):

| Deck | Full slice | Lighter forms |
|---|---|---|
| search, 12 cycles | 60.5, 64.6 | 56.6, 47.0 |
| margins, 30 cycles | 144.4, 132.1 | 121.1, 123.4 |
| sample, all decks | 280.3, 273.8 | 256.1, 249.0 |

and at ss: search 78.8 and 74.2 against 63.8 and 66.9 s, margins 170.7 and 174.4 against 141.7 and 145.5 s. The sample of commit a9cb4ba, with the 58 margin cycles, took 53 s for the search, 255 s for the margins, 45 s for TDR and 42 s for TDW at tt by its run folder's file times (`signoff sim signoff/krecalram.toml column_margin --corner tt_1p20V_27C --samples 2` on a clean clone, beside the runs above).

The Q load of the macro decks was checked the same way: `signoff sim signoff/krecalram.toml macro_cal macro_rw standby --corner tt_1p20V_27C` on commit 8628ac4 (flop's capacitance) and on a clean clone of a9cb4ba (the held flops), both beside other runs on the 8 cores:

| Figure | Held flops | Capacitance | Change |
|---|---|---|---|
| macro_rw access time | 2.5513 ns | 2.5522 ns | +0.04% |
| macro_cal access time | 2.1927 ns | 2.1932 ns | +0.02% |
| macro_cal energy per access | 4.6499 pJ | 4.6479 pJ | -0.04% |
| macro_cal kept pulse | 281.30 ps | 281.29 ps | 0.00% |
| standby, macro at tt | 0.05385 uA | 0.05378 uA | -0.13% |

Bit errors were 0 in every run, and both kept code 1 after passing at code 0. By the run folders' file times macro_cal took 24.7 against 28.1 minutes, macro_rw 19.1 against 20.9 and standby 12.2 against 13.8 (wall time with 8 to 11 runs on the 8 cores, so an estimate of the CPU saved).

Tried and not taken: the TDR and TDW decks' control lines (PRE_B, WE_INT, the address and static levels) from sources through 300 ohm in place of kit buffers cut TDR from about 20 to 16 s a deck, but moved TDR by +0.6 and +1.1% and TDW by -0.5 to +2.5% on the same two dies at tt (run of the same bench with that change, against the runs above), so the buffers stay.

## The clean-clone run of 5cc09c9, and what is still open

`.ci/run` on a clean clone of 5cc09c9 (empty HOME, shared/ beside it, nothing else on the machine) exited 0 after 96.8 minutes on 8 cores: pytest 150 passed, the column's sign-off and the macro's both SIGNOFF OPEN with only pending rows failing. By the run folders' file times the benches took about 723 CPU-minutes and the planted fault 17 (sa_skew at five corners):

| Bench | CPU-minutes | A run or sample at tt | Slowest |
|---|---|---|---|
| column_margin, 100 samples | 505 | 6.3 a sample | 6.3 a sample at ss (4.7 ff, 4.4 sf, 3.6 fs) |
| macro_cal, 5 corners | 131 | 23.4 | 34.8 at ss |
| macro_rw | 14.7 | 14.7 | |
| standby, tt and ff | 16.0 | 8.3 | |
| tdw, 5 corners | 16.1 | 3.2 | 3.4 at ss |
| sa_skew, 5 corners | 16.0 | 4.0 | 4.0 at tt |
| column_drift, 6 samples | 16.2 | | 2.7 a sample at ss |
| pulse_steps, 5 corners | 7.8 | 1.6 | 1.6 at fs |

A `column_margin` sample at tt averaged 83 s for the search, 171 s for the margins, 61 s for the two TDR decks and 59 s for the six TDW decks (the CPU time the bench logs for each deck; at ss 87, 179, 54 and 54 s). The machine ran slower in this run than in the checks above, and unevenly: the margins deck at tt took 113 to 205 s of ngspice analysis over the 20 dies for about the same work (24,600 to 25,800 Newton iterations, 6,200 to 6,400 time points), and the search deck 41 to 83 s for about 10,000 iterations. Three search decks at tt stopped on a too-small time step and ran again with reltol 1e-4, as `run_deck` does (about 21,000 iterations, 152 to 174 s); 13 of the 100 samples had one such rerun (3 at tt, 2 at ss, 2 at ff, 5 at sf, 1 at fs). The first sample at tt, started before the macro runs, took 114 s for its margins, where the checks above took 121 to 133 s with 8 to 11 runs on the machine.

What this leaves open, against the architecture's room in CI:

- the whole `.ci/run` took 96.8 minutes against 75, and `signoff run` of both configurations about 740 CPU-minutes against 550;
- `column_margin` took 6.3 CPU-minutes a sample at tt and at ss against 3 and 3.5. On the machine of the checks above a sample at tt took 4.2 minutes (search about 52 s, margins about 122 s, TDR about 40 s, TDW about 40 s), so even there it is over 3: the margins deck still has 30 cycles of a slice of about 780 transistors at about 4 s a cycle, and TDR and TDW are about a third of the sample;
- the probed loads made `tdw` run the control from its clock edge in every trial, 3.2 CPU-minutes a corner where it took 1.4.

`run_cost` stays on the pending list with these figures. Means not yet tried: lighter forms of the pulse generator's code decoder and start-up kick where the code and the bias hold through a deck (about 70 of its 185 transistors), of the control's gates whose inputs all hold a level, one TDW deck for the three rows of each value with the row selected by an altered source, and `.nodeset`s from one operating point for every TDW trial (the operating point is about 40% of a TDW deck's ngspice time).

## One column_margin sample, before the margins were cut

| Part | Decks | Before | After | What changed |
|---|---|---|---|---|
| calibration search | 1 (code 0 passes) | 62 s | 56 s | pins but CLK through 1 kohm |
| margins, rows 1 to 14 both values | 1, 58 cycles | 273 s | 230 s | pins but CLK through 1 kohm |
| TDR, one long read a cell and value | 2 | 41 s | 34 s | none: the deck is the same, the machine's load was not |
| TDW without collapse, 6 bisections | 6 | 96 s | 33 s | idle rows as their off pass devices; the end edge altered, not re-read |
| sample | | 7.9 min | 5.9 min | |

The "before" run is `signoff sim signoff/krecalram.toml column_margin --corner tt_1p20V_27C --samples 2` on commit 7fdbeef, the "after" run the same on the commit that carries these changes (two samples at a time on eight cores, with one or two other runs beside them).

The margins deck is the slice of one column: 941 transistors (control_timing 294, pulse_gen 185, row_decoder 184, the column 174, pin buffers and the Q load 82). ngspice's rusage on the search deck (12 cycles): 2282 time points of which 510 rejected, 9948 Newton iterations, 52.2 of 56.8 s in matrix load, that is about 5 ms an iteration or about 5.4 us a transistor. The time points of a cycle fall at its start (the access, about 70%) and at the falling clock edge (about 17%); the idle rest of a 10 ns cycle costs little. A cycle of the slice costs about 4 s, so the 58 margin cycles alone are about twice the sample's budget of 2 minutes. Reaching it needs a lighter slice, not a faster solver: see the end of this note.

## TDW decks

A TDW bisection ran 9 or 10 transients, each after `alterparam` and `reset`. ngspice's own analysis time was about 0.46 s a transient; the rest of about 1.5 s a trial was `reset` reading and expanding the netlist with the kit's model cards again. Each trial now alters the delay of a pulse source that makes the end edge (`alter @vsrc_end[pulse]`), which needs no reset.

The 15 idle rows of a TDW deck kept their whole driver (9 transistors each) only to load PULSE. Each now keeps only its two off pass devices, with their sizes and junctions read from the decoder's own netlist (`idle_row_loads` in krecalram/deck.py), and its WL held low: 243 transistors where there were 348.

Check on one row at the nominal process (mismatch off, row 7, both values, TDW in ps):

| Deck | to 1 | to 0 | CPU |
|---|---|---|---|
| every row's driver, `alterparam` and `reset` | 125.42 | 125.15 | 33.2 s |
| idle rows as one lumped device of 15 times the width | 123.58 | 124.71 | 19.8 s |
| idle rows as their own off pass devices | 124.65 | 125.58 | 20.7 s |
| the same, the end edge altered | 123.60 | 125.88 | 15.3 s |

The lumped device was not taken: one device of 30 fingers moved TDW by 1.5%. The kept form is within 0.6% of the full deck, about the bisection's 0.5%, and the altered edge within another 0.8%. On the sample with mismatch, where the written row's driver now takes another draw, the six TDW figures moved by -2.1 to +1.0%, the worst of the die from 126.66 to 128.04 ps.

## Settings tried and not taken

On the search deck (12 cycles) against its 58.1 s:

| Setting | CPU | Effect |
|---|---|---|
| itl4 20 or 40 | 59.5, 58.9 s | identical iterations: no step was cut for lack of convergence; the 510 rejections are truncation error |
| abstol 1e-9 | 56.5 s | none worth having |
| maxord 3 | 56.4 s | none |
| tstep 100p or 5p | 56.9, 56.1 s | none |
| tmax 0.2 ns | 53.7 s | the same WL widths; with the pins through 1 kohm, tmax 1 or 2 ns gave 48.3 and 47.6 s against 48.4 |
| trtol 5 | 63.3 s | more points |
| reltol 1.5e-3 | 54.3 s, 10% fewer iterations | WL widths 0.5 to 1.5% shorter |
| trapezoidal | aborted | time step too small at the bitline at 22 ns |
| pins from ideal sources | aborted | time step too small at the bitline at 22.6 ns |
| pins through 1 kohm | 48.4 s | taken: access and SAE within 10 ps, WL widths within the scatter below |

A converged reference of the same deck (reltol 1e-4, trtol 2, step at most 0.1 ns; and reltol 1e-4, abstol 1e-12, vntol 1e-6, trtol 1, step at most 50 ps, which agrees with it within 2 ps) gives code 0's far-end WL widths of 212.6 to 212.9 ps in every access. The sign-off's settings give 209.9 to 215.4 ps for the same accesses, and access and SAE times about 40 to 50 ps (2%) later than the reference. The sign-off's time step therefore carries about 1.3% of scatter on a WL width and about 2% on access time; a looser setting adds to that, which is why none was taken.

## Before the margins were cut: the first budget out of reach

With these changes a sample is about 5.9 CPU-minutes at tt, three times its budget, and the margin cycles are two thirds of it. A sample of the same commit's bench run again on 2026-12-25 (`signoff sim signoff/krecalram.toml column_margin --corner tt_1p20V_27C --samples 2`, run folders' file times, eight to ten simulations sharing the eight cores) took 45 s for the search, 218 s for the 58 margin cycles, 40 s for the two TDR reads and 37 s for the six TDW bisections: 5.7 minutes.

The clean-clone run of 73049cf (`.ci/run`, nothing else on the machine) took about 894 CPU-minutes of run time for `signoff run signoff/krecalram.toml`, `column_margin` 678 of them (6.2 CPU-minutes a sample at tt, 7.5 at ss), and 117 minutes on 8 cores in all.

Three attempts are recorded above and in the notes of the runs that made them: the later TDW bisections bracketed around the die's first result (about 40 CPU-minutes off the whole run), the TDW decks lightened and altered instead of re-read (96 s to 33 s a sample), and the pins driven through 1 kohm with the solver settings tried one by one (the margins from 273 s to 230 s; no tolerance was loosened, because each looser one moved the WL widths by more than the step budget allows).

Why 2 CPU-minutes a sample is out of reach while the bench checks what it must: matrix load, that is the evaluation of the kit's PSP devices, is 92% of a slice deck's CPU (52.2 of 56.8 s on the search deck), so a cycle costs in proportion to the devices that it evaluates. The margin and search cycles cannot fall below 70 (12 of search with code 0 passing, 58 for rows 1 to 14 written and read in both values). The part of the slice that no form of the bench can leave out, the column (174 devices) and the pulse generator (185) that times the WL, is 38% of its 941 devices, so even a slice of those two alone, driven from ideal sources, would take about 0.38 times 4 s for each of 70 cycles, about 106 s, and with TDR and TDW (about 70 s) about 2.9 CPU-minutes a sample, over the budget before the control or the decoder is added. The 100 locked samples then take at least some 290 CPU-minutes, the whole run's budget, before `macro_cal`, `macro_rw`, `standby` and the rest. So `run_cost` stays on the pending list with the whole run's figure, as a figure missed after three attempts, and the control and decoder stay in the slice: they are what makes the margins cycles a check of the macro's own timing (the hold fault of the registers at ss was found there).

What could still lower it, short of the budget, is a lighter form of the slice's idle parts (the control's registers that hold a constant code, the rows that are not accessed), each checked against the full slice as the TDW decks' idle rows were.
