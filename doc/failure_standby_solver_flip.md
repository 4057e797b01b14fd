# Standby: the whole array flipped in one time step

With the tapered pulse former and the fitted legs, `standby` at ff_1p32V_85C (`signoff sim signoff/krecalram.toml standby`, extracted column) read 240 bit errors back after its second gap: every row but the one read just before the gap came back inverted. A run of the same deck with the cells, VDDC, two WLs, PULSE, the control lines, the bitlines and the bias saved showed the array holding through both 3 us gaps and flipping at about 6110 ns, 10 ns after BIAS_EN returned and before the next access. In one accepted step of 0.57 ns, where the pulse generator's start-up kick ends, every cell took its other state. No WL, bitline, control line or supply moved in that step, and the supplies of this deck are ideal sources, so nothing could drive the cells: the solver had taken the whole array to its other solution.

The deck ran with the macro decks' settings (gear, reltol 1e-3, vntol 1e-4, KLU) and a 10 ns step limit. The flip came back at the same point with a 5 ns limit, and went away with a 2 ns limit (0 bit errors, 549 s of analysis against 389 s) and with vntol 1e-6 (0 bit errors, 458 s). The standby leakage figures were the same to five digits in all three runs.

## Fix

The standby deck runs with vntol 1e-6 (`tools/gen_benches.py`); the other macro decks keep their settings.
