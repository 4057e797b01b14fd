# Column layout: false junctions on the sense amplifier's internal nets

The first drawn column ended the input pair and the cross-coupled NMOS pair with shorted dummies: gate, source and drain on one net (TAIL for the input pair, DRAIN0 for the cross pair, which had its dummies on its two A islands only).

## Cause

Magic's ext2spice gives a device whose source and drain are one net that net's whole Metal1 area and perimeter as its source junction. In the extracted column one cross-pair dummy came out with as=2.51p ps=26.95u on DRAIN0 and one input-pair dummy with as=2.41p ps=25.3u on TAIL. Summed over every device, the extracted junctions were 5.47 um2 and 48.6 um on DRAIN0 against 2.43 um2 and 17.6 um on DRAIN1, and 5.90 um2 and 48.0 um on TAIL. Without the false junction, DRAIN0 still held 0.53 um2 more than DRAIN1: the cross pair was drawn as islands A, BB, A, so DRAIN0 had four source rows and DRAIN1 three, and the dummies' outer rows were on DRAIN0. Every extracted simulation of the sense amplifier therefore had an offset that the silicon would not have.

## Fix

- Dummies have their gate and outer row on VSS, so that source and drain are different nets. Magic then gives each one its share of the shared inner row, like any other finger. They are devices of the schematic, not shorted dummies.
- The cross pair is one strip A, B, B, A, each letter two fingers round their drain row between two dummies, with neighbouring groups sharing a VSS row. Every finger has its twin on one side and a dummy on the other. DRAIN0 and DRAIN1 hold four inner source rows and four dummies each, and OUT0 and OUT1 two drain rows each.
- In the input pair, the tail switch XMT is drawn upside down. Its source row (VSS) is the outer row of the bottom dummy, and its drain row ends the strip. The top dummy's outer row goes to VSS through a stack at the centre, and a Metal3 rail takes it to both VSS straps.
- The PMOS cross pair's dummies stay shorted. They sit on VDD, where the false junction does no harm, and OUT0 and OUT1 were already equal there.
- The skew devices XMSK0 and XMSK1 keep the artefact because they are capacitors by design (source and drain on the bitline).

## Result

The column is 3.06 um taller (area 326.23 to 337.52 um2). Extracted junctions, summed over every device on the net (`signoff extract` on a copy of the column's schematic without the wire-estimate capacitors and with the dummies added):

| net | before: area, perimeter | after: area, perimeter |
|---|---|---|
| DRAIN0 | 5.467 um2, 48.59 um | 2.888 um2, 20.50 um |
| DRAIN1 | 2.428 um2, 17.58 um | 2.888 um2, 20.50 um |
| OUT0 | 1.330 um2, 10.68 um | 1.330 um2, 10.68 um |
| OUT1 | 1.330 um2, 10.68 um | 1.330 um2, 10.68 um |
| TAIL | 5.902 um2, 47.96 um | 3.630 um2, 22.84 um |

DRC is clean and LVS matches (`signoff run --only drc,lvs` on the same copy). The column_bitline bench on the extracted column at tt_1p20V_27C (`signoff sim`) gave BL 19.695 fF and BLB 19.869 fF, against 19.649 and 19.894 fF before. The input pair's VSS rail crosses both bitlines' Metal2. No simulation has checked the leakage of the VSS-gated dummies from DRAIN0, DRAIN1 and TAIL to VSS, or the skew offset on the new extraction.
