# Column layout: the two VSS straps met only through the substrate

The first drawn column (precharge and the 16 cells) tied its VSS contacts through stacks to two Metal4 straps, one on each edge of the column: the N-left pull-downs reach the left strap at one kind of cell boundary and the N-right pull-downs reach the right strap at the other. The substrate ties at both ends of the array touched both straps, so the layout looked whole, but the straps had no metal between them. signoff's LVS refused it: "the device at (2.76, 6.965) reaches the rest of its net only through the well or substrate: join them with metal" (a pull-down of row 11 on the right strap, `signoff run --only lvs` on a scratch configuration of the precharge and cells).

Metal3 VSS rails now run from edge to edge with a Via3 into each strap: above the precharge, and in every NMOS band of the write driver and the sense amplifier (collapse switch, write enable, tail switch, the latch and the step logic, each substrate tie row). The whole column then matched (141 devices and 25 ports, Magic and netgen through signoff, on the schematic without the wire capacitors).
