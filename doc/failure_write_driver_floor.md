# Write driver: the diode floor drifted down

The first collapse pair pulled VDDC through a 0.6 um switch into a 0.6 um diode-connected NMOS. VDDC reached only 0.96 V at ss_1p08V_m40C 150 ps after COLLAPSE rose, so the collapse did little before the WL. With a 3 um diode and switch the collapse was fast, but VDDC kept falling in subthreshold and was at 0.30 V at ff_1p32V_85C after 1.5 ns and 0.25 V after 3 ns, below the 0.4 V floor.

A diode has no hard floor: its subthreshold current keeps discharging VDDC and the cells' high nodes below its threshold. A weak PMOS (0.2/0.4 um), always on from VDD to VDDC, now balances the diode, so VDDC settles where the two currents meet. The scratch run with COLLAPSE held high for 3 ns gave floors from 0.42 V (ff) to 0.56 V (ss), and 0.43 to 0.57 V after 1 ns. The PMOS draws about 10 uA per column while COLLAPSE is high and nothing otherwise.
