* krecalram pulse generator

.subckt pulse_inv a y vdd vss wn=0.3u wp=0.6u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pulse_inv

* input b sits next to the output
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

* mirror unit, repeated for matching
.subckt pulse_mirror d g vss w=1u
XM d g vss vss sg13_lv_nmos w={w} l=2u ad={w*0.29u} as={w*0.29u} pd={2*(w+0.29u)} ps={2*(w+0.29u)}
.ends pulse_mirror

* one code leg: switch over two mirror halves
.subckt pulse_leg vs sel nbias vss wl=1u wsw=0.5u
XMsw vs sel d vss sg13_lv_nmos w={wsw} l=0.13u ad={wsw*0.29u} as={wsw*0.29u} pd={2*(wsw+0.29u)} ps={2*(wsw+0.29u)}
Xa d nbias vss pulse_mirror w={wl/2}
Xb d nbias vss pulse_mirror w={wl/2}
.ends pulse_leg

.subckt pulse_gen START ACT BIAS_EN C0 C1 C2 PULSE PEND VDD VSS

* bias enable
Xbor BIAS_EN ACT BOFF VDD VSS pulse_nor2 wn=0.3u wp=0.6u

* reference current into the diode
XMbsw rtop BOFF VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XRref rtop NBIAS VSS rppd w=0.5u l=50u b=0 m=1
Xref1 NBIAS NBIAS VSS pulse_mirror w=0.5u
Xref2 NBIAS NBIAS VSS pulse_mirror w=0.5u
XMboff NBIAS BOFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.16u ps=1.16u

* code decode
Xc0 C0 C0B VDD VSS pulse_inv wn=0.3u wp=0.6u
Xc1 C1 C1B VDD VSS pulse_inv wn=0.3u wp=0.6u
Xc2 C2 C2B VDD VSS pulse_inv wn=0.3u wp=0.6u
Xs0 C2 C1 C0 SEL0 VDD VSS pulse_nor3 wn=0.3u wp=0.9u
Xs1 C2 C1 C0B SEL1 VDD VSS pulse_nor3 wn=0.3u wp=0.9u
Xs2 C2 C1B C0 SEL2 VDD VSS pulse_nor3 wn=0.3u wp=0.9u
Xs3 C2 C1B C0B SEL3 VDD VSS pulse_nor3 wn=0.3u wp=0.9u
Xs4 C2B C1 C0 SEL4 VDD VSS pulse_nor3 wn=0.3u wp=0.9u
Xs5 C2B C1 C0B SEL5 VDD VSS pulse_nor3 wn=0.3u wp=0.9u
Xs6 C2B C1B C0 SEL6 VDD VSS pulse_nor3 wn=0.3u wp=0.9u
Xs7 C2B C1B C0B SEL7 VDD VSS pulse_nor3 wn=0.3u wp=0.9u

* code legs
Xleg0 VS SEL0 NBIAS VSS pulse_leg wl=5.000u wsw=2.00u
Xleg1 VS SEL1 NBIAS VSS pulse_leg wl=3.759u wsw=1.50u
Xleg2 VS SEL2 NBIAS VSS pulse_leg wl=2.827u wsw=1.13u
Xleg3 VS SEL3 NBIAS VSS pulse_leg wl=2.125u wsw=0.85u
Xleg4 VS SEL4 NBIAS VSS pulse_leg wl=1.598u wsw=0.64u
Xleg5 VS SEL5 NBIAS VSS pulse_leg wl=1.201u wsw=0.48u
Xleg6 VS SEL6 NBIAS VSS pulse_leg wl=0.903u wsw=0.36u
Xleg7 VS SEL7 NBIAS VSS pulse_leg wl=0.679u wsw=0.30u

* buffer START
Xst1 START STB VDD VSS pulse_inv wn=0.6u wp=1.2u
Xst2 STB STD VDD VSS pulse_inv wn=2u wp=4u

* timing node, starved by the selected leg
XMpre X STD VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMstv X STD VS VSS sg13_lv_nmos w=3u l=0.13u ad={3u*0.29u} as={3u*0.29u} pd={2*(3u+0.29u)} ps={2*(3u+0.29u)}
XMcap VSS X VSS VSS sg13_lv_nmos w=1u l=0.4u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}

* replica node on a fixed leg starts the pulse
XMrpre XR STD VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMrstv XR STD VSR VSS sg13_lv_nmos w=3u l=0.13u ad={3u*0.29u} as={3u*0.29u} pd={2*(3u+0.29u)} ps={2*(3u+0.29u)}
XMrcap VSS XR VSS VSS sg13_lv_nmos w=1u l=0.4u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}
XMrsw VSR VDD DR VSS sg13_lv_nmos w=3u l=0.13u ad={3u*0.29u} as={3u*0.29u} pd={2*(3u+0.29u)} ps={2*(3u+0.29u)}
XMrleg DR NBIAS VSS VSS sg13_lv_nmos w=6u l=2u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}

* maximum width, no bias needed
XMmpre M STD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMmdis M STD VSS VSS sg13_lv_nmos w=0.3u l=4u ad=0.087p as=0.087p pd=1.16u ps=1.16u
XMmcap VSS M VSS VSS sg13_lv_nmos w=1u l=1u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}

* detect both nodes alike
Xdet M X XB VDD VSS pulse_nand2 wn=0.6u wp=0.6u
Xrdet VDD XR XRB VDD VSS pulse_nand2 wn=0.6u wp=0.6u
Xxd XB XD VDD VSS pulse_inv wn=1u wp=2u

* pulse former and WL drive
Xform XD XRB PB VDD VSS pulse_nand2 wn=6u wp=6u
Xdrv PB PULSE VDD VSS pulse_inv wn=8u wp=24u

* end flag
Xpe STD XB PEB VDD VSS pulse_nand2 wn=0.6u wp=0.6u
Xpe2 PEB PEND VDD VSS pulse_inv wn=0.6u wp=1.2u

.ends pulse_gen
