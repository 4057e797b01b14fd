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

## Both edges from the one timing node at two thresholds: failed

Tried on the branch `pulse-edges` (its second commit): the start node and its 0.332u pull-down removed, and both detectors on the timing node X, the start one a NAND2 of 0.3u NMOS and 3u PMOS (meant to trip high on the rail), the end one of 1.5u NMOS and 0.6u PMOS (meant to trip low). `pulse_steps` at the five corners (`signoff sim signoff/krecalram.toml pulse_steps --corner C` on that commit, schematic blocks):

| Corner | far-end WL width, codes 0 to 7 (ps) | steps 0 to 6 |
|---|---|---|
| tt_1p20V_27C | 122 132 134 151 168 194 231 283 | 1.075 1.017 1.130 1.115 1.154 1.190 1.224 |
| ss_1p08V_m40C | 171 187 203 218 237 267 284 318 | 1.097 1.083 1.075 1.089 1.126 1.065 1.118 |
| ff_1p32V_85C | 100 103 120 147 183 233 292 376 | 1.037 1.157 1.225 1.250 1.268 1.255 1.289 |
| sf_1p08V_m40C | 134 143 152 166 184 202 222 259 | 1.071 1.063 1.089 1.106 1.100 1.101 1.164 |
| fs_1p32V_85C | 114 119 138 163 197 249 310 396 | 1.045 1.158 1.182 1.209 1.262 1.244 1.278 |

Cause, from the nodes of the tt run (a copy of its deck writing the pulse path's nodes): a CMOS gate on a falling node cannot trip above VDD less the PMOS threshold, however wide its PMOS, nor below the NMOS threshold, however wide its NMOS, and the ratioed start detector is slow besides (its 0.3u stack pulls against nothing while its PMOS turns on late). Its output crossed mid-rail when X was at about 0.39 V for code 0 and 0.44 V for code 7, the end detector's at about 0.32 V and 0.34 V: some 0.1 V apart, where the plan wanted most of the rail. The interval that scales with the leg current is then a small part of each width (code 7 over code 0 is 2.3, not 8), and the detectors' and chains' fixed delays (about 100 ps) dominate. At 1.08 V and -40 C the window between the two thresholds closes further. Two thresholds on one node do not work at this supply; the start has to come from a second node whose fall tracks the legs (a replica node discharged by a fixed fraction of the code's current, or X's own release seen through a matched detector), or the code-0 target has to move up so that the cold corners' release delay is a small part of it.

## A replica start node pulled by leg units: closer, step 0 not held

The start node XR made a scaled replica of X (third commit of the branch): released by the same T, pulled down by 16 leg units on the same bias and switched on with the always-on segment, its precharge PMOS scaled with its units (1.9u against X's 8u for 66), so that its fall tracks the legs' current over the corners. X got a 5.3u by 5.1u MIM so that XR falls in a fraction of code 0's time, the reference resistor went from 90u to 35u long (about 2.6 times the unit current) to bring code 0 back down, and the counts became 66, 47, 36, 27, 20, 15, 11 and 8. `pulse_steps` at the five corners on that commit (schematic blocks):

| Corner | far-end WL width, codes 0 to 7 (ps) | steps 0 to 6 |
|---|---|---|
| tt_1p20V_27C | 104 146 189 253 343 454 611 825 | 1.400 1.293 1.341 1.354 1.326 1.345 1.350 |
| ss_1p08V_m40C | 147 224 294 387 523 686 914 1220 | 1.519 1.312 1.319 1.350 1.312 1.333 1.335 |
| ff_1p32V_85C | 78 106 141 196 264 356 477 652 | 1.367 1.327 1.386 1.349 1.348 1.342 1.366 |
| sf_1p08V_m40C | 117 168 219 287 383 505 677 907 | 1.431 1.307 1.308 1.337 1.318 1.340 1.340 |
| fs_1p32V_85C | 94 131 178 246 337 452 611 828 | 1.393 1.361 1.383 1.370 1.342 1.351 1.356 |

Steps 1 to 6 lie within 1.293 to 1.386 at every corner, and code 0 (78 ps at ff, 117 at sf) sits in the window named above. Step 0 spreads from 1.367 to 1.519. Cause, from the nodes of the ss run: the legs turn on at ACT, some 0.3 ns before T releases X, and pull X down against its precharge PMOS by a code-dependent amount. At ss X sat at 0.933 V before the release at code 0 and at 1.066 V at code 7 (VDD 1.08 V), so the strongest code starts some 0.13 V nearer its threshold; with 2.6 times the unit current the sag grew as much. Rerunning the ss deck with NBIAS started at its settled value gave the same code-0 width (146.7 ps), so the bias is not the cause. Two fixes were tried and not kept: a 32u precharge PMOS (and XR's 7.6u, T's driver 8u/16u) left step 0 at 1.411 to 1.602; steering each unit's drain to VDD until the release (two switches a unit) removed the sag but gave X each unit's drain node and coupled G's edge into X (X at 1.55 V at the release, tt), which put step 0 at 1.60 to 1.77. The design, its runs and the steering trial are on the local branch `pulse-edges`.

A third fix was started late and not finished (fourth commit of the branch): every selected unit and every spare sources through one common release switch (48u, gate driven with T), so that nothing flows before the release and the switch carries 66 units at every code, with the precharge PMOS down to 2u. `pulse_steps` at tt, ss and ff gave widths that fit A/n plus a constant of 50 to 63 ps (code 0 152 ps at tt, steps 1.21 to 1.34), and at tt X rose to 1.74 V and XR to 2.05 V some 50 ps after the release at code 0, while NBIAS fell from 0.843 to 0.767 V (a copy of its deck that writes the pulse path's nodes). The likely cause, from those nodes: before the release the common source node floats, held only by the code switches' and the release switch's junctions, and the rising gate of the 48u release switch lifts it through the switch's gate-drain capacitance, so the units' sources rise above X and they conduct backwards into X until the switch pulls the node down. A run with the common nodes held (a 4u/4u and a 1u/4u gate on them and a weak pull-down each, fifth commit of the branch, tt) ruled that out: the common node sat at 0.45 V before the release and fell to 0.02 V within 75 ps of it, and X still rose from 1.19 to 1.65 V and XR to 1.95 V while it fell. What lifts X is the units' own channel charge. A 0.3u/2u unit that turns on at about 0.4 V of overdrive forms some 2 fC of inversion charge, and the drain supplies about half of it, so X, at about 100 fF, gains about 0.5 V at code 0's 66 units and less at the weaker codes; XR, with fewer units on a smaller node, gains more. Any form that turns the units on at the release (their sources released, or their drains steered onto X) moves X by a code-dependent charge, and the form that keeps them on before it (the replica design above) sags X by a code-dependent current instead. Widths there fit A/n plus 50 to 63 ps at tt, ss and ff, with steps 1.20 to 1.32.

## Next design, not yet tried

Keep the replica start node and the units on before the release (the replica design above), and make the sag the same at every code: the legs and the spares of the unselected segments both drain into X's precharge until T, so that the precharge carries 66 units' current at every code and X sits at one level, and at T the spares' drains turn to VDD and the precharge turns off together. The start and end chains differ by one NMOS-pulled stage, which no sizing at tt matches at every corner; that shows as the constant in the widths and has to be measured at the five corners once X starts from one level. A second option, one detector that X crosses twice, is this: X is a small node that the legs pull down from VDD once T releases it; its detector's first crossing is the start edge, which closes a switch sharing X with a larger capacitor held at VDD, and the legs pull both down through the same detector again for the end edge. The release then falls wholly before the start and both edges pass the same detector, but how far X has fallen when the switch closes moves the lift, and so code 0, by a share of that fall.

The rows `pulse_ratio` and `pulse_step` stay on `signoff/pending` with the figures of the first cut; `pulse_edges`, `step_sigma` and `first_access_pulse` stay there as not built.
