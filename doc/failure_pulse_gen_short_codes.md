# Pulse generator: short steps bent apart over corners

## Cause

The far-end WL width is the time between the replica and timing detectors plus the difference between the end path and the start path through the detectors, the former NAND, the 8u/24u PULSE driver and the decoder's transmission gate. The end path carries one more inverter, and the rise and fall edges of PB and PULSE differ. That difference is about 80 ps at tt and 36 ps at ff_1p32V_85C, measured from the detector outputs, so it does not scale with the leg current. Below about 200 ps at tt it compresses the short steps at ss_1p08V_m40C and stretches them at ff_1p32V_85C. With code 0 at 188 ps at tt, step 0 was 1.34 at tt, 1.26 at ss and 1.61 at ff.

A replica leg of 6u/1u made this worse, because its current follows the corners differently from the 2u-long code legs. It moved the ratio of code 7 to code 0 from 7.4 at tt to 10.0 at ff.

The earlier cut also measured each code one cycle late in its testbench, so its figure for code 0 was code 1 and code 7 was never measured.

## Fix

The replica leg is back at 12u/2u, the same length as the code legs, and the ladder was moved up to about 210 ps for code 0 at tt and 1.6 ns for code 7. The legs were fitted at tt and then nudged so that ss holds 1.3. Every step is now inside 1.3 to 1.4 at tt, ss, sf and fs. At ff step 0 is 1.46, because code 0 (129 ps there) still falls inside the bent region. The step 0 spread between ss and ff is about 1.11 times, more than the 1.4/1.3 window, so leg sizing alone cannot close it. The start and end paths need the same stages and edges (for example a former whose two inputs see the same number of inversions), or a shorter and faster former.

## Run

pulse_steps testbench with the control driving START, at all five corners, schematic. Step 0 at ff_1p32V_85C is the failing figure.
