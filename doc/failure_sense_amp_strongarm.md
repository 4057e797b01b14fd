# Sense amplifier: StrongARM too slow at the slow corner

The first sense amplifier was a StrongARM latch with the bitlines on its input gates and a NAND set-reset latch on its outputs. On its own, with 15 fF on each input, it took 665 ps from SAE to Q for a 40 mV split and 441 ps for 200 mV at ss_1p08V_m40C. In sa_skew at the same corner the offset came out at 186 mV and 132 mV, because Q had not settled when it was read. Both outputs fell together to about 0.55 V and stayed there, since at ss and -40 C the NMOS and PMOS thresholds of the latch add up to about the 1.08 V supply.

The present StrongARM resolves at ss. Its tail is 1.5 um wide, all four internal nodes (both outputs and both input-pair drains) are reset to VDD while SAE is low, and the cross-coupled PMOS pull the losing output back up. The NAND latch has a low threshold (1 um NMOS against a 0.6 um PMOS), so it ignores the common-mode dip of both outputs and switches only once one output has fallen well below VDD/2. sa_skew now gives about 51 mV at ss_1p08V_m40C (schematic) and SAE to Q of about 505 ps for a 120 mV split there.

## Latch input hysteresis

In the first cut of this StrongARM, each NAND gate of the latch had its OUT input on the NMOS next to the output. That input then loads OUT0 and OUT1 differently depending on the stored value (the upper NMOS has its channel on or floating). A standalone bench at tt_1p20V_27C (schematic) showed an offset of +63 mV or -64 mV, depending on the previous Q. The OUT input now drives the NMOS next to VSS, whose channel is on for both stored values, and the hysteresis dropped to about 4 mV.

## Offset of the cross-coupled NMOS

The bitlines sit at VDD, so the input pair has a large overdrive and enters triode soon after SAE rises. The threshold mismatch of the cross-coupled NMOS then reaches the input amplified instead of divided. With those devices at 1 um by 0.13 um, a 10-seed run at tt_1p20V_27C with only their mismatch enabled gave 39 mV of offset sigma. At 4 um by 0.3 um, with a 6 um by 0.2 um input pair, a 20-seed run of the whole amplifier gave 9.7 mV.
