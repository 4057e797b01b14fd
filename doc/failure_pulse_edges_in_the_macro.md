# Pulse path as start and end edges: closed on a block testbench, not in the macro

## What was tried

The revised wordline path (architecture, pulse_gen and row_decoder rows): the pulse generator sends a start edge (WLS rising) and an end edge (WLE falling) to every row, each row's driver forms its WL from them, and the legs are matched unit devices (0.3u/2u NMOS, each with its own 0.6u source switch; code k turns on segments k to 7, so a step's ratio is one plus a segment's current over the segments above it). The design is on the local branch `pulse-edges` (the netlists in `spice/`, the benches rewired to WLS and WLE, and the scratch scripts in `wip/pulse_edges/`). It is not on main and was not run in CI.

## Block testbench: met

A scratch testbench of the pulse generator's core, its edge drivers and one loaded row (ACT and START from kit buffers 350 ps apart, the reference always on; not part of the project) gave, with 67, 52, 39, 29, 21, 15, 11 and 8 units for codes 0 to 7 (unit counts fitted on a cubic of log width against log units at eleven points):

| Point | steps 0 to 6 | code 0 | code 7 |
|---|---|---|---|
| tt_1p20V_27C | 1.357 1.342 1.312 1.343 1.361 1.331 1.339 | 77 ps | 595 ps |
| ss_1p08V_m40C | 1.368 1.314 1.313 1.347 1.362 1.337 1.340 | 139 ps | 1080 ps |
| ff_1p32V_85C | 1.322 1.323 1.306 1.339 1.356 1.329 1.335 | 64 ps | 470 ps |
| sf_1p08V_m40C | 1.379 1.361 1.334 1.368 1.383 1.345 1.347 | 97 ps | 836 ps |
| fs_1p32V_85C | 1.345 1.338 1.312 1.339 1.356 1.327 1.333 | 75 ps | 567 ps |
| ss process, 1.08 V, 85 C | 1.411 1.344 1.294 1.329 1.347 1.311 1.327 | 162 ps | 1241 ps |

The far-end WL width was within 5 ps of the edge separation at every point. Every step at the five corners lies in 1.306 to 1.383.

## In the macro's own bench: not met

`pulse_steps` (with `signoff sim`, the control, the bias and kick, and the decoder) did not reproduce it. Three causes, found in turn:

1. **Segment switches on late.** The 1u/2u inverter that released the fourteen segment drivers (about 100 fF) turned segment 0 on 120 ps after START and the always-on segment 220 ps after it, so the short codes started with their legs still turning on. Codes 0 to 2 read 210, 195 and 223 ps at tt. In the block testbench the same slow release had been part of every code's timing. Fixed on the branch: a 6u/12u driver, the always-on segment switched from the first inverter, the kick canceller on its own line.
2. **The bias does not settle in one cycle.** NBIAS was 0.51 V at the first access, 20 ns after BIAS_EN, and still 0.69 V at 150 ns, against 0.70 V settled (tt). The start-up kick drove NBIAS through a 1u transmission gate from a copy whose own diode took most of its current, and that diode (one 4.8u device) sat some 45 mV under the units' gate voltage. Tried on the branch: eight copies of the reference, each a resistor and two diode units, straight on NBIAS for about 21 ns, and one 0.85 pF decoupling device instead of two. NBIAS was then 0.691 V 15 ns after BIAS_EN and 0.6986 V settled (tt). During the kick it sat 1.7 mV above the settled value, so a copy a little weaker is still needed for the first access never to be shorter.
3. **The shortest codes fail at the cold corners.** With the bias settled, tt gave steps 1.407 1.342 1.312 1.320 1.395 1.341 1.344 (code 0 73 ps, code 7 598 ps), but ss and sf read code 0 at 55 and 20 ps, and ff and fs gave a first step of 1.19 and 1.21. At sf the timing node of code 0 crosses mid-rail 41 ps after T releases it, before the start node (54 ps), because the strong codes start falling while T's edge is still turning the precharge off; the node's crossing times fit 4413 ps / units - 25 ps. The edge separation for code 0 is then 65 ps, and the row driver needs 76 ps from WLS to a full WL at sf, so WLE cuts its start stack before the WL rises. A second set of counts (60, 45, 34, 25, 18, 13, 9, 7) failed at code 0 at four corners the same way.

## What the next design has to meet

- Code 0 at most about 72 ps at ff, under the cell's TDW there (81 to 84 ps in `column_margin` at ff_1p32V_85C in the clean-clone run named in the README), and at least about 90 ps at sf, over the row driver's shortest full WL (76 ps). The ladder itself moves little over the corners (code 1 is 1.22 times longer at sf than at ff), which leaves a narrow window.
- A start reference that is released the same way as the timing node. The plan for the next attempt is to take both edges from the one timing node at two thresholds (start at a high one, end at a low one), so that the release of the precharge lies before the measured interval and the width is the node's capacitance times the threshold difference over the leg current. The present start node, pulled down by one 0.332u NMOS after T, does not track the legs' release.

The rows `pulse_ratio` and `pulse_step` stay on `signoff/pending` with the figures of the first cut; `pulse_edges`, `step_sigma` and `first_access_pulse` stay there as not built.
