# Sense amplifier: skew step still moving when SAE rose

With the latch-type amplifier that stood in for a while, sa_skew first gave 31 mV at tt_1p20V_27C and 17 to 22 mV at sf_1p08V_m40C, although the step alone lowers the bitline by 47 mV and 42 mV there. Each offset was smaller by the amount of the step that the latch did not see.

The bench raised SAE 60 ps after SKEW at their sources. Through the kit buffers and the two-high NMOS stack of the step NAND, the step node was still falling when the foot turned on, and that latch decided within a few tens of picoseconds of SAE, so the late part of the step was lost. The first StrongARM had hidden this by deciding slowly.

The NMOS of the step NANDs were widened from 0.4 um to 0.8 um and the bench now raises SAE 120 ps after SKEW. sa_skew checks that both step nodes are below 10% of VDD before SAE reaches 10%, and reports by how much. With the present StrongARM the smallest lead is 21 ps, at ss_1p08V_m40C (schematic). The controller must keep at least 120 ps between SKEW and SAE.
