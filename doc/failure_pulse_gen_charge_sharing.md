# Pulse generator: timing node and bias lost to charge

## Cause

In the first cut the timing node X was discharged through a series NMOS gated by START into a node shared by all eight leg switches. When START rose, X shared its charge with the eight switch sources and the selected leg's drain and fell to mid-rail within about 100 ps whatever the code.

The bias node NBIAS then carried a 6u/6u decoupling capacitor and two idle mirror legs on the replica node besides the legs, about 1.3 pF in all. The 16 uA reference took 20 to 30 ns to charge it after BIAS_EN, so the first access after BIAS_EN ran with a low bias. In the pulse_steps testbench, with BIAS_EN one 20 ns cycle ahead, code 0 came out at 305 ps against 150 ps for code 1 at tt.

## Fix

Each leg switch sits directly on X and is gated by its select line together with START, so only the selected leg's drain is shared at turn-on.

The decoupling capacitor and the idle mirrors were removed (two idle switches stay as drain load on the replica node). A start-up kick runs a copy of the reference four times as strong (four resistors, eight diode units, a 4u switch) for about 10 ns after the bias turns on. The copy aims at the same gate voltage, so it can end late without overshoot. The 2u switch on the copy's diodes must stay wide, because at 0.5u its drop let NBIAS overshoot by 18 mV.

The kick is not yet clean. When it ends, the copy's diode drains fall to ground and their channels take gate charge from NBIAS, which drops by about 7 mV and recovers with a time constant near 7 ns. At the first access, 20 ns after BIAS_EN, NBIAS is still low by 1.4 mV at tt, 0.8 mV at ss, 2.3 mV at ff and 2.5 mV at fs, which lengthens code 0 by 1 to 2.5%. A 6 ns kick was worse (3.5 mV low at ff). Holding the copy's drains near their working voltage when the kick ends, or a smaller copy, should remove the drop.

The selected leg still lifts NBIAS when its drain leaves the linear region at START, by about 36 mV for code 0 and 21 mV for code 7 at tt (measured with a 6u/1u replica), because the channel gives up part of its gate charge. It shortens code 0 by about 10% at tt, the same at every corner to first order, and is absorbed in the leg sizing.

## Run

pulse_steps testbench with NBIAS saved, at tt_1p20V_27C, ss_1p08V_m40C, ff_1p32V_85C and fs_1p32V_85C, schematic. The NBIAS lift came from a single-code run at tt with NBIAS saved.
