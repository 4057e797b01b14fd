* A pulse generator cut down for the tests of its lighter form: a NOR that
* makes BOFF, one kick gate, two code inverters and a leg on SELB0
.subckt pulse_gen START ACT BIAS_EN C0 C1 C2 PULSE PEND VDD VSS
XMbsw rtop BOFF VDD VDD sg13_lv_pmos w=1u l=0.13u
Xleg0 X SELB0 STB NBIAS VDD VSS pulse_leg wl=4u
Xleg1 X SELB1 STB NBIAS VDD VSS pulse_leg wl=3u
XMcap VSS X VSS VSS sg13_lv_nmos w=1u l=1u
Xbor BIAS_EN ACT BOFF VDD VSS pulse_nor2
Xki KB KICK VDD VSS pulse_inv
XMkdd NBIAS KICK KDR VSS sg13_lv_nmos w=2u l=0.13u
Xs0 C0 SELB0 VDD VSS pulse_inv
Xs1 C1 SELB1 VDD VSS pulse_inv
Xodd C2 X VDD VSS pulse_inv
.ends pulse_gen
