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

The table is the one that `signoff run signoff/krecalram.toml` wrote (its `spec/table.md`) when `.ci/run` ran on a clean clone of the commit that gates the sense enable by the registered read, on 2026-12-24, with an empty HOME. Every figure comes from the schematic, with estimated wire loads; no block is drawn yet, so the rows marked extracted column are still judged on the schematic column. The model and controller rows are not built yet, and the two missed rows are on `signoff/pending` with their reasons. That run took 874 CPU-minutes, 111 minutes on 8 cores, and ended in SIGNOFF OPEN. The commit after it brackets the TDW bisections of `column_margin` around the die's first result; that change was run on two samples at each of tt_1p20V_27C, sf_1p08V_m40C and fs_1p32V_85C and on `column_drift`, not in a whole sign-off run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bit errors, every row written and read at a pin-set code, 50 MHz | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Bit errors on the full 16-row pattern after start-up calibration | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Read access time, clock to data out, at the calibrated code (extracted column) | at most 6 | 3.4857 | ns | ss_1p08V_m40C | 1.5875 | 3.4857 | met on the schematic |
| Failed write or read-back at the calibrated code, skew off, collapse on (extracted column) | at most 0 | 0 | count | tt_1p20V_27C sample 1 | 0 | 0 | met on the schematic |
| Calibrated pulse over the larger of worst TDW without collapse and worst TDR | at most 2 | 2.8138 |  | fs_1p32V_85C sample 20 | 1.7431 | 2.8138 | missed on the schematic |
| TDW shortening by cell-supply collapse | at least 20 | 23.05 | % | ss_1p08V_m40C | 23.05 | 23.05 | met on the schematic |
| Designed sense-amplifier offset with the calibration skew device on | at least 40, at most 60 | 55.88 | mV | ff_1p32V_85C | 44.87 | 55.88 | met on the schematic |
| Ratio of each wordline pulse width to the one of the code below | at least 1.3, at most 1.4 | 1.4771 |  | ff_1p32V_85C | 1.2988 | 1.4771 | missed on the schematic |
| Energy per access, mean of one read and one write of a checkerboard word, controller excluded | at most 8 | 3.8078 | pJ | tt_1p20V_27C | 3.8078 | 3.8078 | met on the schematic |
| Standby current of array and periphery, clocks stopped, pulse generator bias off | at most 6 | 1.7408 | uA | ff_1p32V_85C | 1.7239 | 1.7408 | met on the schematic |
| Standby current at typical, 27 C | at most 0.1 | 0.08057 | uA | tt_1p20V_27C | 0.07596 | 0.08057 | met on the schematic (stretch) |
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

Each bench below runs at every corner that its rows name. Each ngspice run takes one core, so the CPU time of a run is the time from its first file to its last in the run folders of the sign-off run named under Results, where eight runs shared the eight cores. `tdw` runs at ss_1p08V_m40C alone, so its figure is from there. The plan column is the budget of the architecture.

| Bench | Form | What it does | CPU at tt | Slowest corner | Plan |
|---|---|---|---|---|---|
| `macro_rw` | deck | krecalram at code 4 by pin, the 16 rows written with a 2-D checkerboard and read back | 12.0 min | tt only | 10 min |
| `macro_cal` | command | the calibration search by pin, the checkerboard at the kept code, one write and one read for energy | 15.9 min | 24.1 min at ss | 30 min |
| `column_margin` | command | one column of a die with mismatch: calibration on rows 0 and 15, rows 1 to 14 written with collapse and read with the skew off, TDR and TDW | 7.2 min a sample (6.8 with the bracketed TDW) | 7.3 min a sample at fs | 90 s a sample |
| `column_drift` | command | `column_margin` calibrating at 1.32 V, 85 C and operating at 1.08 V, -40 C | none | 7.1 min a sample | none |
| `tdw` | command | TDW of the nominal column with and without collapse | ss only | 1.0 min | 60 s |
| `sa_skew` | command | split that flips the sense amplifier with each skew device on | 1.0 min | 1.1 min at ff | 60 s |
| `pulse_steps` | deck | control, pulse_gen, row_decoder and one loaded row at all 8 codes | 1.4 min | 1.6 min at ss | 3 min |
| `standby` | deck | two standby gaps with BIAS_EN dropped 0.2 ns after the last access, then every row read back | 8.2 min | 7.8 min at ff | 5 min |

The whole run took 874 CPU-minutes, of which `column_margin` took 712 (100 samples) and `column_drift` 42. `column_margin` runs about 4.5 times over its plan, and the whole run about 3.6 times over the plan's 240 CPU-minutes. In a sample at tt the 58 cycles of writes and reads take about 4 minutes, at about 4 s of CPU a cycle, almost all of it in device evaluation, the calibration search about 1 minute, the two TDR reads 30 s, and the six TDW bisections about 2 minutes (about 1.6 minutes once bracketed). The rows `drift_write_read` and the three calibration rows on `column_margin` and `macro_cal` are the project's own, in `signoff/krecalram.toml`; the rest are the specification's.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block; `krecalram.sp` is written by `tools/gen_krecalram.py` |
| `layout/` | The column's gdstk script |
| `benches/` | ngspice decks and command benches; the macro decks are written by `tools/gen_benches.py` |
| `krecalram/` | Measurement, stimulus and ngspice helpers used by the benches |
| `tools/` | Netlist and deck writers, the gm/ID and delay sweeps, the column's rule check and layout plot, the crossings runner |
| `tests/` | Tests of the measurement code; their inputs are in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review findings, notes on design failures, sizing plots |
