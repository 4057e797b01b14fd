# Sense amplifier: the designed offset does not hold a bitline 25% off the column's

The design review of the krecalram plan (finding 1) asks that the skew offset be tried again with the bitline capacitance away from the column's own. `sa_skew --bl-scale 0.75` and `--bl-scale 1.25` add a capacitor of -0.25 and +0.25 times the column's bitline capacitance to each bitline of both columns of the slice (a negative capacitor for the lighter bitline, as the column's own wire cannot be thinned from the bench). The bench measures that capacitance with an AC probe on BL, at 1 GHz, with the column idle before the step: 18.7 to 18.9 fF at the five corners (schematic column with its estimated wire).

Both runs fail the skew_offset limits of 40 to 60 mV: the lighter bitline at every corner, the heavier one at tt, ss and sf. Figures from `sa_skew` on the slice timed by control_timing, schematic, BL side and BLB side:

| Corner | 0.75 times (mV) | the column's (mV) | 1.25 times (mV) |
|---|---|---|---|
| tt_1p20V_27C | 68.35, 68.05 | 50.19, 49.99 | 40.03, 39.66 |
| ss_1p08V_m40C | 60.16, 60.13 | 44.90, 44.94 | 35.58, 35.46 |
| ff_1p32V_85C | 79.90, 79.56 | 55.37, 56.06 | 44.50, 43.67 |
| sf_1p08V_m40C | 61.48, 61.43 | 45.66, 45.67 | 36.47, 36.25 |
| fs_1p32V_85C | 76.58, 76.37 | 54.75, 55.47 | 44.28, 43.73 |

Cause: the skew device moves a fixed charge, its overlap capacitance times VDD, onto the bitline, so the offset in millivolts goes as one over the bitline capacitance, 1.33 and 0.80 times for the two loads. The runs gave 1.36 and 0.80 times at tt, and 1.43 and 0.79 times at ff. The corner spread alone already takes 44.90 to 56.06 mV, 1.25 of the 1.5 that 40 to 60 mV allows. The WL pulse that beats the step hardly moves with the bitline (60.27 to 61.09 ps at the source at tt over the three loads and both sides), because the step and the cell's read current load the same capacitance.

Scaling the column's own figures by one over the capacitance (an estimate, not a run), the row holds from about 0.93 times the schematic column's bitline (ff reaches 60 mV) to about 1.12 times (ss reaches 40 mV); ff rose faster than that on the lighter bitline, so its end may lie closer. The architecture's bitline budget (section Blocks) of 14 to 18 fF is a wider spread than that, and the schematic column already measures 18.8 fF. Not fixed here: the skew device width has to be set again against the drawn column's extracted bitline, and the spread of that extracted capacitance held to about -7% and +12%.
