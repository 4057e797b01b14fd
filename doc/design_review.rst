Design review findings
======================

The plan of krecalram was reviewed once before any design work, by working concrete cases through it by hand. Every finding of that round was fixed in the plan before the circuits were drawn up, and no requirement was eased. The last column names the bench or run that covers each finding. Where that run does not exist yet, it says so and names the step of the work that adds it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 0.7 fF skew capacitor stepped by VDD gives about 62 mV at ff, 1.32 V. A MOS capacitor that inverts scales with VDD minus Vth and spreads 37 to 73 mV over the corners.
     - blocks skew_offset
     - Overlap-only NMOS skew devices (gate is the step node, source and drain on the bitline). The plan's 0.64 fF grew to 0.72 um wide devices once the StrongARM input pair loaded the bitline, for about 50 mV at tt.
     - ``sa_skew`` at all five corners, on the slice timed by the control. The repeat with the bitline 25% under and over the column's was run (``sa_skew --bl-scale 0.75`` and ``1.25``, schematic, five corners) and fails: 60.1 to 79.9 mV on the lighter bitline and 35.5 to 40.0 mV on the heavier one at tt, ss and sf, because the offset goes as one over the bitline capacitance; the note on the skew offset's bitline spread in doc/ has the table. The row holds from about 0.93 to 1.12 times the schematic column's bitline (an estimate from those runs), so the drawn bitline has to stay in that band. ``make crossings`` on commit 9200777 (extracted column with the amplifier's halves balanced, the crossings record in doc/) ran both again at the five corners: 56.96 to 73.33 mV on the lighter bitline (over 60 at tt, ff, sf and fs) and 33.85 to 42.28 mV on the heavier one (under 40 at tt, ss, sf and fs), and ``sa_skew`` at the ten crossings met the row at nine (40.46 to 58.24 mV) and stopped with no figure at the fs process, 1.08 V, -40 C, where the splits jump 2.68 mV between ends 7 fs apart; both stay on the pending list as ``skew_offset_range``.
   * - 2
     - With one skew device, an amplifier with -28 mV own offset calibrates on a split that is too small for the discharging direction with the skew off, so about half its reads fail.
     - risks mismatch_write_read
     - Two skew devices per amplifier. On a calibration read, the one on the side that the expected data says stays high steps, and D carries the expected word.
     - ``column_margin`` reads every row of 1 to 14 in both values with the skew off at every corner, over the 20 dies of the corner (a group of three or four rows a die). The planted unbalanced-pair fault is not built yet (corner work).
   * - 3
     - Equal 0.15 um access and pull-up devices give an access over pull-up current of 0.98 at sf, cold, so calibration writes without collapse fail at every code.
     - blocks pulse_ratio
     - Access over pull-up current at least 2 at sf_1p08V_m40C with the bitline at 0.1 VDD (longer pull-up), pull-down over access at least 1.5.
     - ``tdw`` without collapse at sf and ss, and ``column_margin`` (every TDW finite, first passing code at most 6). ``tools/sizing.py`` prints the current ratios.
   * - 4
     - After FAIL the controller keeps code 7 and no locked row notices, because collapse alone passes the mismatch run and pulse_ratio drops below 1.
     - risks calibrated_bit_errors
     - Project rows on ``column_margin`` and ``macro_cal``: no FAIL, no GUARD_LOST, first passing code at most 6.
     - The rows cal_fail, guard_lost and first_pass_code in ``signoff/krecalram.toml``, at all five corners.
   * - 5
     - Unregistered D changes 0.13 to 0.39 ns after the edge while the write driver still uses it, and the controller's outputs move inside the 0.3 ns hold.
     - blocks calibrated_bit_errors
     - Every input but BIAS_EN is registered, the controller launches on the falling edge, and the flow constrains its ports.
     - ``macro_rw`` and ``macro_cal`` move every input 0.3 ns after CLK, from sources through 1 kohm (CLK through a kit buffer), so a pin settles within a few ps of that time, earlier than it did behind the kit buffers first used. The controller in d_cosim and its flow are not built yet (controller work).
   * - 6
     - A cell that already holds the first pattern never flips in the search, so the kept code can lie below the untried write direction and depends on power-up data.
     - risks calibrated_bit_errors
     - Before code 0, write the inverse of the first patterns at code 7 with collapse.
     - ``macro_cal`` runs the preset. ``column_margin`` starts each die from the contents that the preset leaves, set by ``.ic``, and runs the preset writes themselves with ``--power-up``, as ``make crossings`` does. The controller bench with unequal TDWs is not built yet (controller work). ``make crossings`` on commit 9200777 ran ``column_margin`` from all-0 and from all-1 contents on the same two dies at tt and at sf (extracted column): each die passed first at code 0 and kept code 1 from both starts, with rw_fail 0. The margin, TDR and TDW figures are the same from both starts because those decks set their own cell states.
   * - 7
     - BIAS_EN falling 0.13 to 0.39 ns after the last edge starves the legs before the pulse ends, so WL and COLLAPSE stay high and the array draws up to 1 mA.
     - risks standby_leakage
     - The bias is held from the access edge until precharge returns, and a bias-independent maximum width ends the pulse.
     - ``standby`` drops BIAS_EN 0.2 ns after the last write and after the last read, at ff and tt. ``make crossings`` on commit 9200777 ran it at ss_1p08V_m40C (extracted column): 0.0025 to 0.0029 uA and 0 bit errors on read-back. signoff gave the 6 uA row no verdict there: it took a figure that far under the limit for one printed in other units.
   * - 8
     - At about 19 s a cycle, macro_cal takes 42 minutes a corner and column_margin 5 to 7 minutes a sample.
     - cost
     - One 16-row checkerboard in ``macro_cal``, TDR from one long read, TDW bisected in one ngspice session, 240 CPU-minutes for the whole run.
     - The CPU time of each bench, tabled in the README.
   * - 9
     - Steps of 1.4 and 5.5% leg mismatch put the kept pulse at 2.11 times the need at 2 sigma, and seven bisection steps resolve only 2%.
     - risks pulse_ratio
     - Steps centred on 1.33, leg-ratio sigma at most 1.5%, bisection to 0.5%, pulse_gen mismatch inside ``column_margin``.
     - ``pulse_steps`` at all five corners and ``column_margin`` with 20 seeds. The first cut missed both rows (the first step at ff, and pulse_ratio because code 0 lies above the cell's need). With each leg scaled as a whole (gate, switch and mirror) and the legs fitted over the five corners and the ten crossings of the ranges (the note on step 0 at the crossings in doc/), every step lies within 1.3230 to 1.3858 at those fifteen points (``pulse_steps``, schematic blocks, loads probed on the extracted column); pulse_ratio stays on the pending list. ``pulse_steps`` under 20 seeds is not run yet (corner work).
   * - 10
     - Input registers need 0.5 to 1.4 uA at ff, 85 C against 0.4 uA given to control.
     - cost
     - Standby budget re-split: array 2.0, column periphery 1.2, decoder 0.8, control and pulse_gen 1.3, margin 0.7 uA.
     - ``standby`` prints each block's current at ff and tt.
   * - 11
     - The host port had no BIAS_EN, so after calibration the host could not reach standby with the bias off.
     - risks standby_leakage in use
     - BIAS_EN is passed through the host port after DONE.
     - Not run yet: the controller and its bench are not built (controller work).

Review of the first cut
-----------------------

The first cut was reviewed once it had landed, against its netlists, benches, notes and a few runs between the locked corners. All figures of that review come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - SAE fired on every access, so Q took each written word. No read of ``column_margin`` and only some reads of ``macro_cal`` had to move Q, so a latch that never updates would pass.
     - breaks the pin table
     - SAE is gated by the registered read. Neighbouring rows of ``column_margin`` hold opposite values, the calibration's second pair reads row 15 before row 0, and the latches start at the inverse of the first expected word. A Q that moves during a write counts as a bit error.
     - ``macro_rw``, ``macro_cal`` and ``column_margin`` in ``signoff run``. The tests of ``tests/test_readback.py`` and ``tests/test_sequences.py`` cover the check and the read order. A scratch run on a copy of commit b45fc0f held one column's SAE at VSS (column 5's SAE pin in the macro, the slice's only column in ``column_margin``) and ran ``signoff sim`` at tt_1p20V_27C, schematic: ``macro_cal`` failed the search at every code (2 read errors a code), kept code 7 with FAIL and read 8 bit errors in the checkerboard, missing calibrated_bit_errors and calibration_no_fail; ``column_margin`` (samples 1 and 2) read 14 of its 28 margin reads wrong and ended in FAIL, missing mismatch_write_read, pulse_ratio and margin_calibration_no_fail. The energy read now reads row 2 after row 15, so it moves every Q as well.
   * - 13
     - Code 0 passes on every die at every corner, so every die keeps code 1 and pulse_ratio reaches 2.06 to 2.83, and the first step reaches 1.457 at ff.
     - blocks pulse_ratio and pulse_step
     - Start and end edges to a WL driver per row, and the ladder moved down.
     - Not on main. Tried on a branch (see the note on the pulse path as edges in doc/): a start node pulled down by a fixed device met the steps on a block testbench (1.306 to 1.383) but in ``pulse_steps`` with the control its code 0 formed no WL at the cold corners; both edges from one node at two thresholds (``pulse_steps`` at the five corners) compressed the ladder to 2.3 from code 0 to code 7, because a CMOS detector's threshold on a falling node cannot be placed far enough up the rail; a replica start node pulled by leg units held steps 1 to 6 within 1.293 to 1.386 at the five corners but step 0 at 1.367 to 1.519, because the legs sag the timing node by a code-dependent amount before its release. pulse_ratio stays on the pending list; the note names the next design. pulse_step was later met by the tapered former and the legs fitted to it, not by this design.
   * - 14
     - Legs of 0.59 to 3.28 um at 2 um give a step sigma of 1.2 to 2.7%.
     - risks pulse_ratio
     - Legs from matched unit devices.
     - Not built yet. ``pulse_steps`` under 20 seeds is not run yet.
   * - 15
     - ``pulse_steps`` read code 0 on a bias still settling, 1 to 2.5% long.
     - a figure that reads better than the design
     - Every code read with the bias settled, and the first access after BIAS_EN shown apart.
     - Not built yet.
   * - 16
     - ``sa_skew`` drives SKEW and SAE from kit buffers, not from the control's timing.
     - the binding skew figure is not the macro's
     - The offset and the step's lead measured on the one-column slice with the control's timing.
     - ``sa_skew`` on the slice: control_timing raises SKEW and SAE from the registered CAL, read and D, with the other columns' loads; it prints the offset and ``skew_lead_ps`` (the stepped node through 10% of VDD to SAE through 50%), a project row (above 0). On the schematic column at the five corners: offset 44.90 to 56.06 mV, lead 145 to 213 ps, met. On the first extraction of the drawn column the step nets were long and unequal and the offset split to -9.2 and 93.5 mV at tt; see the note on the column's step nets in doc/ for the fix and its run. In the clean-clone run of 93f50cf (``.ci/run``, extracted column, five corners): offset 40.89 to 57.07 mV and lead 148.7 to 218.0 ps, met; the lowest offset is at ss.
   * - 17
     - No bench holds the collapse floor of 0.4 to 0.7 V.
     - risks retention during writes
     - ``tdw`` prints the VDDC floor at every corner it runs, with a project row.
     - ``collapse_floor`` (``tdw`` without its bisections) prints ``vddc_floor_v`` (the lowest VDDC while COLLAPSE is high, in a collapsed write with the WL held 3 ns, with no unselected cell flipped) at all five corners, and the project row collapse_floor holds it to 0.4 to 0.7 V. Schematic, ``signoff sim``: 0.491 V at tt, 0.556 at ss, 0.426 at ff, 0.548 at sf, 0.438 at fs. The lowest is ff, not fs as the review expected.
   * - 18
     - ``signoff run`` takes about three times its budget.
     - blocks every later landing
     - Profile per deck, bracket the bisections, fewer and lighter decks.
     - The README's CPU table and its profile of a ``column_margin`` sample. The later TDW bisections are bracketed around the die's first result (to 15% either side), and each TDW deck keeps only the row drivers, with the written row's selected, in place of the whole decoder (about 23% less CPU a bisection at tt, the TDW within 0.5%). Looser tolerances were tried on the margins deck at tt and not taken: trtol 20 cut the CPU by 20% but moved the kept pulse's width by -2.4%, reltol 2e-3 cut 17% and moved it -1.2%, trapezoidal integration cut 20% and moved it -3.1%. The whole run is still more than twice its 300 CPU-minutes: about 4 s of CPU a cycle on the one-column slice of about 900 transistors, 58 cycles a sample for the margins alone, so the 2 CPU-minutes a sample is not reached by these means. Then the TDW decks kept only the written row's driver and the idle rows' off pass devices and altered the end edge between trials without re-reading the netlist (33 s in place of 96 s a sample at tt, TDW within 0.8% at nominal and -2.1 to +1.0% on a die with mismatch), and every pin but CLK was driven through 1 kohm in place of a kit buffer (17% less on the search deck); tolerance trials are in the note on the sign-off's CPU profile. The clean-clone run of 93f50cf took about 840 CPU-minutes of run time (an upper bound: other simulations shared the machine for its first hour), still over the 300; ``run_cost`` stays on the pending list. The note on the sign-off's CPU profile shows why the budget is out of reach for this bench: device evaluation is 92% of a slice deck's CPU, and the column and pulse generator alone, which every form of the bench keeps, would cost about 2.9 CPU-minutes a sample over its 70 cycles and its need runs. The clean-clone run of 73049cf, alone on the machine, took about 894 CPU-minutes and 117 minutes on 8 cores, close to CI's 120.

Review of the corners and the drawn column
------------------------------------------

Held when the column had been drawn, extracted and returned to the macro (main at a9cb4ba). Its repairs belong to the work on room in CI (21 and 23), on the capacitance-coded ladder (24), and on the drawn column's own offset and neighbours (19, 20 and 22).

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The extraction gives each skew device's source the bitline's whole Metal1 as junction (BL as 1.7616p, ps 21.36u against 0.2652p, 2.24u drawn), and the width was re-centred on that heavier bitline; with the drawn junctions the ff high side is 62.21 mV.
     - a figure that reads better than the design; risks skew_offset
     - Keep the 'tool:' reason on the bitline row; hold the offset within 40 to 60 mV both on the extraction as it comes and with the drawn junctions, and re-size.
     - Not yet run: ``sa_skew`` with the skew devices' drawn junctions is not built.
   * - 20
     - The drawn sense amplifier has an offset of its own: the two skew sides differ by 4.5 mV at ss and 10.8 mV at ff on the extraction, against 0.2 to 0.7 mV on the schematic (DRAIN0 7.79 against DRAIN1 7.34 fF, their coupling to TAIL 1.905 and 1.626 fF, PRE_B into BL 0.084 and BLB 0.228 fF).
     - risks skew_offset and every die's offset in mismatch_write_read
     - Balance the drawn halves; ``sa_skew`` prints the amplifier's own offset, half the difference of the two sides, with a project row of at most 2 mV.
     - ``sa_skew``, reading after a write cycle with the WL through the macro's own pulse path, prints ``own_offset_mv`` against the project row skew_own_offset (at most 2 mV either way): 0.30 to 0.49 mV at the five corners on the balanced drawing, where it was -1.32 to -5.91 mV (the note on the amplifier's own offset in doc/). In ``make crossings`` on 9200777 it reads 0.31 to 0.63 mV at nine of the ten crossings; at the fs process, 1.08 V, -40 C the bench stops with no figure (``skew_offset_range`` on the pending list).
   * - 21
     - The slices loaded the control nets and the WLs with constants that predate the present sizing: per column the extraction loads a WL with 1.66 fF (benches 1.25), COLLAPSE with 5.6 to 11.7 fF (5.1), SAE with 10.5 to 20 fF (7.2), and ``tdw`` drove COLLAPSE from a kit buffer with a fixed lead.
     - risks collapse_gain, mismatch_write_read and pulse_step
     - The other columns' loads from a probe of the extracted column at the run's corner; COLLAPSE in ``tdw`` from control_timing.
     - ``signoff sim`` of ``tdw``, ``sa_skew`` and ``pulse_steps`` at tt, ff and ss and ``column_margin`` at tt, before and after the probed loads, extracted column: every row met before is still met (collapse_gain 25.58% at ss, skew_offset 40.88 to 56.54 mV, skew_lead 167 to 256 ps, collapse floor 0.43 to 0.57 V); TDW without collapse rose 11 to 18% on the heavier row; pulse_step stays missed at ff (step 0 1.468) as on the pending list. The note on the slice loads in doc/ has the probed loads and the table. After the merge, ``tdw``, ``sa_skew`` and ``pulse_steps`` at sf and fs and ``column_margin`` at sf and fs (2 samples each) met every row but the pending pulse_ratio at fs (2.46 to 2.47). The clean-clone run named under finding 23 ran all of them at their corners.
   * - 22
     - Every pattern read is a checkerboard, under which neighbouring bitlines move together, and the single extraction placed 16 times has no coupling between columns (about 1 fF from BL of one column to BLB of the next on Metal2).
     - risks calibrated_bit_errors in use
     - Coupling from an extraction of three abutted columns between the macro's column instances; solid words in the 16-row patterns.
     - Not yet run.
   * - 23
     - The clean-clone run of 73049cf took 117 of CI's 120 minutes (about 894 CPU-minutes, ``column_margin`` 678 at 6.2 a sample) while the calibration still passed at code 0; a searching ladder and the controller, flow and model would not fit.
     - blocks every later landing
     - Rows 1 to 14 started by ``.ic`` at the inverse of their targets and written and read once a sample, targets alternating down the column and between seeds. A sample therefore writes each cell one way only, to halve the margin cycles (30 in place of 58); the seeds of other parity write every row the other way, so each row is written both ways ten times at every corner, while a single die no longer shows one cell taking both values; rows that no access reaches, registers that hold a level and the held Q-load flops in lighter forms, each checked against the full slice within 1%.
     - The clean-clone run of 5cc09c9 (``.ci/run``, extracted column): green, 96.8 minutes on 8 cores against the 75 aimed at, about 740 CPU-minutes against 550, ``column_margin`` 6.3 CPU-minutes a sample at tt against 3, on a machine that ran slower than in the same day's checks (the margins deck's ngspice time spread from 113 to 205 s for the same iterations). Every row met before stayed met; every die still passed at code 0. The lighter forms' checks against the full slice (within 1%) and the run's profile are in the note on the sign-off's CPU profile in doc/; ``run_cost`` stays on the pending list. The run of 1d73c17 then took 131.3 minutes, and a die now writes one group of rows (the case of that run under 'Found in the sign-off's own runs').
   * - 24
     - Four forms of the edge design with the code in the leg current failed step 0 in ``pulse_steps`` (1.367 to 1.519 at the best): legs on before the release sag the timing node by a code-dependent current, legs switched at the release lift it by a code-dependent channel charge.
     - blocks pulse_step and pulse_ratio
     - The code in capacitance: one fixed current on before the release, matched MIM units switched on the node's side, a replica start node with the same base capacitance, current and detector.
     - Not yet run: the capacitance-coded ladder is not built. pulse_ratio, pulse_step, pulse_edges, step_sigma and first_access_pulse stay on the pending list.

Found in the sign-off's own runs
--------------------------------

The sign-off's own runs found three more cases after the first cut's review. They are not numbered, so that the numbers above stay those of the reviews.

.. list-table::
   :header-rows: 1
   :widths: 26 10 28 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - In the clean-clone run of 93f50cf, four dies of ``column_margin`` at ss_1p08V_m40C failed the calibration or 12 to 13 margin accesses, and ``column_drift`` seed 1 at ss failed. The control's registers took the next cycle's data: CK rose 0.37 ns after the CLK pin at ss, later than the pins' 0.3 ns hold.
     - breaks mismatch_write_read and the calibration rows
     - The clock drivers of ``control_timing`` from 1.5u/3u to 6u/12u (CK 0.15 ns after the CLK pin at ss); see the note on the control registers' hold time in doc/.
     - The search deck of seed 1 at ss rerun with the new sizes: the register took the right data (see the note). ``column_margin`` at ss_1p08V_m40C on seven other dies (``signoff sim --seed``, mismatch seeds 10001, 40001, 50001, 110001, 120001, 130001 and 200001), extracted column: each calibrated and kept code 1 with rw_fail 0. In the clean-clone run of 5ca9104 (``.ci/run``) every one of the 100 dies of ``column_margin``, seeds 1 to 20 at each corner, calibrated (first passing code 0 or 1) with rw_fail 0, and the six dies of ``column_drift`` passed.
   * - The clean-clone ``.ci/run`` of 1d73c17 took 131.3 minutes on 8 cores (about 1009 CPU-minutes, ``column_margin`` 677 of them), over CI's 120, and did not land.
     - blocks every landing
     - ``column_margin`` writes and reads one group of three or four rows a die (every row both ways over a corner's 20 dies), takes TDR in those reads and TDW one way a cell, and calibrates from the preset's contents; the pulse generator's kick timer and code decoder drop out where BIAS_EN and the code hold; ``tdw``'s bisections run at ss only. See the note on the sign-off's CPU profile in doc/.
     - The clean-clone ``.ci/run`` of 82a9b62: exit 0 in 76.3 minutes on 8 cores (about 527 CPU-minutes, ``column_margin`` 224 at 2.4 a sample at tt), 1.3 minutes over the architecture's 75, 69.5 minutes for the same code in a second run (cff1ebb) and 78.3 in a third (7af5287), so ``run_cost`` stays on the pending list. Every die calibrated at code 0 and kept code 1 with rw_fail 0; every row met before is met. The lighter pulse generator's check and the TDR check are in the note.
   * - A read whose D differs from the cycle before: DR0 turns over as PRE_B releases, and the write driver's pull-down gates couple 38 mV into the bitlines against the read at tt; the cell takes 22 to 26% longer to reach a 100 mV split.
     - costs read margin
     - Hold the pull-down gates low while WE is low, or register D only on writes. Not built: it changes the drawn column.
     - ``column_margin``'s TDR, taken in the margin reads, shows it on the first read of each die of even seed (the note on the write driver's data coupling in doc/). No row holds it yet.

Supply and temperature drift after calibration
-----------------------------------------------

A second reading of the plan found one more case. The code is kept after start-up, but every bench calibrates and operates at the same corner, so no bench shows what happens when supply and temperature move after calibration.

.. list-table::
   :header-rows: 1
   :widths: 26 10 28 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A die calibrates at 1.32 V and 85 C and then runs at 1.08 V and -40 C. If its TDW doubles while the resistor-set pulse grows only 1.2 times, the kept code's guard is used up and rows 1 to 14, which the search never tests, can fail to write.
     - risks mismatch_write_read in use
     - A project row, drift_write_read, runs the one-column bench with mismatch that calibrates at 1.32 V and 85 C, keeps the code, then writes and reads rows 1 to 14 at 1.08 V and -40 C with the same process and seed. Where it fails, pulse_gen must be sized to track the cell.
     - ``column_drift`` (``benches/column_margin.py --calibrate-at 1.32,85 --operate-at 1.08,-40``), 3 samples each at the ss and sf processes.

Found on the macro's own wordline path
--------------------------------------

Two benches drove the decoder from a kit buffer instead of the macro's own pulse former, and read better than the macro. Both now drive the WL through the pulse generator, its former and the decoder.

.. list-table::
   :header-rows: 1
   :widths: 26 10 28 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Through the macro's own former the ss WL is a runt (0.80 V); collapse shortens TDW 19.17%.
     - breaks collapse_gain
     - Former tapered (2u/4u, 4u/8u before the driver); legs fitted again.
     - ``tdw`` through pulse_gen and decoder: 22.47% at ss.
   * - ``sa_skew`` read once from power-up, WL from a kit buffer; steady reads show the drawn amplifier's own offset, -1.32 to -5.91 mV.
     - risks skew_offset
     - Halves balanced; reads follow a write cycle.
     - skew_own_offset: 0.30 to 0.49 mV.

Found at the crossings of the ranges
------------------------------------

``make crossings`` found one case that the five locked corners do not show.

.. list-table::
   :header-rows: 1
   :widths: 26 10 28 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - One 1u switch on every leg: step 0 read 1.2859 at ss_1p08V_85C, 1.4054 at ff_1p32V_m40C.
     - breaks pulse_step
     - Each leg scaled whole; legs refitted over fifteen points.
     - ``pulse_steps`` there: 1.3241, 1.3510.
