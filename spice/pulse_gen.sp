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

* one code leg, switch over two mirror halves
.subckt pulse_leg x g nbias vss wl=1u ll=2u
* 1u on every leg: the timing node sees the same switch drains for every code
XMsw x g d vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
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

* bias on with BIAS_EN or ACT
Xbor BIAS_EN ACT BOFF VDD VSS pulse_nor2 wn=0.3u wp=0.6u
XMbsw rtop BOFF VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* 60u: 16 uA at tt, under 25 uA at ff 1.32 V
XRref rtop NBIAS VSS rppd w=0.5u l=60u b=0
* 1u/2u diode: Vov near 0.2 V, so the legs run out of weak inversion
Xref1 NBIAS NBIAS VSS pulse_mirror w=0.5u
Xref2 NBIAS NBIAS VSS pulse_mirror w=0.5u
XMboff NBIAS BOFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.16u ps=1.16u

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

* buffer START
Xst1 START STB VDD VSS pulse_inv wn=1u wp=2u
Xst2 STB STD VDD VSS pulse_inv wn=1u wp=2u

* leg gates, the replica's through the same gate
Xg0 SELB0 STB G0 VDD VSS pulse_nor2 wn=0.5u wp=2u
Xg1 SELB1 STB G1 VDD VSS pulse_nor2 wn=0.5u wp=2u
Xg2 SELB2 STB G2 VDD VSS pulse_nor2 wn=0.5u wp=2u
Xg3 SELB3 STB G3 VDD VSS pulse_nor2 wn=0.5u wp=2u
Xg4 SELB4 STB G4 VDD VSS pulse_nor2 wn=0.5u wp=2u
Xg5 SELB5 STB G5 VDD VSS pulse_nor2 wn=0.5u wp=2u
Xg6 SELB6 STB G6 VDD VSS pulse_nor2 wn=0.5u wp=2u
Xg7 SELB7 STB G7 VDD VSS pulse_nor2 wn=0.5u wp=2u
Xgr VSS STB GR VDD VSS pulse_nor2 wn=0.5u wp=2u

* code legs
* Widths fitted against the far-end WL width (50% points) at the five corners
* from two runs of pulse_steps, each step centred in 1.3 to 1.4 over the
* corners. Code 0 sits near 170 ps at tt, not the plan's 50 ps: the detectors,
* former, PULSE driver and pass gate add a delay that does not scale with the
* leg current, and the short steps spread apart over the corners below it.
Xleg0 X G0 NBIAS VSS pulse_leg wl=4.024u
Xleg1 X G1 NBIAS VSS pulse_leg wl=3.186u
Xleg2 X G2 NBIAS VSS pulse_leg wl=2.524u
Xleg3 X G3 NBIAS VSS pulse_leg wl=1.994u
Xleg4 X G4 NBIAS VSS pulse_leg wl=1.558u
Xleg5 X G5 NBIAS VSS pulse_leg wl=1.206u
Xleg6 X G6 NBIAS VSS pulse_leg wl=0.922u
Xleg7 X G7 NBIAS VSS pulse_leg wl=0.693u

* replica leg starts the pulse, so the gate delays before the timing node cancel
* 12u/2u: replica ramp about 3 times faster than code 0, at the legs' length
* so that it tracks them over the corners (a 1u length bent the ff steps)
Xrleg XR GR NBIAS VSS pulse_leg wl=12u
* idle switch drains on XR
XMrd0 XR VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMrd1 XR VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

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

.ends pulse_gen
