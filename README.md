# krecalram

krecalram is a 256-bit (16 words of 16 bits) single-port 6T SRAM hard macro on IHP SG13G2 for the always-on register store of a sensor-node chip. It runs from one 1.08 to 1.32 V supply at a 50 MHz clock, reads a word within 6 ns and holds its data on a few microamps at 85 C. The wordline (WL) pulse width is set by a 3-bit code. At start-up a calibration controller steps that code up from the shortest setting, tests the first and last rows with margined accesses, and keeps the first passing code plus one. Writes are helped by a brief collapse of the column cell supply, and each StrongARM sense amplifier has two overlap-coupled skew devices that add a designed offset against the expected data on calibration reads.

The circuits are hand-written SPICE at transistor level in `spice/`, one block a file, sized from gm/ID and delay tables that `tools/sizing.py` sweeps in ngspice.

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

RESULTS_TABLE

## Getting started

You need the machine's EDA tools (ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`) and the sign-off command `signoff`. The sign-off is `signoff run signoff/krecalram.toml`, and only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` passed everything except the items in `signoff/pending`.

Two commands set up a fresh machine and run the macro and the tests:

```
make macro    # installs the Python packages, writes the netlists, runs macro_rw at tt_1p20V_27C
make test     # the measurement code tests, then signoff run on every bench at every corner
```

`make test` is what `.ci/run` calls. Its sign-off part takes about 900 CPU-minutes, close to two hours on 8 cores, spread over every core of the machine. `make pytest` runs the measurement code tests alone, and `make bench BENCH=tdw CORNER=ss_1p08V_m40C` runs one bench at one corner.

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

Each bench below runs at every corner that its rows name. The CPU time is that of one run at tt_1p20V_27C with `signoff sim` on the schematic, on one core of this machine; the plan column is the budget of the architecture.

| Bench | Form | What it does | CPU at tt | Plan |
|---|---|---|---|---|
| `macro_rw` | deck | krecalram at code 4 by pin, the 16 rows written with a 2-D checkerboard and read back | 11.8 min | 10 min |
| `macro_cal` | command | the calibration search by pin, the checkerboard at the kept code, one write and one read for energy | 25.5 min | 30 min |
| `column_margin` | command | one column of a die with mismatch: calibration on rows 0 and 15, rows 1 to 14 written with collapse and read with the skew off, TDR and TDW | about 7 min a sample | 90 s a sample |
| `column_drift` | command | `column_margin` calibrating at 1.32 V, 85 C and operating at 1.08 V, -40 C | about the same as `column_margin` | none |
| `tdw` | command | TDW of the nominal column with and without collapse | 1.0 min | 60 s |
| `sa_skew` | command | split that flips the sense amplifier with each skew device on | 1.0 min | 60 s |
| `pulse_steps` | deck | control, pulse_gen, row_decoder and one loaded row at all 8 codes | 1.6 min | 3 min |
| `standby` | deck | two standby gaps with BIAS_EN dropped 0.2 ns after the last access, then every row read back | 8.6 min | 5 min |

`column_margin` runs about 4.7 times over its plan. A cycle of the one-column slice takes about 4 s of CPU, and a sample simulates over 100 cycles and 72 short write trials, so CI spends most of its time there. The rows `drift_write_read` and the three calibration rows on `column_margin` and `macro_cal` are the project's own, in `signoff/krecalram.toml`; the rest are the specification's.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block; `krecalram.sp` is written by `tools/gen_krecalram.py` |
| `benches/` | ngspice decks and command benches; the macro decks are written by `tools/gen_benches.py` |
| `krecalram/` | Measurement, stimulus and ngspice helpers used by the benches |
| `tools/` | Netlist and deck writers, the gm/ID and delay sweeps |
| `tests/` | Tests of the measurement code; their inputs are in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review findings, notes on design failures, sizing plots |
