# Where the sign-off's CPU time goes

The architecture holds `signoff run` of every configuration to 300 CPU-minutes, `column_margin` to 2 CPU-minutes a sample and `macro_cal` to 20 at tt. This note keeps the profile behind the README's CPU table and what was tried to cut it. Every figure is from ngspice's own `rusage` or from the run folders' file times, on the drawn column's extraction with the other blocks' schematics, tt_1p20V_27C, sample 1 unless it says otherwise.

## One column_margin sample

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

## Still open: the budget is out of reach for this bench

With these changes a sample is about 5.9 CPU-minutes at tt, three times its budget, and the margin cycles are two thirds of it. A sample of the same commit's bench run again on 2026-12-25 (`signoff sim signoff/krecalram.toml column_margin --corner tt_1p20V_27C --samples 2`, run folders' file times, eight to ten simulations sharing the eight cores) took 45 s for the search, 218 s for the 58 margin cycles, 40 s for the two TDR reads and 37 s for the six TDW bisections: 5.7 minutes.

The clean-clone run of 73049cf (`.ci/run`, nothing else on the machine) took about 894 CPU-minutes of run time for `signoff run signoff/krecalram.toml`, `column_margin` 678 of them (6.2 CPU-minutes a sample at tt, 7.5 at ss), and 117 minutes on 8 cores in all.

Three attempts are recorded above and in the notes of the runs that made them: the later TDW bisections bracketed around the die's first result (about 40 CPU-minutes off the whole run), the TDW decks lightened and altered instead of re-read (96 s to 33 s a sample), and the pins driven through 1 kohm with the solver settings tried one by one (the margins from 273 s to 230 s; no tolerance was loosened, because each looser one moved the WL widths by more than the step budget allows).

Why 2 CPU-minutes a sample is out of reach while the bench checks what it must: matrix load, that is the evaluation of the kit's PSP devices, is 92% of a slice deck's CPU (52.2 of 56.8 s on the search deck), so a cycle costs in proportion to the devices that it evaluates. The margin and search cycles cannot fall below 70 (12 of search with code 0 passing, 58 for rows 1 to 14 written and read in both values). The part of the slice that no form of the bench can leave out, the column (174 devices) and the pulse generator (185) that times the WL, is 38% of its 941 devices, so even a slice of those two alone, driven from ideal sources, would take about 0.38 times 4 s for each of 70 cycles, about 106 s, and with TDR and TDW (about 70 s) about 2.9 CPU-minutes a sample, over the budget before the control or the decoder is added. The 100 locked samples then take at least some 290 CPU-minutes, the whole run's budget, before `macro_cal`, `macro_rw`, `standby` and the rest. So `run_cost` stays on the pending list with the whole run's figure, as a figure missed after three attempts, and the control and decoder stay in the slice: they are what makes the margins cycles a check of the macro's own timing (the hold fault of the registers at ss was found there).

What could still lower it, short of the budget, is a lighter form of the slice's idle parts (the control's registers that hold a constant code, the rows that are not accessed), each checked against the full slice as the TDW decks' idle rows were.
