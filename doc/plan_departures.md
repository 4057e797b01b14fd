# Where the first cut departs from the plan

The first cut follows the architecture and its design review, with the departures below. Each one is also explained beside the devices it concerns.

| Block | Plan | First cut | Reason |
|---|---|---|---|
| row_decoder | NAND2 of the row select with PULSE, then a WL driver | A transmission gate per row passes PULSE onto the WL, and a hold device keeps unselected WLs low | A gate stage per row swallowed pulses under about 80 ps at tt. PULSE low in standby leaves no driver to leak. |
| pulse_gen | Code 0 about 50 ps on the far WL at tt | Code 0 about 210 ps at tt, code 7 about 1.6 ns | The former, the PULSE driver and the pass gate do not carry a clean pulse much below 130 ps at tt, and their fixed delay bends the short steps over the corners. This is why `pulse_ratio` is not met yet. |
| pulse_gen | Bias on from BIAS_EN | A start-up copy of the reference, four times as strong, runs for about 10 ns after the bias turns on | The leg gates hold about 0.8 pF, which the reference alone charges in some 20 ns, longer than the one cycle that BIAS_EN leads the first access. |
| control | Cycle over by 1.2 ns at tt | PRE_B falls again about 2.6 ns after CLK at tt | SAE follows SKEW by about 250 ps at tt so that the skew step settles on the bitline, and the cycle ends only after the sense amplifiers and Q have settled at ss. Access time (2.2 ns at tt) is far inside its 6 ns limit. |
| control | One block | `control` holds `control_timing` and the 16 data registers | The one-column margin testbench uses the timing with a single data register, which cuts its simulation time by about a sixth. |
| sense_amp | Skew devices of about 0.64 fF | 0.78 um wide skew devices | The StrongARM input pair adds gate capacitance to the bitline, which diluted the step (0.72 um on the schematic column), and the drawn column's bitline is heavier still. |
| benches | Kit buffers at the macro pins | CLK through a kit sg13g2_buf_8; every other pin from its source through 1 kohm | Those pins move 0.3 ns after the edge, far from the edge that samples them, and the buffers took 17% of the CPU time of the one-column slice's search deck at tt_1p20V_27C, whose access and SAE times stayed within 10 ps. The controller's own pins, through d_cosim, are still to get kit buffers. |
| benches | `column_margin`: each cell of rows 1 to 14 written and read every sample; TDR from one long read a cell and value; TDW on rows 0, 7 and 15 both ways | One group of three or four rows of 1 to 14 a sample (rows four apart, the group turning over every second seed, so every row is written and read both ways two or three times at each corner); TDR of each read in those reads; TDW on rows 0, 7 and 15, each cell one way, the other way on the next seed; calibration from the preset's contents by `.ic` | The clean-clone `.ci/run` of 1d73c17 took 131.3 minutes, over CI's 120, and did not land; `column_margin` was 677 of its 1009 CPU-minutes. Each die still flips and reads back every cell it writes, as the specification asks of a sample. See the note on the sign-off's CPU profile. |
| benches | `tdw` at every corner | `tdw`'s bisections at ss, where collapse_gain is held; the collapse floor's held write as `collapse_floor` at every corner | The bisections took 5.6 to 6.0 CPU-minutes a corner where no row read them. |
