# krecalram

krecalram is a 256-bit (16 words of 16 bits) single-port 6T SRAM hard macro on IHP SG13G2 for the always-on register store of a sensor-node chip. It runs from one 1.08 to 1.32 V supply at a 50 MHz clock, reads a word within 6 ns and holds its data on a few microamps at 85 C. The wordline (WL) pulse width is set by a 3-bit code. At start-up a calibration controller steps that code up from the shortest setting, tests the first and last rows with margined accesses, and keeps the first passing code plus one. Writes are helped by a brief collapse of the column cell supply, and each StrongARM sense amplifier has two overlap-coupled skew devices that add a designed offset against the expected data on calibration reads.

The circuits are hand-written SPICE at transistor level in `spice/`, one block a file, sized from gm/ID and delay tables that `tools/sizing.py` sweeps in ngspice. The column (`sram_column`: 16 cells, precharge, write driver with the collapse pair, sense amplifier) is drawn by one gdstk script, `layout/sram_column.py`, which writes `build/sram_column.gds` (never committed). It passes the kit's DRC and an LVS match against `spice/sram_column.sp`, and every bench simulates its capacitance-only extraction in all 16 places; the other blocks are simulated from their schematics, with estimated wire loads.

```
  CLK EN WE A[3:0] D[15:0] CODE[2:0] CAL            BIAS_EN
   |   |  |    |      |        |      |                |
 +-v---v--v----v------v--------v------v--+             |
 | control: input registers (all inputs) |             |
 | precharge, SAE, SKEW, write, collapse |             |
 +--+------+------+-----------+------+---+             |
    |START |code  |PRE_B      |DR    |WE_INT,COLLAPSE,SAE,SKEW
 +--v------v---+  |           |      |                 |
 | pulse_gen   <--|-----------|------|-----------------+
 | bias, legs, |  |     +-----v------v---------------+
 | max width   |  +---->| sram_column x16            |
 +--+----------+        |  precharge and equalise    |
    |PULSE              |  16 x sram_cell            |
 +--v----------+        |  write_driver + collapse   |
 | row_decoder |-WL---->|  sense_amp + skew pair     |
 +-------------+        +-------------+--------------+
                                      +--> Q[15:0]
```

## Results

The table is the one that `signoff run signoff/krecalram.toml` wrote (its `spec/table.md`) when `.ci/run` ran on a clean clone of commit 7af5287 on 2026-12-27, with an empty HOME and no other work on the machine. Every bench simulates the drawn column's capacitance-only extraction in all 16 places and the other blocks' schematics with estimated wire loads; the slices load the row and the control lines with the other columns as a probe of that extraction gives them at each corner (see the note on the slice loads in doc/). signoff's status words 'on the schematic' refer to the blocks other than the column. The model and controller rows are not built yet, and the missed rows are on `signoff/pending` with their reasons. The macro's sign-off ended in SIGNOFF OPEN, as did the drawn column's, and the whole `.ci/run` took 78.3 minutes on 8 cores (exit 0), against CI's 120 and the architecture's 75. Since the run of 1d73c17 that this table showed before, which took 131.3 minutes and did not land, `column_margin` writes and reads one group of three or four rows a die, takes TDR in those reads and TDW one way a cell, and calibrates from the preset's contents, and its slice decks leave out the pulse generator's kick timer and code decoder where BIAS_EN and the code hold; that change also gave every die a new draw of its pulse generator, and pulse_ratio now reads 1.6080 to 2.4246 where it read 1.5738 to 2.3662. `tdw`'s bisections run at ss and the collapse floor's held write at every corner as `collapse_floor`. Every other figure is as in that run (the note on the sign-off's CPU profile in doc/). 7af5287 differs from 82a9b62, the commit of these changes, only in the order of `tdw`'s prints, a log line and comments; clean-clone runs of 82a9b62 and of cff1ebb (one comment apart) wrote the same two tables in 76.3 and 69.5 minutes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bit errors, every row written and read at a pin-set code, 50 MHz | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Bit errors on the full 16-row pattern after start-up calibration | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Read access time, clock to data out, at the calibrated code (extracted column) | at most 6 | 3.4297 | ns | ss_1p08V_m40C | 1.5634 | 3.4297 | met on the schematic |
| Failed write or read-back at the calibrated code, skew off, collapse on (extracted column) | at most 0 | 0 | count | tt_1p20V_27C sample 1 | 0 | 0 | met on the schematic |
| Calibrated pulse over the larger of worst TDW without collapse and worst TDR | at most 2 | 2.4246 |  | fs_1p32V_85C sample 6 | 1.608 | 2.4246 | missed on the schematic |
| TDW shortening by cell-supply collapse | at least 20 | 22.72 | % | ss_1p08V_m40C | 22.72 | 22.72 | met on the schematic |
| Designed sense-amplifier offset with the calibration skew device on | at least 40, at most 60 | 42.28 | mV | ss_1p08V_m40C | 42.28 | 53.56 | met on the schematic |
| Ratio of each wordline pulse width to the one of the code below | at least 1.3, at most 1.4 | 1.3858 |  | ss_1p08V_m40C | 1.3279 | 1.3858 | met on the schematic |
| Energy per access, mean of one read and one write of a checkerboard word, controller excluded | at most 8 | 4.8489 | pJ | tt_1p20V_27C | 4.8489 | 4.8489 | met on the schematic |
| Standby current of array and periphery, clocks stopped, pulse generator bias off | at most 6 | 3.3593 | uA | ff_1p32V_85C | 3.348 | 3.3593 | met on the schematic |
| Standby current at typical, 27 C | at most 0.1 | 0.05523 | uA | tt_1p20V_27C | 0.0551 | 0.05523 | met on the schematic (stretch) |
| Model access time against the extracted column's, at the calibrated code | at most 15 |  | % |  |  |  | not measured |
| Failed checks of the controller's self-checking bench around the model | at most 0 |  | count |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  | count |  |  |  | not measured |
| Worst setup slack of the routed controller, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed controller, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the controller after detailed routing | at most 0 |  | count |  |  |  | not measured |
| Calibration that found no passing code (FAIL) | at most 0 | 0 | count | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Calibration that passed only at code 7 (GUARD_LOST) | at most 0 | 0 | count | tt_1p20V_27C | 0 | 0 | met on the schematic |
| First passing code of the calibration search | at most 6 | 0 |  | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Calibration of a die with mismatch that found no passing code (FAIL) | at most 0 | 0 | count | tt_1p20V_27C sample 1 | 0 | 0 | met on the schematic |
| Calibration of a die with mismatch that passed only at code 7 (GUARD_LOST) | at most 0 | 0 | count | tt_1p20V_27C sample 1 | 0 | 0 | met on the schematic |
| First passing code of a die with mismatch | at most 6 | 0 |  | tt_1p20V_27C sample 1 | 0 | 0 | met on the schematic |
| Bit errors reading the pattern back after the standby gaps | at most 0 | 0 | bits | ff_1p32V_85C | 0 | 0 | met on the schematic |
| Failed write or read-back after calibrating at 1.32 V, 85 C and operating at 1.08 V, -40 C, skew off, collapse on | at most 0 | 0 | count | ss_1p08V_m40C sample 1 | 0 | 0 | met on the schematic |
| Lead of the calibration skew step over the sense enable: step node at 10% of VDD to SAE at 50%, column slice timed by the control | at least 0 | 168.56 | ps | ff_1p32V_85C | 168.56 | 250.58 | met on the schematic |
| Sense amplifier's own offset, half the BL skew side less the BLB side, drawn column | at least -2, at most 2 | 0.49 | mV | ss_1p08V_m40C | 0.3 | 0.49 | met on the schematic |
| Lowest column cell supply while COLLAPSE is high, in a collapsed write with the WL held 3 ns | at least 0.4, at most 0.7 | 0.435 | V | ff_1p32V_85C | 0.435 | 0.5709 | met on the schematic |

The drawn column's own configuration, `signoff/sram_column.toml`, in the same run (extracted column):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bitline capacitance of the drawn column, BL at the read state | at least 14, at most 18 | 20.486 | fF | sf_1p08V_m40C | 20.183 | 20.486 | missed |
| N+ Activ in the PWell farther than LU.b (20 um) from a substrate tie | at most 0 | 0 |  | tt_1p20V_27C | 0 | 0 | met |
| P+ Activ in an NWell farther than LU.a (20 um) from a tie in that NWell | at most 0 | 0 |  | tt_1p20V_27C | 0 | 0 | met |
| Metal1 to Metal5 spacings under M1.e, M1.f, Mn.e or Mn.f beside a wide line | at most 0 | 0 |  | tt_1p20V_27C | 0 | 0 | met |

## Getting started

You need the machine's EDA tools (ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`) and the sign-off command `signoff`. The sign-off is `signoff run` on each configuration in `signoff/`: `signoff/sram_column.toml` for the drawn column and `signoff/krecalram.toml` for the macro. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` passed everything except the items in `signoff/pending`.

Two commands set up a fresh machine and run the macro and the tests:

```
make macro    # installs the Python packages, draws the column, writes the netlists, runs macro_rw at tt_1p20V_27C
make test     # the measurement code tests, then signoff run on the drawn column and on every bench at every corner
```

`make test` is what `.ci/run` calls: it draws the column, runs the tests, then `signoff run signoff/sram_column.toml` (the column's DRC, LVS, extraction, its own rows and its layout fault) and `signoff run signoff/krecalram.toml`. The sign-off needs Magic, netgen and KLayout beside ngspice, and `$PYTHON_EXE` with KLayout's Python module for the column's own rule check. Its CPU time is in the table under Benches. `make pytest` runs the measurement code tests alone, `make bench BENCH=tdw CORNER=ss_1p08V_m40C` runs one bench at one corner, and `make crossings` runs each block's shortest bench at the crossings of the ranges and the plan review's runs away from the locked corners, recording every result in `doc/crossings.md`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | An access starts at the rising edge |
| EN | input | Access in this cycle |
| WE | input | 1 writes, 0 reads |
| A[3:0] | input | Row address |
| D[15:0] | input | Write data; on a calibration read, the expected data |
| Q[15:0] | output | Read data, valid within 6 ns of the rising edge, held until the next read |
| CODE[2:0] | input | WL pulse code, 0 is the shortest |
| CAL | input | Calibration access: write without collapse, read with the skew on |
| BIAS_EN | input | Pulse generator bias, high from one cycle before the first access to one cycle after the last |
| VDD, VSS | supply | One supply for cells and periphery |

Every input but BIAS_EN is registered at the rising edge of CLK (0.5 ns setup, 0.3 ns hold). In standby, CLK and EN rest low and BIAS_EN is low.

## Benches

Each bench below runs at every corner that its rows name. Each ngspice run takes one core, so the CPU time of a run is the time from its first file to its last in the run folders of the sign-off run named under Results (7af5287), where eight runs shared the eight cores and nothing else ran. The plan column is the budget of the architecture.

| Bench | Form | What it does | CPU at tt | Slowest corner | Plan |
|---|---|---|---|---|---|
| `macro_rw` | deck | krecalram at code 4 by pin, the 16 rows written with a 2-D checkerboard and read back | 22.6 min | tt only | 15 min |
| `macro_cal` | command | the calibration search by pin, the checkerboard at the kept code, one write and one read for energy | 30.6 min | 44.1 min at ss | 30 min |
| `column_margin` | command | one column of a die with mismatch: calibration on rows 0 and 15 from the preset's contents; one group of three or four rows of 1 to 14 (one in each block of four, the group turning over every second seed), each started from the inverse of its target and written once with collapse and read once with the skew off; TDR from those reads, TDW on rows 0, 7 and 15, each cell one way | 2.6 min a sample | 2.6 min a sample at tt | 3 min a sample |
| `column_drift` | command | `column_margin` calibrating at 1.32 V, 85 C and operating at 1.08 V, -40 C, writes and reads only | none | 2.0 min a sample at ss | none |
| `tdw` | command | TDW of the nominal column with and without collapse, the WL through the macro's own pulse generator (its end detector on a timed edge), former and decoder, read at the far end; COLLAPSE, PRE_B and WE_INT from control_timing; at ss, where collapse_gain is held | none | 6.7 min at ss | 90 s |
| `collapse_floor` | command | `tdw`'s timing run and its collapsed write with the WL held 3 ns, without the bisections: the collapse floor at every corner | 0.9 min | 0.9 min at ss | none |
| `sa_skew` | command | split that flips the sense amplifier with each skew device on, read after a write cycle of the same row, the WL through the macro's own pulse generator, former and decoder, on the slice timed by the control; the amplifier's own offset | 6.0 min | 6.3 min at sf | 3 min |
| `pulse_steps` | command | control, pulse_gen, row_decoder and one row loaded as the probe of the extracted column gives it, all 8 codes | 2.5 min | 2.8 min at ss | 2 min |
| `standby` | deck | two standby gaps of 3 us with BIAS_EN dropped 0.2 ns after the last access, the current averaged from 2.8 to 3.0 us after the access's edge, where it has settled, then every row read back | 12.0 min | 12.0 min at tt | 10 min |

A `column_margin` sample writes and reads one group of rows of 1 to 14, rows four apart (1, 5, 9, 13; 2, 6, 10, 14; 3, 7, 11; 4, 8, 12), the group turning over every second seed. Each cell starts at the inverse of its target by `.ic`, so the one write flips it; the targets alternate between the blocks of four rows, so each read moves Q, and between seeds, so the two seeds of a pair write each of their rows both ways and the 20 seeds of a corner write and read every row of 1 to 14 both ways two or three times. This cuts the margin cycles to 8 or 10 (30 before, 58 before that); a die no longer shows the rows outside its group. Each read gives its cell's TDR, the time from the far-end WL's 50% rise to a 100 mV split, so the long-read deck runs only where a split comes after its WL falls; TDW is bisected on rows 0, 7 and 15, each cell one way, the first bisection bracketed around the die's kept pulse. The die calibrates from the contents that the preset writes leave, set by `.ic`; `macro_cal` runs the preset, and `--power-up` makes `column_margin` run it. The slice decks keep the rows that no access selects, the registers whose pin holds one level, the pulse generator's kick timer and code decoder where BIAS_EN and the code hold, and the held Q-load flops in lighter forms, each checked against the full slice (the note on the sign-off's CPU profile in doc/).

The whole run took about 547 CPU-minutes of run time on these terms (513 for the benches, 34 for the macro's planted fault, whose `sa_skew` ran at the five corners; the column's took 2 s), of which `column_margin` took 236 (100 samples), against the architecture's 550 for both configurations, and 78.3 minutes on 8 cores against its 75; `run_cost` stays on `signoff/pending`. The benches ended 70.3 minutes after they began: `standby`, whose rows come late in the sign-off's order, started at 58.4 minutes and ran alone on two cores for its last 7.9, and the planted fault took 7.6 minutes after them. A `column_margin` sample at tt averaged 58 s for the search, 54 s for the margins and 36 s for the three TDW bisections (at ss 54, 51 and 35 s; the CPU time that the bench logs for each deck). `macro_rw`, unchanged, took 22.6 min of CPU against 21.8 and 19.4 in the runs of 82a9b62 and cff1ebb: the machine's speed alone moves the whole run by several minutes.

The search deck costs, in that run, 58 s of CPU for its 10 cycles at tt and 54 s at ss (about 5.8 and 5.4 s a cycle). A search that first passes at code 3 simulates the code 0 deck and three more decks of 10 cycles, 40 cycles in all, four times today's search: some 2.9 CPU-minutes more a `column_margin` sample at tt at that run's rate and about 270 CPU-minutes more over the 100 samples, before `macro_cal`'s own search grows by the same factor.

The rows `drift_write_read`, `skew_lead`, `skew_own_offset`, `collapse_floor` and the three calibration rows on `column_margin` and `macro_cal` are the project's own, in `signoff/krecalram.toml`; the rest are the specification's.

`make crossings` runs each block's shortest bench at the crossings of the ranges and the plan review's runs away from the locked corners; its last record, of commit 9200777, is the crossings record in `doc/`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block; `krecalram.sp` is written by `tools/gen_krecalram.py` |
| `layout/` | The column's gdstk script |
| `benches/` | ngspice decks and command benches; the macro decks are written by `tools/gen_benches.py` |
| `krecalram/` | Measurement, stimulus and ngspice helpers used by the benches, the lighter forms of the slice decks and the probe of the extracted column's loads |
| `tools/` | Netlist and deck writers, the gm/ID and delay sweeps, the column's rule check and layout plot, the crossings runner |
| `tests/` | Tests of the measurement code; their inputs are in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review findings, notes on design failures, sizing plots |
