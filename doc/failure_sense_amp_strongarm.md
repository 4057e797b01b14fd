# Sense amplifier: StrongARM too slow at the slow corner

The first sense amplifier was a StrongARM latch with the bitlines on its input gates and a NAND set-reset latch on its outputs. On its own, with 15 fF on each input, it took 665 ps from SAE to Q for a 40 mV split and 441 ps for 200 mV at ss_1p08V_m40C, against 500 ps in the timing budget. In sa_skew at the same corner the offset came out at 186 mV and 132 mV, because Q had not settled when it was read.

The cause is the supply. At ss and -40 C the thresholds of the NMOS and PMOS latch devices add up to about the 1.08 V supply, so both output nodes fall to about 0.55 V together and stall there with both latch pairs in weak inversion before they regenerate.

The amplifier was replaced by a latch-type amplifier: cross-coupled inverters with a clocked foot, connected to the bitlines through PMOS isolation devices that open while SAE is low. It starts regenerating from the full supply, where its devices are strong, and SAE isolates the bitlines from the kickback. Its outputs rest at the bitline levels, so a write would reach the output latch, and the set-reset latch is therefore gated by SAE (two AOI21 gates). With the step timing fixed as well (see the note "Sense amplifier: skew step still moving when SAE rose") and the skew devices widened to 0.65 um, sa_skew gave 44.5 to 54.9 mV at all five corners.
