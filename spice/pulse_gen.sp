* krecalram pulse generator

.subckt pulse_inv a y vdd vss wn=0.3u wp=0.6u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pulse_inv

.subckt pulse_nand2 a b y vdd vss wn=0.6u wp=0.6u
XMna mid a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb y b mid vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pulse_nand2

.subckt pulse_nor2 a b y vdd vss wn=0.3u wp=1.2u
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pulse_nor2

.subckt pulse_nor3 a b c y vdd vss wn=0.3u wp=1.2u
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa m1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb m2 b m1 vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpc y c m2 vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pulse_nor3

.subckt pulse_nand3 a b c y vdd vss wn=0.6u wp=0.4u
XMna m1 a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb m2 b m1 vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnc y c m2 vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pulse_nand3

* long-L unit for matched mirror ratios
.subckt pulse_mirror d g vss w=1u l=2u
XM d g vss vss sg13_lv_nmos w={w} l={l} ad={w*0.29u} as={w*0.29u} pd={2*(w+0.29u)} ps={2*(w+0.29u)}
.ends pulse_mirror

* one code leg, the whole leg scaled with wl: its gate, its switch and its two
* mirror halves. Every leg then runs at one current density, so the switch's
* drop, the gate's edge and the charge the switch turns on with are the same
* fraction of every leg's current over the corners. (A 1u switch on every leg
* throttled the wide legs and the replica at the slow, hot corners and bent
* step 0 from 1.286 to 1.405 over the crossings of the ranges.)
.subckt pulse_leg x selb stb nbias vdd vss wl=1u ll=2u
* gate: wn wl/4, wp wl, the 0.5u/2u gate of a 2u leg; its edge keeps pace with the switch it drives
Xg selb stb g vdd vss pulse_nor2 wn={wl/4} wp={wl}
* switch wl/2: its drop is one fraction of the mirror's Vds at every code
XMsw x g d vss sg13_lv_nmos w={wl/2} l=0.13u ad={wl/2*0.29u} as={wl/2*0.29u} pd={2*(wl/2+0.29u)} ps={2*(wl/2+0.29u)}
Xa d nbias vss pulse_mirror w={wl/2} l={ll}
Xb d nbias vss pulse_mirror w={wl/2} l={ll}
.ends pulse_leg

* PULSE is high from XRB rising (start) to XD falling (end). The write-time
* bisection of the margin testbench drives these same stages.
.subckt pulse_former xd xrb pulse vdd vss
Xform xd xrb pb vdd vss pulse_nand2 wn=3u wp=3u
* taper, about three a stage: the NAND alone into the 8u/24u driver gave the
* far-end WL runt pulses at ss (0.8 V peak at a 190 ps write)
Xtap1 pb p1 vdd vss pulse_inv wn=2u wp=4u
Xtap2 p1 p2 vdd vss pulse_inv wn=4u wp=8u
* 8u/24u: PULSE carries 16 pass gates and the selected row's 16 cells
Xdrv p2 pulse vdd vss pulse_inv wn=8u wp=24u
.ends pulse_former

.subckt pulse_gen START ACT BIAS_EN C0 C1 C2 PULSE PEND VDD VSS

* bias on with BIAS_EN or ACT (BOFF low; its NOR is at the end)
XMbsw rtop BOFF VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* 60u: 16 uA at tt, under 25 uA at ff 1.32 V
XRref rtop NBIAS VSS rppd w=0.5u l=60u b=0
* 1u/2u diode: Vov near 0.2 V, so the legs run out of weak inversion
Xref1 NBIAS NBIAS VSS pulse_mirror w=0.5u
Xref2 NBIAS NBIAS VSS pulse_mirror w=0.5u
XMboff NBIAS BOFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.16u ps=1.16u

* buffer START
Xst1 START STB VDD VSS pulse_inv wn=1u wp=2u
Xst2 STB STD VDD VSS pulse_inv wn=1u wp=2u

* code legs, each gated by its select and START
* Widths fitted against the far-end WL width (50% points) over the five corners
* and the ten crossings of the ranges, the crossed passives among them: each
* code's width as a power of its leg's width from two runs (legs as before and
* 15% narrower), each step centred in 1.3 to 1.4 over all fifteen points, the
* settled reads and the first read after BIAS_EN alike, then code 0 widened
* 0.5% to centre step 0 of the first read. Code 0 sits near 170 ps at tt, not
* the plan's 50 ps: the detectors, former, PULSE driver and pass gate add a
* delay that does not scale with the leg current.
Xleg0 X SELB0 STB NBIAS VDD VSS pulse_leg wl=4.453u
Xleg1 X SELB1 STB NBIAS VDD VSS pulse_leg wl=3.544u
Xleg2 X SELB2 STB NBIAS VDD VSS pulse_leg wl=2.771u
Xleg3 X SELB3 STB NBIAS VDD VSS pulse_leg wl=2.139u
Xleg4 X SELB4 STB NBIAS VDD VSS pulse_leg wl=1.641u
Xleg5 X SELB5 STB NBIAS VDD VSS pulse_leg wl=1.241u
Xleg6 X SELB6 STB NBIAS VDD VSS pulse_leg wl=0.926u
Xleg7 X SELB7 STB NBIAS VDD VSS pulse_leg wl=0.684u

* replica leg starts the pulse, so the gate delays before the timing node cancel
* 12u/2u: replica ramp about 3 times faster than code 0, at the legs' length
* so that it tracks them over the corners (a 1u length bent the ff steps);
* gated by START alone
Xrleg XR VSS STB NBIAS VDD VSS pulse_leg wl=12u
* idle switch drains on XR: 2.70u beside the replica's 6u, the 8.70u of switch
* drains that X carries, so both nodes carry the same switch-drain width
XMrd0 XR VSS VSS VSS sg13_lv_nmos w=1.35u l=0.13u ad=0.39p as=0.39p pd=3.28u ps=3.28u
XMrd1 XR VSS VSS VSS sg13_lv_nmos w=1.35u l=0.13u ad=0.39p as=0.39p pd=3.28u ps=3.28u

* timing node and its replica
XMpre X STD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 1u/1u: about 8 fF, large against the charge a leg drain takes at turn-on
XMcap VSS X VSS VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMrpre XR STD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMrcap VSS XR VSS VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* maximum width, no bias needed
XMmpre M STD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 0.3u/6u: M ends the WL pulse about 2.7 ns after it starts at ss, past code 7 (2.1 ns)
XMmdis M STD VSS VSS sg13_lv_nmos w=0.3u l=6u ad=0.087p as=0.087p pd=1.16u ps=1.16u
XMmcap VSS M VSS VSS sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* detect both nodes alike
* wp 3u: threshold above mid-rail, where the legs are still saturated
Xdet M X XB VDD VSS pulse_nand2 wn=0.5u wp=3u
Xrdet VDD XR XRB VDD VSS pulse_nand2 wn=0.5u wp=3u
Xxd XB XD VDD VSS pulse_inv wn=0.6u wp=1.2u

* pulse former and WL drive
Xformer XD XRB PULSE VDD VSS pulse_former

* end flag, held while START is high
Xpe STD XB PEB VDD VSS pulse_nand2 wn=0.6u wp=0.6u
Xpe2 PEB PEND VDD VSS pulse_inv wn=0.6u wp=1.2u

* The bias's NOR, the start-up kick and the code decoder come last, so that
* every other device draws the same mismatch in the slice decks' lighter form
* (krecalram/light.py), which leaves the kick's timer and the decoder out where
* BIAS_EN and the code hold

* bias on with BIAS_EN or ACT
Xbor BIAS_EN ACT BOFF VDD VSS pulse_nor2 wn=0.3u wp=0.6u

* start-up kick
* The leg gates hold about 0.8 pF, which the reference alone charges in some
* 20 ns. For about 10 ns a copy of the reference four times as strong
* runs beside it. Its target is the same gate voltage, so the kick can end late
* without overshoot.
Xbon BOFF BON VDD VSS pulse_inv wn=0.3u wp=0.6u
XMkpre KD BON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 0.3u/10u into 2u/2u: KD falls about 10 ns after the bias turns on at tt
XMkdis KD BON VSS VSS sg13_lv_nmos w=0.3u l=10u ad=0.087p as=0.087p pd=1.16u ps=1.16u
XMkcap VSS KD VSS VSS sg13_lv_nmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xkd1 KD KDB VDD VSS pulse_inv wn=0.3u wp=0.6u
Xkd2 KDB KDD VDD VSS pulse_inv wn=0.3u wp=0.6u
Xkn BON KDD KB VDD VSS pulse_nand2 wn=0.6u wp=0.6u
Xki KB KICK VDD VSS pulse_inv wn=0.6u wp=1.2u
* 4u: four times the reference switch
XMksw ktop KB VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
* four reference resistors in parallel
XRk1 ktop NBIAS VSS rppd w=0.5u l=60u b=0
XRk2 ktop NBIAS VSS rppd w=0.5u l=60u b=0
XRk3 ktop NBIAS VSS rppd w=0.5u l=60u b=0
XRk4 ktop NBIAS VSS rppd w=0.5u l=60u b=0
* 2u: carries the copy's 64 uA with little drop, else NBIAS overshoots
XMkdd NBIAS KICK KDR VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* eight units: four times the reference diode
Xkm1 KDR NBIAS VSS pulse_mirror w=0.5u
Xkm2 KDR NBIAS VSS pulse_mirror w=0.5u
Xkm3 KDR NBIAS VSS pulse_mirror w=0.5u
Xkm4 KDR NBIAS VSS pulse_mirror w=0.5u
Xkm5 KDR NBIAS VSS pulse_mirror w=0.5u
Xkm6 KDR NBIAS VSS pulse_mirror w=0.5u
Xkm7 KDR NBIAS VSS pulse_mirror w=0.5u
Xkm8 KDR NBIAS VSS pulse_mirror w=0.5u

* decode the registered code
Xc0 C0 C0B VDD VSS pulse_inv wn=0.3u wp=0.6u
Xc1 C1 C1B VDD VSS pulse_inv wn=0.3u wp=0.6u
Xc2 C2 C2B VDD VSS pulse_inv wn=0.3u wp=0.6u
Xs0 C2B C1B C0B SELB0 VDD VSS pulse_nand3
Xs1 C2B C1B C0 SELB1 VDD VSS pulse_nand3
Xs2 C2B C1 C0B SELB2 VDD VSS pulse_nand3
Xs3 C2B C1 C0 SELB3 VDD VSS pulse_nand3
Xs4 C2 C1B C0B SELB4 VDD VSS pulse_nand3
Xs5 C2 C1B C0 SELB5 VDD VSS pulse_nand3
Xs6 C2 C1 C0B SELB6 VDD VSS pulse_nand3
Xs7 C2 C1 C0 SELB7 VDD VSS pulse_nand3

.ends pulse_gen
