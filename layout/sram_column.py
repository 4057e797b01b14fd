#!/usr/bin/env python3
"""Layout of sram_column on IHP SG13G2: writes build/sram_column.gds.

Hand-placed geometry in nanometres on the kit's 5 nm grid, in the kit's
ordinary logic rules. From the top: the write driver's collapse pair (diode
floor and collapse switch, then header and keeper), its D inverter, its write
enable and bitline pull-downs, the precharge, a tap row, 16 bit cells (row 0
next to the tap row) mirrored in pairs that share their boundary contacts, a
tap row, and the sense amplifier (the step band with both step NANDs, the skew
devices, input pair with the tail switch, cross-coupled NMOS, reset and
cross-coupled PMOS, the NAND latch with the Q driver, then the D inverter).

The bitlines end as close to the cells as the devices on them allow: above
the array at the pull-downs' BL row, below it at the input pair's top finger
pair, so that everything that does not sit on a bitline (the collapse pair,
the write enable, the D inverters) is off their run.

Devices sit in Activ strips along the column with their gates across it.
Metal1 runs across the column, Metal2 along it, Metal3 across it, Metal4 along
it: BL and BLB on Metal2 (X_BL from the edges), VDDC on Metal2 between them
(on Metal4 past the write driver), each WL on Metal3 across its cell, the
control lines (PRE_B, COLLAPSE, WE, SAE, SKEW) on Metal3 from edge to edge,
VSS on Metal4 straps at both edges and VDD on one in the centre, D and Q on
Metal4 tracks to the column's bottom edge (D straight on up past the step band
and the array to the write driver), DB on D's mirror track from the D inverter
up to the step band. STEP0 and STEP1 are short Metal1 paths inside the step
band, each the other's mirror image about the centre line.

    python3 layout/sram_column.py [out.gds]
"""

import datetime
import sys
from pathlib import Path

import gdstk

# GDS layers of the kit (layer, datatype)
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}

# Rules used below, nm (the kit's layout rules, sections 5.5 to 5.20)
CNT = 160          # Cnt.a
CNT_ACT = 70       # Cnt.c, Activ around a contact
STEP_GATE = 70     # Gat.d, an Activ step to a gate edge that faces it
VIA_W = 190        # V1.a, V2.a, V3.a

# Bit cell: width (the column's pitch) and height
W, H = 3170, 1450

# BL's centre line on Metal2 (BLB's is W - X_BL). Magic's sidewall coupling falls
# as one over the spacing out to 8 um, so BL sits between the Metal2 pads of the
# edge stacks (right edge at 100) and VDDC (left edge at W/2 - 100), not 210 from
# the pads; it also clears a neighbour column's pads (out to 260) by 220.
X_BL = 580

# Length of the Metal1 tail on BL's contact pad in the input pair (input_pair), nm
BL_TAIL = 270

# The right SAE edge track's offset inwards from the column's edge, nm (main): it makes up for the left one's
# Metal3 foot beside OUT1, which has no mirror image at the right, where the reset devices' VDD stack is
SAE_TRIM = 10

# Width of the skew devices XMSK0 and XMSK1 (the sense amplifier's schematic)
SKEW_W = 780


class Shapes:
    """Rectangles by layer, in nm, with an optional transform for whole groups."""

    def __init__(self):
        self.rects = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            assert value % 5 == 0, f"off the 5 nm grid: {value}"
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.rects.append((layer, x0, y0, x1, y1))

    def box(self, layer, cx, cy, wx, wy):
        """A rectangle by its centre and size."""
        self.rect(layer, cx - wx // 2, cy - wy // 2, cx + wx - wx // 2, cy + wy - wy // 2)

    def contact(self, cx, cy):
        self.box(CONT, cx, cy, CNT, CNT)

    def via(self, n, cx, cy):
        self.box(VIA[n], cx, cy, VIA_W, VIA_W)

    def rotated(self, cx2, cy2):
        """The point reflection about (cx2/2, cy2/2)."""
        out = Shapes()
        out.rects = [(layer, cx2 - x1, cy2 - y1, cx2 - x0, cy2 - y0) for layer, x0, y0, x1, y1 in self.rects]
        return out

    def mirrored_y(self, y2):
        """The reflection about y = y2/2."""
        out = Shapes()
        out.rects = [(layer, x0, y2 - y1, x1, y2 - y0) for layer, x0, y0, x1, y1 in self.rects]
        return out

    def add(self, other):
        self.rects += other.rects

    def into(self, cell):
        for layer, x0, y0, x1, y1 in self.rects:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def bitcell_half():
    """Half of the 6T cell: PD0, PU0, PG0 and their wiring. The other half is its point reflection.

    Four Activ strips run along the column: N-left (PG0 over PD0), P-left (PU0),
    P-right (PU1) and N-right, in the order of a thin cell. The cell's bottom edge
    holds the VSS contact of N-left and the VDDC contact of P-left; its top edge
    the BL contact. Mirrored neighbours share these contacts.
    """
    s = Shapes()
    xn, xp = 410, 1330            # centres of N-left and P-left
    # N-left: VSS contact at y=0, PD0 (w 0.3, l 0.13), Q contact, PG0 (w 0.15, l 0.2), BL contact at y=H
    s.rect(ACTIV, 260, -150, 560, 690)
    s.rect(ACTIV, 410, 690, 560, 1300)       # the PG0 neck, 0.15 wide
    s.rect(ACTIV, 260, 1300, 560, H + 150)
    s.contact(xn, 0)
    s.contact(xn, 540)
    s.contact(xn, H)
    # P-left: VDDC contact at y=0, PU0 (w 0.15, l 0.4), Q contact
    s.rect(ACTIV, 1180, -150, 1480, 150)
    s.rect(ACTIV, 1180, 150, 1330, 690)      # the PU0 neck, 0.15 wide
    s.rect(ACTIV, 1180, 690, 1480, 990)
    s.contact(xp, 0)
    s.contact(xp, 840)
    # inverter 0 gate: PD0 (l 0.13), PU0 (l 0.4), a pad under P-right for the QB strap
    s.rect(GATPOLY, 80, 220, 870, 350)
    s.rect(GATPOLY, 870, 220, 1550, 620)
    s.rect(GATPOLY, 1550, 220, 1690, 390)
    s.rect(GATPOLY, 1690, 90, 1990, 390)
    s.contact(1840, 240)
    # PG0 gate, contacted at the column's edge
    s.rect(GATPOLY, -150, 1030, 740, 1230)
    s.rect(GATPOLY, -150, 980, 150, 1280)
    s.contact(0, 1130)
    # Metal1: VSS bar to the edge stack, Q bar and strap, BL pad, VDDC pad, WL pad
    s.rect(METAL[1], -145, -105, 540, 105)
    s.rect(METAL[1], 280, 460, 1410, 620)
    s.rect(METAL[1], 1250, 460, 1410, 1340)
    s.rect(METAL[1], 305, H - 130, X_BL + 145, H + 130)        # BL contact to BL's via, no more
    s.rect(METAL[1], 1225, -215, 1435, 215)
    s.rect(METAL[1], -105, 915, 105, 1345)
    # Via1 and Metal2: VSS and WL edge stacks, BL, VDDC with its jog to the centre line
    for y in (0, 1130):
        s.via(1, 0, y)
        s.rect(METAL[2], -260, y - 205, 100, y + 205)
        s.via(2, 0, y)
    s.via(1, X_BL, H)
    s.rect(METAL[2], X_BL - 100, -150, X_BL + 100, H + 150)    # BL
    s.via(1, xp, 0)
    s.rect(METAL[2], 1185, -100, W // 2 + 100, 100)      # VDDC jog
    s.rect(METAL[2], W // 2 - 100, -150, W // 2 + 100, H + 150)   # VDDC
    # Metal3: VSS pad at the edge, WL from the left stack to the centre (the rotated half goes on to the right)
    s.rect(METAL[3], -195, -195, 195, 195)
    s.rect(METAL[3], -145, 1030, W // 2 + 100, 1230)
    s.rect(METAL[3], W // 2 - 100, 220, W // 2 + 100, 1230)
    s.via(3, 0, 0)
    # wells: the P strips in NWell and pSD
    s.rect(NWELL, 870, 0, W - 870, H)
    s.rect(PSD, 870, 0, W - 870, H)
    return s


def bitcell():
    s = bitcell_half()
    s.add(s.rotated(W, H))
    return s



# ---------------------------------------------------------------------------
# Periphery: a strip of MOS devices along the column, pads, via stacks

ROW_HALF = 150        # Activ from a contact row's centre: contact 80 + Cnt.c 70
BAR_HALF = 105        # Metal1 bar half height: a Via1 (95) with 10 of Metal1 around it
BAR_END = 145         # Metal1 beyond a contact or via centre at a bar's end: 95 + 50


class Strip:
    """One Activ strip of devices stacked along the column, from the bottom up.

    items: ("c", net, w) is a contact row w wide (("c", net, w, xs) with its contacts at xs); ("g", net, l, w) a gate of length l
    over w of Activ. A gate narrower than a neighbouring row sits 30 nm further
    from it, so that the Activ step is 70 nm from the gate (Gat.d); two gates in a
    row with no contact between them are 180 nm apart (Gat.b). xc is the strip's
    centre line, or its left edge with align="l", or its right edge with align="r".
    """

    def __init__(self, s, xc, y0, items, align="c", at=None):
        """at: gate bottoms to use instead of the tightest ones (to line up with another strip)."""
        self.s, self.rows, self.gates = s, [], []
        y, last, extra, n_gate = y0, None, 0, 0
        for item in items:
            kind, net = item[0], item[1]
            if kind == "c":
                w = item[2]
                if last is None:
                    cy = y + ROW_HALF
                else:
                    gap = 110 if last["w"] == w else 140
                    assert last["w"] <= w, f"gate {last['net']} wider than its row"
                    cy = last["y1"] + gap + CNT // 2 + extra
                    s.rect(ACTIV, last["x0"], last["y1"], last["x1"], cy)
                extra = 0
                x0, x1 = self.span(xc, w, align)
                s.rect(ACTIV, x0, cy - ROW_HALF, x1, cy + ROW_HALF)
                n = max(1, (w - 2 * CNT_ACT - CNT) // 340 + 1)
                xs = [(x0 + x1) // 10 * 5 + (2 * i - n + 1) * 170 for i in range(n)]
                if len(item) > 3:                     # given contact positions
                    xs = list(item[3])
                    assert all(x0 + CNT_ACT + CNT // 2 <= x <= x1 - CNT_ACT - CNT // 2 for x in xs)
                if net is not None:
                    for x in xs:
                        s.contact(x, cy)
                    s.rect(METAL[1], xs[0] - BAR_END, cy - BAR_HALF, xs[-1] + BAR_END, cy + BAR_HALF)
                last = dict(kind="c", net=net, y=cy, x0=x0, x1=x1, w=w, xs=xs)
                self.rows.append(last)
            else:
                l, w = item[2], item[3]
                extra = item[4] if len(item) > 4 else 0
                assert last is not None, "a strip starts with a contact row"
                x0, x1 = self.span(xc, w, align)
                if last["kind"] == "g":
                    assert last["w"] == w
                    y0g = last["y1"] + 180
                    s.rect(ACTIV, x0, last["y1"], x1, y0g)
                else:
                    assert w <= last["w"], f"gate {net} wider than its row"
                    y0g = last["y"] + CNT // 2 + (110 if w == last["w"] else 140) + extra
                if at is not None:
                    assert at[n_gate] >= y0g, f"gate {net} forced too low"
                    y0g = at[n_gate]
                if last["kind"] == "c":
                    s.rect(ACTIV, x0, last["y"], x1, y0g)
                n_gate += 1
                s.rect(ACTIV, x0, y0g - STEP_GATE, x1, y0g + l + STEP_GATE)
                s.rect(GATPOLY, x0 - 180, y0g, x1 + 180, y0g + l)
                last = dict(kind="g", net=net, y0=y0g, y1=y0g + l, y=y0g + l // 2, l=l, x0=x0, x1=x1, w=w)
                self.gates.append(last)
        assert last["kind"] == "c", "a strip ends with a contact row"
        self.top = last["y"] + ROW_HALF
        self.bottom = y0

    @staticmethod
    def span(xc, w, align):
        if align == "c":
            assert w % 10 == 0
            return xc - w // 2, xc + w // 2
        return (xc, xc + w) if align == "l" else (xc - w, xc)

    def row(self, i):
        return self.rows[i]

    def gate(self, i):
        return self.gates[i]

    def bar_to(self, i, x):
        """Stretch row i's Metal1 bar to a via or wire centred at x."""
        r = self.rows[i]
        x0, x1 = min(x - BAR_END, r["xs"][0] - BAR_END), max(x + BAR_END, r["xs"][-1] + BAR_END)
        self.s.rect(METAL[1], x0, r["y"] - BAR_HALF, x1, r["y"] + BAR_HALF)

    def pad(self, i, x, m1=(300, 300)):
        """Run gate i's poly out to a contacted pad centred at x, on its own line."""
        g = self.gates[i]
        poly_pad(self.s, x, g["y"], m1)
        x0, x1 = sorted((x, g["x0"] - 180 if x < g["x0"] else g["x1"] + 180))
        self.s.rect(GATPOLY, x0, g["y0"], x1, g["y1"])


def poly_pad(s, x, y, m1=(300, 300)):
    """A contacted GatPoly pad with its Metal1."""
    s.box(GATPOLY, x, y, 300, 300)
    s.contact(x, y)
    s.box(METAL[1], x, y, *m1)


def stack(s, x, y, lo, hi, pad=(380, 380), pad2=None):
    """Vias from Metal lo up to Metal hi at (x, y), with pads on the layers between (pad2 on Metal2 if given)."""
    for n in range(lo, hi):
        s.via(n, x, y)
        if n + 1 < hi:
            s.box(METAL[n + 1], x, y, *(pad2 if n + 1 == 2 and pad2 else pad))


def tap_row(s, ytop):
    """Substrate ties at both sides and an NWell tie in the column's NWell, below ytop.

    The row sits under a cell boundary at ytop that holds the VSS contact of
    N-left, the VDDC contact of P-left and the BLB contact of N-right.
    """
    y = ytop
    for x0, x1, xs, xe in ((60, 630, 345, 0), (W - 630, W - 60, W - 345, W)):
        s.rect(ACTIV, x0, y - 930, x1, y - 590)
        s.rect(PSD, x0 - 30, y - 960, x1 + 30, y - 560)
        s.contact(xs, y - 760)
        s.rect(METAL[1], min(xs, xe) - 145, y - 865, max(xs, xe) + 145, y - 655)
        s.via(1, xe, y - 760)
        s.rect(METAL[2], xe - 260 if xe == 0 else xe - 100, y - 965, xe + 100 if xe == 0 else xe + 260, y - 555)
        s.via(2, xe, y - 760)
        s.box(METAL[3], xe, y - 760, 390, 390)
        s.via(3, xe, y - 760)
    s.rect(ACTIV, 1110, y - 660, 2060, y - 360)
    for x in (1415, 1755):
        s.contact(x, y - 510)
    s.rect(METAL[1], 940, y - 615, 1885, y - 405)
    s.via(1, 1085, y - 510)
    s.rect(METAL[2], 895, y - 700, 1275, y - 320)
    s.via(2, 1085, y - 510)
    s.rect(METAL[3], 895, y - 700, 1785, y - 320)
    s.via(3, 1585, y - 510)
    s.rect(NWELL, 870, y - 900, W - 870, y)
    s.rect(PSD, 870, y - 330, W - 870, y)


# precharge: VDD stacks and the PRE_B via, off BL, BLB and VDDC; the PRE_B via 335 from BLB
X_PRE_VDD, X_PRE_B = 1085, 2055


def precharge(s, y0, y_tie):
    """XMP0 (BL), XMEQ and XMP1 (BLB) in one strip, gates joined at both sides. Returns the strip.

    y_tie: the centre of the VDD bar of the NWell tie under it (the upper tap row)."""
    st = Strip(s, W // 2, y0, [("c", "VDD", 600), ("g", "PRE_B", 130, 600), ("c", "BL", 600),
                               ("g", "PRE_B", 130, 400), ("c", "BLB", 600), ("g", "PRE_B", 130, 600),
                               ("c", "VDD", 600)])
    # VDD: the lower row on Metal1 down to the NWell tie's bar, the upper one by a stack off the centre
    # line (which VDDC passes on Metal2) and Metal3 to the strap
    st.bar_to(0, X_PRE_VDD)
    s.rect(METAL[1], X_PRE_VDD - 145, y_tie, X_PRE_VDD + 15, st.row(0)["y"])
    y = st.row(3)["y"]
    st.bar_to(3, X_PRE_VDD)
    stack(s, X_PRE_VDD, y, 1, 3)
    s.rect(METAL[3], X_PRE_VDD - 145, y - 100, W // 2 + 145, y + 100)
    s.via(3, W // 2, y)
    st.bar_to(1, X_BL)
    s.via(1, X_BL, st.row(1)["y"])
    st.bar_to(2, W - X_BL)
    s.via(1, W - X_BL, st.row(2)["y"])
    # PRE_B reaches BL and BLB alike, as PRE_B's edge must not split them: the gates are joined at both sides,
    # each joint with a pad beside the row of the far bitline (the one at the right contacted, 125 clear of
    # BLB), and the port line carries a Metal2 stub at each side 335 from the bitline's track (the one at the
    # right down to the contact)
    for g in st.gates:
        s.rect(GATPOLY, W - 2195, g["y0"], 2195, g["y1"])
    for x in (2065, W - 2195):
        s.rect(GATPOLY, x, st.gate(0)["y0"], x + 130, st.gate(2)["y1"])
    yp = st.row(1)["y"]
    x_pad = 2065 + 150
    poly_pad(s, x_pad, yp)
    s.box(GATPOLY, W - x_pad, st.row(2)["y"], 300, 300)
    s.rect(METAL[1], X_PRE_B - 145, yp - 105, x_pad, yp + 105)
    s.via(1, X_PRE_B, yp)
    for x in (X_PRE_B, W - X_PRE_B):
        s.rect(METAL[2], x - 100, yp - 360, x + 100, yp + 360)
        s.via(2, x, yp)
    s.rect(METAL[3], 0, yp - 100, W, yp + 100)
    label(s, 3, "PRE_B", W // 2 + 600, yp)
    s.rect(NWELL, 870, y0 - 500, W - 870, st.top + 310)
    s.rect(PSD, 975, y0 - 180, W - 975, st.top + 180)
    return st


def vss_rail(s, st, i):
    """Row i of strip st to VSS: its bar out to the left edge, a stack there, and a Metal3 rail
    across the column to both Metal4 VSS straps."""
    y = st.row(i)["y"]
    st.bar_to(i, 0)
    s.via(1, 0, y)
    s.rect(METAL[2], -260, y - 205, 100, y + 205)
    s.via(2, 0, y)
    s.rect(METAL[3], -195, y - 100, W + 195, y + 100)
    s.via(3, 0, y)
    s.via(3, W, y)


X_DB, X_D = 1170, W - 1170           # Metal2 tracks of the write driver's DB and D, 390 from BL and BLB


def collapse_pair(s, y0):
    """Header, keeper, collapse switch and diode floor, above the precharge from y0 up.

    They touch VDDC but neither bitline, so they sit above the precharge and the
    bitlines' run below the array holds only the devices that are on them. VDDC
    comes up from the array on Metal2 along the centre line. Returns (WP, WA)."""
    # WP: header XMHD (w 1.2) and keeper XMKP (w 0.2, l 0.4) in the precharge's NWell
    wp = Strip(s, W // 2, y0, [("c", "VDD", 1200), ("g", "COLLAPSE", 130, 1200), ("c", "VDDC", 1200),
                               ("g", "VSS", 400, 200), ("c", "VDD", 300)])
    s.via(1, W // 2, wp.row(1)["y"])                     # VDDC
    wp.pad(0, W)                                         # COLLAPSE, to the track at the right edge
    s.via(1, W, wp.gate(0)["y"])
    wp.pad(1, 1225, (160, 260))                          # keeper gate to VSS at the left edge
    gy = wp.gate(1)["y"]
    s.rect(METAL[1], -145, gy - 105, 1225, gy + 105)
    edge_stack(s, 0, gy)
    wp.bar_to(0, 2400)                                   # the two VDD rows joined at the right
    wp.bar_to(2, 2400)
    s.rect(METAL[1], 2320, wp.row(0)["y"] - BAR_HALF, 2480, wp.row(2)["y"] + BAR_HALF)
    yv = wp.row(2)["y"]                                  # and up to the VDD strap
    stack(s, 2400, yv, 1, 3)
    s.rect(METAL[3], W // 2 - 145, yv - 100, 2400 + 145, yv + 100)
    s.via(3, W // 2, yv)
    s.rect(NWELL, 675, y0 - 310, W - 675, wp.top + 310)
    s.rect(PSD, 685, y0 - 180, W - 685, wp.top + 180)

    # WA: collapse switch XMCS and diode floor XMFL, two fingers of 1.5 each
    wa = Strip(s, W // 2, wp.top + 310 + 310,
               [("c", "VSS", 1500), ("g", "COLLAPSE", 130, 1500), ("c", "FLOOR", 1500), ("g", "VDDC", 130, 1500),
                ("c", "VDDC", 1500), ("g", "VDDC", 130, 1500), ("c", "FLOOR", 1500), ("g", "COLLAPSE", 130, 1500),
                ("c", "VSS", 1500)])
    s.via(1, W // 2, wa.row(2)["y"])
    s.rect(METAL[2], W // 2 - 100, wp.row(1)["y"] - 145, W // 2 + 100, wa.row(2)["y"] + 145)   # VDDC
    wa.pad(1, 575)                                       # diode gates to VDDC at the left
    wa.pad(2, 575)
    s.rect(METAL[1], 495, wa.gate(1)["y"], 655, wa.gate(2)["y"])
    wa.bar_to(2, 575)
    wa.pad(0, 2650)                                      # switch gates: COLLAPSE at the right
    wa.pad(3, 2650)
    s.rect(METAL[1], 2570, wa.gate(0)["y"], 2730, wa.gate(3)["y"])
    g0 = wa.gate(0)["y"]
    s.rect(METAL[1], 2650, g0 - 150, W + 150, g0 + 150)
    s.via(1, W, g0)
    yc = wa.row(1)["y"]
    s.rect(METAL[2], W - 100, wp.gate(0)["y"] - 145, W + 100, yc + 145)
    s.via(2, W, yc)
    s.rect(METAL[3], -145, yc - 100, W + 145, yc + 100)
    label(s, 3, "COLLAPSE", W // 2, yc)
    for i in (1, 3):                                     # FLOOR
        wa.bar_to(i, 2170)
        s.via(1, 2170, wa.row(i)["y"])
    s.rect(METAL[2], 2070, wa.row(1)["y"] - 145, 2270, wa.row(3)["y"] + 145)
    for i in (0, 4):
        vss_rail(s, wa, i)
    return wp, wa


def bitline_driver(s, y0):
    """The write driver's bitline pull-downs (BL row next to the precharge) and the write enable above them,
    from y0 up. Returns the strips (WB, WC)."""
    # WB: bitline pull-downs XMBL (gate DB) and XMBLB (gate D), sharing TAIL
    wb = Strip(s, W // 2, y0,
               [("c", "BL", 1000), ("g", "DB", 130, 1000, 180), ("c", "TAIL", 1000), ("g", "D", 130, 1000, 180),
                ("c", "BLB", 1000)])
    via_bar(s, wb, 0, X_BL)
    via_bar(s, wb, 2, W - X_BL)
    s.via(1, W // 2, wb.row(1)["y"])
    for i, xp, xv in ((0, 825, X_DB), (1, W - 825, X_D)):     # gates padded beside the strip, vias on the tracks
        wb.pad(i, xp)
        gy = wb.gate(i)["y"]
        s.rect(METAL[1], min(xp, xv) - 145, gy - 105, max(xp, xv) + 145, gy + 105)
        s.via(1, xv, gy)

    # WC: write enable XMWE, two fingers of 0.8
    wc = Strip(s, W // 2, wb.top + 210,
               [("c", "VSS", 800), ("g", "WE", 130, 800), ("c", "TAIL", 800), ("g", "WE", 130, 800),
                ("c", "VSS", 800)])
    s.via(1, W // 2, wc.row(1)["y"])
    s.rect(METAL[2], W // 2 - 100, wb.row(1)["y"] - 145, W // 2 + 100, wc.row(1)["y"] + 145)
    for i in (0, 2):
        vss_rail(s, wc, i)
    wc.pad(0, 2245)
    wc.pad(1, 2245)
    s.rect(METAL[1], 2165, wc.gate(0)["y"], 2325, wc.gate(1)["y"])
    y = wc.row(1)["y"]
    s.rect(METAL[1], 2165, y - BAR_HALF, W + 145, y + BAR_HALF)
    s.via(1, W, y)
    s.rect(METAL[2], W - 100, y - 205, W + 260, y + 205)
    s.via(2, W, y)
    s.rect(METAL[3], -145, y - 100, W + 145, y + 100)
    label(s, 3, "WE", W // 2, y)
    return wb, wc


# Metal4 tracks beside the supply straps (VSS at the edges, VDD in the centre). D runs at M4_D from its pin at
# the bottom straight up past the step band and the array to the write driver; DB at M4_DB, its mirror, from
# the sense amplifier's D inverter up to the step band. Q runs at M4_Q. VDDC hops past the write driver at
# X_VDDC_M4, above the array, where DB's track is free.
M4_D, M4_DB, M4_Q = 1075, W - 1075, W - 510
X_VDDC_M4 = W - 1075
# The step band under the lower tap row (y = 0 at the array's bottom edge): the PMOS strip's and the NMOS strip's
# centre lines, then the skew devices' top. The PMOS strip sits low enough for its Metal1 VDD bus and the D
# and DB pads above it; the NMOS strip is 310 below the band's NWell; the skew devices 70 below the step
# gates' poly ends.
Y_STEP_P, Y_STEP_N = -2025, -3195
Y_SKEW_TOP = -3850


def edge_stack(s, x, y, m3=None):
    """Via1 to Via3 at a column edge (x = 0 or W): Metal2 pad reaching outwards, Metal3 pad or the given rail."""
    s.via(1, x, y)
    s.rect(METAL[2], x - 260 if x == 0 else x - 100, y - 205, x + 100 if x == 0 else x + 260, y + 205)
    s.via(2, x, y)
    if m3 is None:
        s.box(METAL[3], x, y, 390, 390)
    s.via(3, x, y)


def write_inverter(s, ytop):
    """XMIN and XMIP of the write driver: D to DB, one poly over both strips, pad between them."""
    y0 = ytop - 2230
    n = Strip(s, 1050, y0, [("c", "VSS", 300), ("g", "D", 130, 300, 180), ("c", "DB", 300)])
    p = Strip(s, 2070, y0, [("c", "VDD", 500), ("g", "D", 130, 500, 180), ("c", "DB", 500)])
    g = n.gate(0)
    s.rect(GATPOLY, g["x1"] + 180, g["y0"], p.gate(0)["x0"] - 180, g["y1"])
    poly_pad(s, 1510, g["y"], (300, 210))
    s.rect(METAL[1], 1360, g["y"] - 105, X_D + 145, g["y"] + 105)      # to the D track
    s.via(1, X_D, g["y"])
    # DB: both drains, and the track up to XMBL's gate
    r = n.row(1)["y"]
    s.rect(METAL[1], X_DB - 145, r - BAR_HALF, p.row(1)["xs"][-1] + BAR_END, r + BAR_HALF)
    s.via(1, X_DB, r)
    # VSS at the left edge, VDD to the centre strap
    r0 = n.row(0)["y"]
    n.bar_to(0, 0)
    edge_stack(s, 0, r0)
    p.bar_to(0, W // 2)
    s.box(METAL[1], W // 2, r0, 300, 300)
    stack(s, W // 2, r0, 1, 4, pad2=(200, 720))      # narrow on Metal2: the DB and D tracks pass 215 away
    # NWell with its own tie above the PMOS
    yt = p.top + 210
    s.rect(ACTIV, 1820, yt, 2320, yt + 300)
    s.contact(2070, yt + 150)
    s.rect(METAL[1], 1440, yt + 45, 2215, yt + 255)
    s.box(METAL[1], W // 2, yt + 150, 300, 300)
    stack(s, W // 2, yt + 150, 1, 4, pad2=(200, 720))
    s.rect(NWELL, 1510, y0 - 310, 2630, yt + 300 + 240)
    s.rect(PSD, 1520, y0 - 180, 2620, p.top + 180)
    return n, p


def skew_row(s, ytop):
    """XMSK0 on BL and XMSK1 on BLB, SKEW_W wide, mirrored about the column's centre line, 50 from the edges."""
    assert SKEW_W % 10 == 0 and 300 <= SKEW_W <= 900, SKEW_W
    out = []
    # one contact a side, under the bitline's via where the device reaches it: it carries no current
    xc_l = min(max(X_BL, 50 + 150), 50 + SKEW_W - 150)
    # the gate's pad 70 beyond the Activ (Gat.d) and 180 beyond the row bars (M1.b), so the gate sits at
    # the tightest spacing to its rows and the drains stay short
    xpad = max(50 + SKEW_W + 220, max(xc_l, X_BL) + 145 + 180 + 150)
    for xe, align, xp, step, bl, xbl, xc in ((50, "l", xpad, "STEP0", "BL", X_BL, xc_l),
                                              (W - 50, "r", W - xpad, "STEP1", "BLB", W - X_BL, W - xc_l)):
        items = [("c", bl, SKEW_W, [xc]), ("g", step, 130, SKEW_W), ("c", bl, SKEW_W, [xc])]
        st = strip_at_top(s, xe, ytop, items, align)
        for i in (0, 1):
            via_bar(s, st, i, xbl)
            y = st.row(i)["y"]                        # a bar of Metal1's minimum area (M1.d)
            x_in = max(xc, xbl) + 145 if align == "l" else min(xc, xbl) - 145
            s.rect(METAL[1], x_in, y - BAR_HALF, x_in - 435 if align == "l" else x_in + 435, y + BAR_HALF)
        st.pad(0, xp)                             # its Metal1 pad meets the step NAND's output (step_band)
        st.xpad = xp
        out.append(st)
    return out


def hstrip(s, x0, yc, items):
    """A Strip laid across the column: its rows and gates run along it, left to right from x0, centred on yc.
    In the returned Strip a row's or gate's "y" (and "y0", "y1") is its x."""
    tmp = Shapes()
    st = Strip(tmp, yc, x0, items)
    s.rects += [(layer, b0, a0, b1, a1) for layer, a0, b0, a1, b1 in tmp.rects]
    return st


def step_band(s, sk0, sk1):
    """The two step NANDs between the lower tap row and the skew devices, mirrored about the column's centre line.

    One PMOS strip across the column (VDD, D, STEP0, SKEW, VDD, SKEW, STEP1, DB, VDD) over one NMOS strip
    (STEP0, D, MS0, SKEW, VSS, SKEW, MS1, DB, STEP1) with the gates on common poly lines, so that each step
    node is a short Metal1 path from its PMOS row to its NMOS row and on to its skew device's gate pad
    below. D and DB come down from their Metal4 tracks to pads above the PMOS strip; SKEW is padded between
    the strips, at the centre, on its port line. The PMOS strip's VDD rows join on a Metal1 bus above it
    and go up to the lower tap row's NWell tie; its NWell is that row's.
    """
    wp, wn = 300, 800                                     # XMS0A/B and XMS1A/B, XMS0C/D and XMS1C/D
    p = hstrip(s, 415, Y_STEP_P, [("c", "VDD", wp), ("g", "D", 130, wp), ("c", "STEP0", wp), ("g", "SKEW", 130, wp),
                                  ("c", "VDD", wp), ("g", "SKEW", 130, wp), ("c", "STEP1", wp), ("g", "DB", 130, wp),
                                  ("c", "VDD", wp)])
    n = hstrip(s, 415, Y_STEP_N, [("c", "STEP0", wn), ("g", "D", 130, wn), ("c", None, wn), ("g", "SKEW", 130, wn),
                                  ("c", "VSS", wn), ("g", "SKEW", 130, wn), ("c", None, wn), ("g", "DB", 130, wn),
                                  ("c", "STEP1", wn)])
    assert [g["y"] for g in p.gates] == [g["y"] for g in n.gates]
    ptop, pbot = Y_STEP_P + wp // 2, Y_STEP_P - wp // 2
    ntop, nbot = Y_STEP_N + wn // 2, Y_STEP_N - wn // 2
    for g in p.gates:                                     # the common poly lines through the gap
        s.rect(GATPOLY, g["y0"], ntop + 180, g["y1"], pbot - 180)
    # SKEW: the two inner lines joined at the centre, padded on the port line
    y_s = Y_STEP_P - 145 - 180 - 150                      # its Metal1 pad 180 below the PMOS centre row's bar
    g1, g2 = p.gate(1), p.gate(2)
    s.rect(GATPOLY, g1["y0"], y_s - 150, g2["y1"], y_s + 150)     # as tall as the pad: no notch
    poly_pad(s, W // 2, y_s)
    s.via(1, W // 2, y_s)
    s.box(METAL[2], W // 2, y_s, 380, 380)
    s.via(2, W // 2, y_s)
    s.rect(METAL[3], -145, y_s - 100, W + 145, y_s + 100)
    label(s, 3, "SKEW", W // 2, y_s)
    # D and DB: pads above the PMOS strip on the outer lines, Metal1 to a stack on their Metal4 tracks
    y_d = Y_STEP_P + 460
    for g, x4 in ((p.gate(0), M4_D), (p.gate(3), M4_DB)):
        x = g["y"]
        s.rect(GATPOLY, g["y0"], ptop, g["y1"], y_d)
        s.box(GATPOLY, x, y_d, 300, 300)
        s.contact(x, y_d)
        s.rect(METAL[1], min(x - 80, x4 - 145), y_d - 130, max(x + 80, x4 + 145), y_d + 130)
        stack(s, x4, y_d, 1, 4, pad2=(300, 480))         # its Metal2 pad 245 from the bitline's
    # VDD: the outer rows up beside the D and DB pads, a bus over them, the centre row up to the tap row's tie
    y_bus = -1150                                         # 180 below the tap row's substrate tie bars
    for r in (p.row(0), p.row(4)):
        x = r["y"]
        x0, x1 = (x - 165, x - 5) if x < W // 2 else (x + 5, x + 165)
        s.rect(METAL[1], x0, Y_STEP_P, x1, y_bus)
    s.rect(METAL[1], p.row(0)["y"] - 165, y_bus - 105, p.row(4)["y"] + 165, y_bus + 105)
    s.rect(METAL[1], W // 2 - 105, Y_STEP_P, W // 2 + 105, -510)
    s.rect(NWELL, 870, ptop + 310, W - 870, -900)
    s.rect(NWELL, 415 - 310, pbot - 310, W - 415 + 310, ptop + 310)
    s.rect(PSD, 415 - 180, pbot - 300, W - 415 + 180, ptop + 300)          # pSD.i: 0.3 beyond the gates
    # VSS: the NMOS strip's centre row onto a Metal3 rail to both edge straps
    center_stack(s, Y_STEP_N, False, m1=False, m2=(380, 380))
    # STEP0 and STEP1: PMOS row down to the gap, across to the NMOS row, down to the skew device's gate pad
    y_t, y_j = y_s, nbot + 95
    for rp, rn, sk, sign in ((p.row(1), n.row(0), sk0, 1), (p.row(3), n.row(4), sk1, -1)):
        xp, xn, xk = rp["y"], rn["y"], sk.xpad
        s.rect(METAL[1], xp - 105, y_t - 105, xp + 105, Y_STEP_P)
        s.rect(METAL[1], min(xn, xp) - 105, y_t - 105, max(xn, xp) + 105, y_t + 105)
        s.rect(METAL[1], xn - 105, y_j - 105, xn + 105, y_t)
        s.rect(METAL[1], min(xn, xk) - 105 if sign > 0 else xk - 150, y_j - 105,
               xk + 150 if sign > 0 else max(xn, xk) + 105, y_j + 105)
        s.rect(METAL[1], xk - 150, sk.gate(0)["y"], xk + 150, y_j)
    return p, n


def input_pair(s, ytop):
    """XMT, then XMI0 (A, gate BL) and XMI1 (B, gate BLB) as AABBBBAA with a dummy at each end.

    XMT sits upside down (its drain row at the strip's end) so that its source row is the bottom dummy's
    outer row. Each dummy has its gate and outer row on VSS: its source and drain are different nets, so
    Magic gives it the shared TAIL row's diffusion and not TAIL's whole Metal1 as a junction (which it does
    for a device with source and drain on one net). The dummies are devices of the schematic.
    """
    A, B = ("g", "BL", 200, 1500), ("g", "BLB", 200, 1500)
    dummy, t = ("g", "VSS", 200, 1500), ("c", "TAIL", 1500)
    d0, d1, v = ("c", "DRAIN0", 1500), ("c", "DRAIN1", 1500), ("c", "VSS", 1500)
    items = [t, ("g", "SAE", 130, 1500, 180), v, dummy, t, A, d0, A, t, B, d1, B, t, B, d1, B, t,
             A, d0, A, t, dummy, v]
    height = Strip(Shapes(), W // 2, 0, items).top
    st = Strip(s, W // 2, ytop - height, items)
    for i, r in enumerate(st.rows):
        x = {"TAIL": W // 2, "DRAIN0": 1175, "DRAIN1": W - 1175}.get(r["net"])
        if x is not None:
            s.via(1, x, r["y"])
    # Input gates: the two fingers round a drain row share one pad, poly joining them beside the strip.
    # Each side is contacted to its bitline once, at the level of the top pair (BL's); its pairs reach that
    # contact by a poly runner beside the strip, so both bitlines' Metal2 ends there and does not run on past
    # the DRAIN and TAIL tracks.
    pads = {"BL": [], "BLB": []}
    for i, g in enumerate(st.gates):
        if g["net"] in pads and not st.row(i)["net"].startswith("DRAIN"):
            g2, r = st.gate(i + 1), st.row(i + 1)
            assert g2["net"] == g["net"] and r["net"].startswith("DRAIN")
            pads[g["net"]].append((g, g2, r))
    for net, pairs in pads.items():
        x, sign = (X_BL, -1) if net == "BL" else (W - X_BL, 1)
        for g, g2, r in pairs:
            for gg in (g, g2):
                x0, x1 = sorted((x + sign * 105, gg["x0"] - 180 if sign < 0 else gg["x1"] + 180))
                s.rect(GATPOLY, x0, gg["y0"], x1, gg["y1"])
            s.rect(GATPOLY, x - 150, g["y1"], x + 150, g2["y0"])       # the pad fills the gap: no notch
        top = max(pairs, key=lambda p: p[2]["y"])[2]["y"]
        low = min(pairs, key=lambda p: p[2]["y"])[2]["y"]
        # Each bitline's contact sits beyond its runner on a pad 180 clear of the other side's gate ends, at the
        # level of BL's top pair (BLB's pairs lie inside BL's, so its runner goes on up to that level), and
        # reaches its track by a short Metal2 jog: both bitlines end at one depth, pass the same rows and have
        # their contacts alike. The jogs are on Metal2, not Metal1, since Magic gives each skew device its
        # bitline's Metal1 as a junction.
        y_pad = max(r["y"] for _, _, r in pads["BL"])
        xp = x + sign * 255
        poly_pad(s, xp, y_pad)
        s.via(1, xp, y_pad)
        s.rect(METAL[2], min(x - 100, xp - 145), y_pad - 100, max(x + 100, xp + 145), y_pad + 100)
        if net == "BL":
            # The array's two edge boundaries hold BLB contacts, so BLB has one cell bitline pad of Metal1 more
            # than BL (nine against eight). Magic gives each skew device its bitline's Metal1 area and perimeter
            # as a junction, so BL's pad carries a Metal1 tail down beside its runner with the area and the
            # added perimeter of one cell pad (0.109 um2, 1.36 um)
            s.rect(METAL[1], xp - 150, y_pad - 150 - BL_TAIL, xp + 10, y_pad - 150)
        top = y_pad
        st.pad_y = top
        if low < top:                                 # the runner, 180 from the other side's gate ends
            s.rect(GATPOLY, x + sign * 105, low, x + sign * 305, top)
    for i, g in enumerate(st.gates):
        if g["net"] in pads:
            continue
        elif g["net"] == "VSS":                       # dummy: gate to its outer VSS row, at both sides alike
            outer = i + 1 if i == len(st.gates) - 1 else i
            ro = st.row(outer)["y"]
            for x in (410, W - 410):
                st.pad(i, x)
                st.bar_to(outer, x)
                s.rect(METAL[1], x - 150, min(ro, g["y"]), x + 150, max(ro, g["y"]))
    # tail switch XMT: SAE from the left edge, VSS (its source, the bottom dummy's outer row) to the right edge
    g = st.gate(0)
    st.pad(0, 0)
    s.via(1, 0, g["y"])
    s.rect(METAL[2], -260, g["y"] - 205, 100, g["y"] + 205)      # its pad mirrors the VSS pads at the right edge
    s.via(2, 0, g["y"])
    s.rect(METAL[3], -145, g["y"] - 100, W + 145, g["y"] + 100)
    label(s, 3, "SAE", W // 2, g["y"])
    r0 = st.row(1)["y"]
    st.bar_to(1, W)
    edge_stack(s, W, r0, m3=True)
    s.rect(METAL[3], -195, r0 - 100, W + 195, r0 + 100)
    s.via(3, 0, r0)
    # the top dummy's VSS row: a stack at the centre (its Metal2 pad 245 above the TAIL track) onto a Metal3
    # rail to both VSS straps
    center_stack(s, st.row(len(st.rows) - 1)["y"], False, m2=(380, 380))
    # the DRAIN0 and DRAIN1 tracks both span every drain row of the pair (DRAIN0's rows are the outer ones), so
    # that each passes the same rows and runs as far beside the TAIL track
    span = {net: [r["y"] for r in st.rows if r["net"] in nets] for net, nets in
            (("TAIL", ("TAIL",)), ("DRAIN", ("DRAIN0", "DRAIN1")))}
    for x, net in ((W // 2, "TAIL"), (1175, "DRAIN"), (W - 1175, "DRAIN")):
        s.rect(METAL[2], x - 100, min(span[net]) - 145, x + 100, max(span[net]) + 145)
    return st


X_OUT1, X_OUT0 = 700, W - 700         # Metal2 tracks of OUT1 and OUT0 through MN, MP and the latch
X_QL, X_QLB = 285, W - 285            # Metal2 tracks of ql and qlb in the latch
# Metal2 tracks of Q in the latch, one each side of the centre stacks, 275 from OUT0's and OUT1's: Q moves while
# the latch settles, so it sits alike beside both outputs
X_Q, X_Q2 = W - 1175, 1175


def strip_at_top(s, xc, ytop, items, align="c"):
    """A Strip whose top edge is at ytop."""
    return Strip(s, xc, ytop - Strip(Shapes(), xc, 0, items, align).top, items, align)


def via_bar(s, st, i, x):
    """Row i's bar stretched to x, with a Via1 there."""
    st.bar_to(i, x)
    s.via(1, x, st.row(i)["y"])


def pad_via(s, st, i, x, m1=(300, 300)):
    """Gate i padded at x, with a Via1 there."""
    st.pad(i, x, m1)
    s.via(1, x, st.gate(i)["y"])


def net_of(st):
    return st.row(0)["net"]


def center_stack(s, y, vdd, m1=True, m2=(200, 720)):
    """Row bar at the centre to Metal3: a VDD row on to the Metal4 strap, a VSS row onto a Metal3 rail
    across the column to both VSS straps. `m1` adds the Metal1 landing; `m2` is the Metal2 pad's size."""
    if m1:
        s.box(METAL[1], W // 2, y, 300, 300)
    s.via(1, W // 2, y)
    s.box(METAL[2], W // 2, y, *m2)
    s.via(2, W // 2, y)
    if vdd:
        s.box(METAL[3], W // 2, y, 380, 380)
        s.via(3, W // 2, y)
    else:
        s.rect(METAL[3], -195, y - 100, W + 195, y + 100)
        s.via(3, 0, y)
        s.via(3, W, y)


def vdd_spine(s, st):
    """Every VDD row of a PMOS strip to the Metal4 VDD strap, through one Metal2 and Metal3 bar along the centre."""
    ys = [r["y"] for r in st.rows if r["net"] == "VDD"]
    for y in ys:
        s.box(METAL[1], W // 2, y, 300, 300)
        s.via(1, W // 2, y)
        s.via(2, W // 2, y)
        s.via(3, W // 2, y)
    for m in (2, 3):
        s.rect(METAL[m], W // 2 - 100, min(ys) - 145, W // 2 + 100, max(ys) + 145)
    return min(ys) - 145, max(ys) + 145


def ptap_row(s, ytop):
    """A substrate tie across the column under ytop, tied to VSS at the centre and by a Metal3 rail to both edges.
    Returns its bottom."""
    y = ytop - 30 - 150
    s.rect(ACTIV, 300, y - 150, W - 300, y + 150)
    s.rect(PSD, 270, y - 180, W - 270, y + 180)
    xs = list(range(470, W - 300 - 70 - 80 + 1, 340))
    for x in xs:
        s.contact(x, y)
    s.rect(METAL[1], xs[0] - BAR_END, y - BAR_HALF, W + 145, y + BAR_HALF)
    edge_stack(s, W, y, m3=True)
    s.rect(METAL[3], -195, y - 100, W + 195, y + 100)
    s.via(3, 0, y)
    return y - 180


def ntap_row(s, ytop, x0=300, x1=W - 300):
    """An NWell tie row under ytop, tied to VDD at the centre. Returns its bottom."""
    y = ytop - 150
    s.rect(ACTIV, x0, y - 150, x1, y + 150)
    xs = list(range((x0 + x1) // 2 - ((x1 - x0 - 300) // 340) * 170, (x1 + x0) // 2 + ((x1 - x0 - 300) // 340) * 170 + 1, 340))
    for x in xs:
        s.contact(x, y)
    s.rect(METAL[1], xs[0] - BAR_END, y - BAR_HALF, xs[-1] + BAR_END, y + BAR_HALF)
    center_stack(s, y, True)
    return y - 150


def m2_track(s, x, y0, y1):
    """A Metal2 track at x joining every Via1 centred on x between y0 and y1."""
    ys = [(r[2] + r[4]) // 2 for r in s.rects if r[0] == VIA[1] and (r[1] + r[3]) // 2 == x and y0 <= (r[2] + r[4]) // 2 <= y1]
    assert ys, f"no via on the track at {x}"
    s.rect(METAL[2], x - 100, min(ys) - 145, x + 100, max(ys) + 145)
    return min(ys), max(ys)


def cross_pair(s, ytop):
    """XMN0 (A: drain OUT0, gate OUT1, source DRAIN0) and XMN1 (B) as A, B, B, A in one strip.

    Each letter is two fingers round their drain row, between two dummies whose gates and outer rows are
    on VSS, and neighbouring groups share that VSS row. So every finger has its twin on one side and a
    dummy on the other, and DRAIN0 and DRAIN1 (and OUT0 and OUT1) hold the same diffusion: four inner
    source rows and two drain rows each. The dummies' source and drain are different nets, so Magic gives
    each one its share of the source row, not the net's Metal1 as a junction. They are devices of the
    schematic (DRAIN0 or DRAIN1 to VSS, four a side).
    """
    A, B = ("g", "OUT1", 300, 1000), ("g", "OUT0", 300, 1000)
    s0, s1, o0, o1 = ("c", "DRAIN0", 1000), ("c", "DRAIN1", 1000), ("c", "OUT0", 1000), ("c", "OUT1", 1000)
    v, dummy = ("c", "VSS", 1000), ("g", "VSS", 300, 1000)
    group = {"A": [dummy, s0, A, o0, A, s0, dummy, v], "B": [dummy, s1, B, o1, B, s1, dummy, v]}
    items = [v] + group["A"] + group["B"] + group["B"] + group["A"]
    st = strip_at_top(s, W // 2, ytop, items)
    for i, r in enumerate(st.rows):
        if r["net"] == "VSS":
            st.bar_to(i, 400)
            st.bar_to(i, W - 400)
            center_stack(s, r["y"], False)
        else:
            via_bar(s, st, i, {"DRAIN0": 1175, "DRAIN1": W - 1175, "OUT0": X_OUT0, "OUT1": X_OUT1}[r["net"]])
    for i, g in enumerate(st.gates):
        if g["net"] == "OUT1":
            pad_via(s, st, i, X_OUT1)
        elif g["net"] == "OUT0":
            pad_via(s, st, i, X_OUT0)
        else:                                       # dummy: gate to its VSS row, at both sides alike
            ro = st.row(i if st.row(i)["net"] == "VSS" else i + 1)["y"]
            for x in (400, W - 400):
                st.pad(i, x)
                s.rect(METAL[1], x - 150, min(ro, g["y"]), x + 150, max(ro, g["y"]))
    return [st]


def pmos_band(s, ytop):
    """XMR0..XMR3 on one SAE gate, then XMP0 (A) and XMP1 (B) as AABBBBAA with shorted dummies, in one NWell."""
    mr = []
    for x0, w, net in ((200, 500, "OUT1"), (965, 400, "DRAIN0"), (1805, 400, "DRAIN1"), (W - 700, 500, "OUT0")):
        mr.append(strip_at_top(s, x0, ytop, [("c", net, w), ("g", "SAE", 130, w, 230), ("c", "VDD", w)], "l"))
    for st in mr:
        x = {"OUT1": X_OUT1, "DRAIN0": 1175, "DRAIN1": W - 1175, "OUT0": X_OUT0}[st.row(0)["net"]]
        r = st.row(0)
        if net_of(st) == "OUT1":
            s.rect(METAL[1], r["xs"][0] - 150, r["y"] - 150, x + 105, r["y"] + 150)
        elif net_of(st) == "OUT0":
            s.rect(METAL[1], x - 105, r["y"] - 150, r["xs"][-1] + 150, r["y"] + 150)
        else:
            s.box(METAL[1], x, r["y"], 300, 300)
        s.via(1, x, r["y"])
    g = mr[0].gate(0)
    s.rect(GATPOLY, mr[0].gate(0)["x0"] - 180, g["y0"], mr[-1].gate(0)["x1"] + 180, g["y1"])
    poly_pad(s, W // 2, g["y"])
    s.via(1, W // 2, g["y"])
    s.rect(METAL[2], W // 2 - 100, g["y"] - 145, W // 2 + 100, g["y"] + 575)
    s.via(2, W // 2, g["y"])
    # SAE's stub on Metal3 across the whole column, so that it crosses OUT1 and DRAIN0 as it crosses DRAIN1 and
    # OUT0. The edge tracks both start above the reset devices' VDD stack, so the stub climbs the left edge on
    # Metal3 to the left track's foot, 210 short of the cross-coupled NMOS's lowest VSS rail, and joins it there.
    s.rect(METAL[3], -145, g["y"] - 100, W + 145, g["y"] + 100)
    yj = ytop + 150 + 620 - 100 - 210 - 145
    s.rect(METAL[3], -100, g["y"] - 100, 100, yj + 145)
    s.via(2, 0, yj)
    # VDD: out to a stack at the right edge, 410 from OUT0's track (a neighbour's mirror image meets it there)
    yv = mr[0].row(1)["y"]
    s.rect(METAL[1], mr[0].row(1)["xs"][0] - BAR_END, yv - BAR_HALF, W + 145, yv + BAR_HALF)
    s.via(1, W, yv)
    s.rect(METAL[2], W - 190, yv - 280, W + 190, yv + 100)
    s.via(2, W, yv)
    s.rect(METAL[3], W // 2 - 190, yv - 100, W + 145, yv + 100)
    s.via(3, W // 2, yv)
    # XMP0 / XMP1
    A, B = ("g", "OUT1", 130, 375), ("g", "OUT0", 130, 375)
    v, o0, o1, dummy = ("c", "VDD", 375), ("c", "OUT0", 375), ("c", "OUT1", 375), ("g", "VDD", 130, 375)
    items = [v, dummy, v, A, o0, A, v, B, o1, B, v, B, o1, B, v, A, o0, A, v, dummy, v]
    mp = strip_at_top(s, 1400, min(st.bottom for st in mr) - 210, items, "l")
    mp.spine = vdd_spine(s, mp)
    mp.sae_via = yj
    for i, r in enumerate(mp.rows):
        if r["net"] != "VDD":
            via_bar(s, mp, i, X_OUT0 if r["net"] == "OUT0" else X_OUT1)
    for i, g in enumerate(mp.gates):
        if g["net"] == "VDD":                      # dummy: gate to its outer VDD row, at both sides alike
            outer = i + 1 if i == len(mp.gates) - 1 else i
            ro = mp.row(outer)["y"]
            for x in (400, W - 400):
                mp.pad(i, x)
                mp.bar_to(outer, x)
                s.rect(METAL[1], x - 150, min(ro, g["y"]), x + 150, max(ro, g["y"]))
        else:
            pad_via(s, mp, i, X_OUT1 if g["net"] == "OUT1" else X_OUT0)
    return mr, mp


def latch(s, ytop):
    """NAND set-reset latch and the Q driver: the PMOS strip (XMA1, XMA0, XMB0, XMB1, then XMQP) over the
    NMOS strip (XMA2, XMA3, XMB3, XMB2) and XMQN. Gates reach Metal2 tracks beside the strips."""
    p = strip_at_top(s, W // 2, ytop, [
        ("c", "Q", 1200), ("g", "qlb", 130, 1200, 180), ("c", "VDD", 1200), ("g", "ql", 130, 500, 180),
        ("c", "qlb", 600), ("g", "OUT1", 130, 600, 180), ("c", "VDD", 600), ("g", "OUT0", 130, 600, 180),
        ("c", "ql", 600), ("g", "qlb", 130, 500, 180), ("c", "VDD", 500)])
    yt = ntap_row(s, p.bottom - 210)
    n = strip_at_top(s, W // 2, yt - 240 - 310, [
        ("c", "qlb", 1000), ("g", "ql", 130, 1000, 180), ("c", None, 1000), ("g", "OUT1", 130, 1000, 180),
        ("c", "VSS", 1000), ("g", "OUT0", 130, 1000, 180), ("c", None, 1000), ("g", "qlb", 130, 1000, 180),
        ("c", "ql", 1000)])
    q = strip_at_top(s, W // 2, n.bottom - 210, [("c", "Q", 600), ("g", "qlb", 130, 600, 180), ("c", "VSS", 600)])
    p.spine = vdd_spine(s, p)
    wire_strips(s, (p, n, q), {"ql": X_QL, "qlb": X_QLB, "OUT0": X_OUT0, "OUT1": X_OUT1, "Q": X_Q})
    for st in (p, q):                                 # and Q's rows onto its second track
        via_bar(s, st, 0, X_Q2)
    return p, n, q, yt


def step_logic(s, ytop):
    """The sense amplifier's D inverter (XMDN, XMDP): the PMOS in its own NWell over the NMOS, the gate on a
    Metal2 track at the left (D), the drains on one at the right (DB)."""
    XD, XDB = 235, W - 650
    yt = ntap_row(s, ytop - 240, 1335, W - 1335)
    inv_p = strip_at_top(s, W // 2, yt - 210, [("c", "VDD", 300), ("g", "D", 130, 300, 180), ("c", "DB", 300)])
    inv_n = strip_at_top(s, W // 2, inv_p.bottom - 620, [("c", "VSS", 300), ("g", "D", 130, 200, 180), ("c", "DB", 300)])
    s.rect(NWELL, 1095, inv_p.bottom - 310, W - 1095, ytop)
    s.rect(PSD, 1135, inv_p.bottom - 180, W - 1135, inv_p.top + 180)
    s.box(METAL[1], W // 2, inv_p.row(0)["y"], 300, 300)                 # VDD: a stack to the strap, narrow on
    stack(s, W // 2, inv_p.row(0)["y"], 1, 4, pad=(200, 720))            # Metal3 beside D's line
    wire_strips(s, (inv_p, inv_n), {"D": XD, "DB": XDB})
    return inv_p, inv_n



def wire_strips(s, strips, track):
    """Each strip's gates and diffusion rows onto the Metal2 track of their net in `track`, and its VSS rows
    down the centre stack."""
    for st in strips:
        for i, g in enumerate(st.gates):
            pad_via(s, st, i, track[g["net"]])
        for i, r in enumerate(st.rows):
            if r["net"] in track:
                via_bar(s, st, i, track[r["net"]])
            elif r["net"] == "VSS":
                center_stack(s, r["y"], False)


LABELS = []


def label(s, metal, text, x, y):
    """A port label on metal, in the top cell."""
    LABELS.append((metal, text, x, y))
    s.box(PIN[metal], x, y, 100, 100)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "build" / "sram_column.gds")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("sram_column_bitcell")
    bitcell().into(cell)
    top = lib.new_cell("sram_column")
    ytop = 16 * H
    for row in range(16):
        # row 15 at the bottom in the drawn orientation, rows alternate mirrored
        y = (15 - row) * H
        if row % 2:
            top.add(gdstk.Reference(cell, (0, y / 1000)))
        else:
            top.add(gdstk.Reference(cell, (0, (y + H) / 1000), x_reflection=True))
    s = Shapes()
    for row in range(16):
        y = (15 - row) * H + 1130 if row % 2 else (16 - row) * H - 1130
        label(s, 3, f"WL{row}", 600, y)
    tap_row(s, 0)
    upper = Shapes()
    tap_row(upper, 0)
    s.add(upper.mirrored_y(ytop))
    # Above the array: precharge, the write driver's bitline part, its D inverter, then the collapse pair
    pre = precharge(s, ytop + 970, ytop + 510)
    wb, wc = bitline_driver(s, pre.top + 620)        # 310 beyond the precharge's NWell
    wn, wpi = write_inverter(s, wc.top + 620 + 2230)   # its bottom (ytop - 2230) 620 above WC: its NWell 310 off
    yt_inv = wpi.top + 210                           # the inverter's NWell tie row
    wp, wa = collapse_pair(s, yt_inv + 300 + 300)
    # D and DB tracks of the write driver
    s.rect(METAL[2], X_DB - 100, wb.gate(0)["y"] - 145, X_DB + 100, wn.row(1)["y"] + 145)
    s.rect(METAL[2], X_D - 100, wb.gate(1)["y"] - 145, X_D + 100, wn.row(1)["y"] + 145)
    # VDDC: Metal2 on the centre line from the array through the precharge, Metal4 at X_VDDC_M4 past the
    # write driver (whose TAIL and supply stacks hold the centre line), Metal2 again up to the header
    y_h, y_k = pre.top + 310, wp.row(1)["y"]
    s.rect(METAL[2], W // 2 - 100, ytop, W // 2 + 100, y_h + 145)
    for y in (y_h, y_k):
        s.via(2, W // 2, y)
        s.rect(METAL[3], W // 2 - 145, y - 100, X_VDDC_M4 + 145, y + 100)
        s.via(3, X_VDDC_M4, y)
    s.rect(METAL[4], X_VDDC_M4 - 100, y_h - 145, X_VDDC_M4 + 100, y_k + 145)
    # Below the array: the skew devices and the input pair, so the bitlines end a few um under the cells
    sk0, sk1 = skew_row(s, Y_SKEW_TOP)
    step_band(s, sk0, sk1)
    mi = input_pair(s, sk0.bottom - 210)
    yp = ptap_row(s, mi.bottom - 210)
    s.rect(METAL[2], W - 100, yp + 180 - 205, W + 260, mi.row(1)["y"])      # its stack and XMT's, one pad
    mn = cross_pair(s, yp - 30 - 180)
    mr, mp = pmos_band(s, mn[-1].bottom - 620)
    lp, ln, lq, ynt = latch(s, mp.bottom - 210)
    s.rect(NWELL, -110, ynt - 240, W + 110, mr[0].top + 310)
    for m in (2, 3):
        s.rect(METAL[m], W // 2 - 100, lp.spine[1], W // 2 + 100, mp.spine[0])
    s.rect(PSD, -100, lp.bottom - 180, W + 100, mr[0].top + 180)
    yp2 = ptap_row(s, lq.bottom - 210)
    ip, inn = step_logic(s, yp2 - 30 - 240 - 70)
    yp3 = ptap_row(s, inn.bottom - 210)
    # Metal2 tracks of the sense amplifier
    y_top, y_bot = mn[0].top, lq.bottom
    spans = [m2_track(s, x, y_bot, y_top) for x in (X_OUT1, X_OUT0)]
    for x in (X_OUT1, X_OUT0):                   # both tracks as long, over the same rows
        s.rect(METAL[2], x - 100, min(a for a, b in spans) - 145, x + 100, max(b for a, b in spans) + 145)
    m2_track(s, 1175, mr[1].bottom, mi.top)
    m2_track(s, W - 1175, mr[2].bottom, mi.top)
    spans = [m2_track(s, x, lq.bottom, lp.top) for x in (X_QL, X_QLB)]
    for x in (X_QL, X_QLB):                      # both as long: beside OUT1's and OUT0's tracks alike
        s.rect(METAL[2], x - 100, min(a for a, b in spans) - 145, x + 100, max(b for a, b in spans) + 145)
    yq = m2_track(s, X_Q, lq.bottom, lp.top)
    m2_track(s, X_Q2, lq.bottom, lp.top)
    for x in (235, W - 650):
        m2_track(s, x, inn.bottom, ip.top)
    # SAE along both edges, beside OUT1's track at the left and OUT0's at the right, each 500 away, both from
    # above the reset devices' VDD stack to below the substrate tie's VSS stack at the right edge. Each hangs from
    # SAE's port line by Metal3 across a gap between the cross-coupled NMOS's VSS rails and a short Metal4 stub
    # (clear of D at the left and DB at the right); the left one also joins the reset gates' stub at its foot.
    y0, y1 = mr[0].row(1)["y"] + 100 + 210, yp - 205 - 210
    y_c = yp - 1915
    for xe, x4, ylow in ((0, 570, mp.sae_via - 145), (W - SAE_TRIM, W - 570, y0)):
        s.rect(METAL[2], xe - 100, ylow, xe + 100, y1)
        s.via(2, xe, y_c)
        s.rect(METAL[3], min(xe, x4) - 145, y_c - 100, max(xe, x4) + 145, y_c + 100)
        s.via(3, x4, y_c)
        s.rect(METAL[4], x4 - 100, y_c - 145, x4 + 100, mi.gate(0)["y"] + 145)
        s.via(3, x4, mi.gate(0)["y"])
    y_hi, y_lo = wa.top + 400, yp3 - 400
    # D: from its pin at the bottom straight up on Metal4, past the D inverter, the step band and the array,
    # to the write driver
    y_wd = wn.row(1)["y"]
    s.via(3, M4_D, y_wd)
    s.rect(METAL[3], M4_D - 145, y_wd - 100, X_D + 145, y_wd + 100)
    s.via(2, X_D, y_wd)
    y_sl = ip.gate(0)["y"]
    s.via(2, 235, y_sl)
    s.rect(METAL[3], 235 - 145, y_sl - 150, M4_D + 145, y_sl + 150)
    s.via(3, M4_D, y_sl)
    s.rect(METAL[4], M4_D - 100, y_lo, M4_D + 100, y_wd + 145)
    label(s, 4, "D", M4_D, y_lo + 200)
    # DB: from the D inverter's drains up its mirror track to the step band
    y_db = ip.row(1)["y"]
    s.via(2, W - 650, y_db)
    s.rect(METAL[3], M4_DB - 165, y_db - 100, W - 650 + 145, y_db + 100)        # long enough for M3.d
    s.via(3, M4_DB, y_db)
    s.rect(METAL[4], M4_DB - 100, y_db - 145, M4_DB + 100, Y_STEP_P + 460 + 145)
    # Q: from the latch's track to its pin at the bottom on Metal4
    y_q = lq.row(0)["y"]
    s.via(2, X_Q, y_q)
    s.rect(METAL[3], X_Q - 145, y_q - 100, M4_Q + 145, y_q + 100)
    s.via(3, M4_Q, y_q)
    s.rect(METAL[4], M4_Q - 100, y_lo, M4_Q + 100, y_q + 145)
    label(s, 4, "Q", M4_Q, y_lo + 200)
    for x in (0, W // 2, W):                     # 0.39 wide, so M4.e's wider spacing does not apply
        s.rect(METAL[4], x - 195, y_lo, x + 195, y_hi)
    label(s, 4, "VSS", 0, y_hi - 200)
    label(s, 4, "VDD", W // 2, y_hi - 200)
    # BL and BLB: up from the array past the precharge to the pull-downs, down to the input pair's top pairs
    s.rect(METAL[2], X_BL - 100, ytop, X_BL + 100, wb.row(0)["y"] + 145)
    s.rect(METAL[2], W - X_BL - 100, ytop, W - X_BL + 100, wb.row(2)["y"] + 145)
    y_bl = y_blb = mi.pad_y - 145                 # both bitlines' pads at the top pair's level
    s.rect(METAL[2], X_BL - 100, y_bl, X_BL + 100, 0)
    s.rect(METAL[2], W - X_BL - 100, y_blb, W - X_BL + 100, 0)
    s.into(top)
    for metal, text, x, y in LABELS:
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=TEXT[metal][0], texttype=TEXT[metal][1]))
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out), timestamp=datetime.datetime(2026, 1, 1))     # the same bytes on every run


if __name__ == "__main__":
    main()
