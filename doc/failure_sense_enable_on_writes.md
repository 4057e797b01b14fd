# Control: sense enable fired on writes

The pin table says that Q holds the last read until the next read. In the first cut, Q took the written word on every write. This was seen in the column_margin waveforms at tt_1p20V_27C on the schematic, after a sign-off run in which every read row had passed.

The control formed SAE as NAND(ACT, SD4), with no term for the access type, so the sense amplifiers fired at the end of every write cycle. On a write the bitlines are driven rail to rail by the write driver, so each StrongARM latched the written data and the NAND latch passed it to Q. The read benches only compared Q on reads, so none of them noticed.

SAE is now NAND3(ACT, SD4, WEB_R), gated by the registered read in the same way as the skew step. The NAND3 has 3 um NMOS in series, so its pull-down matches the 2 um NAND2 it replaced, and the WEB_R inverter was widened to 0.6 um and 1.2 um for the added gate load. The read-back check used by macro_rw, macro_cal and column_margin now counts every bit of Q that changes between a write's clock edge and its sample time as a bit error, and its tests cover a Q that moves in either order of a write and a read.

With the NAND3 in place, pulse_steps at ss_1p08V_m40C stopped at the operating point (gmin and source stepping both failed, singular matrix in the row's cell). Its deck now clears the control's registers with .ic lines, as the macro decks already did, and the operating point converges at all five corners. The pulse widths then moved by up to 2 ps, which moved the first step at ff_1p32V_85C from 1.457 to 1.477 and the second at ss_1p08V_m40C to 1.299. Both stay on the pending list under pulse_step until the wordline path is rebuilt.
