# Control registers: hold time at ss longer than the pins' 0.3 ns

## What failed

The clean-clone run of commit 93f50cf (`.ci/run`, extracted column) ended in SIGNOFF FAIL. At ss_1p08V_m40C four of the 20 dies of `column_margin` missed mismatch_write_read (12 or 13 failed accesses) and four ended the calibration search with FAIL (first passing code 8), and the `column_drift` die of seed 1 at ss missed drift_write_read. tt, ff, sf and fs passed every sample.

## Cause

Seed 1 at ss, search deck at code 7, rerun with more nodes saved: the write of 0 into row 15 at the 30 ns edge wrote 1 instead, because the data register `xrd0` took the next cycle's D. The pins change 0.3 ns after the clock source's edge, through 1 kohm; CLK reaches the pin through a kit buffer about 0.1 ns later, so D moved about 0.2 ns after the CLK pin. The master of `ctl_dff` passes a rising D through its PMOS until CK rises, and CK came from two 1.5u/3u inverters driving about 90 fF each: CKB fell from 30.15 to 30.35 ns and CK rose past 0.65 V only at about 30.5 ns, 0.37 ns after the CLK pin's edge. The master node went to 0.52 V at 30.4 ns and the register flipped on some dies. Before the pins were driven through 1 kohm they came through kit buffers as slow as CLK's, which hid this.

The pins' 0.3 ns hold is the specification's, so the register's hold time at ss had no margin against it; the bench's timing was even harsher, at about 0.2 ns from the pin.

## Fix

The two clock drivers of `control_timing` went from 1.5u/3u to 6u/12u. The same search deck of seed 1 at ss, rerun with the new sizes (schematic control, extracted column), brought CK past 0.65 V 154 ps after the CLK pin's mid-point, D moved 208 ps after it, and the register took 0 at the 30 ns edge as it should. Seven other dies at ss (`signoff sim --seed`, which draws seeds apart from the sign-off's 1 to 20) then calibrated and passed their margins; in the clean-clone run of 5ca9104 every die of the sign-off, seeds 1 to 20 at each corner, calibrated with no failed access.
