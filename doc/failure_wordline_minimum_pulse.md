# Wordline path: the shortest clean pulse is above the plan's code 0

## What failed

The plan puts code 0 at about 50 ps on the far end of the WL at tt. The path that forms and carries the pulse (the pulse former NAND, the 8u/24u PULSE driver, the decoder's transmission gate and a row of 16 cells) does not pass a pulse that short. A fan-out-of-4 inverter in sg13_lv takes about 46 ps at tt and 67 ps at ss (`tools/sizing.py`, `doc/sizing_delay.png`), so a 50 ps pulse is about one gate delay wide.

A scratch testbench drove the former's two inputs from kit buffers with a set overlap and read the far-end WL (schematic, former NAND 3u, driver 8u/24u, the project's `row_decoder` and 16 `sram_cell`). It is not part of the project. The WL reached these peaks:

| Overlap at the former | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C |
|---|---|---|---|
| 80 ps | 0.37 V | 0.01 V | 0.77 V |
| 100 ps | 0.67 V | 0.07 V | 1.17 V |
| 130 ps | 1.11 V | 0.33 V | 1.32 V |

## Consequence

Code 0 has to sit above the shortest clean pulse at ss, so the ladder starts well above 50 ps. A die whose cell needs less than code 0 passes at code 0 and keeps code 1, which can put the kept pulse above twice its need at the fast corners. That is the main reason that `pulse_ratio` is not met yet (see `signoff/pending`).

## Fix, not done yet

Shorten the path's edges rather than the pulse. The former NAND drives about ten times its own gate load, so a tapered former (a wider NAND and one more stage) and a lighter PULSE node (smaller pass gates) should shorten the clean pulse. This has not been simulated yet. The ladder can then move down so that code 0 sits below the cell's TDW at ff.
