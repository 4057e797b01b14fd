* krecalram row decoder

.subckt decoder_inv a y vdd vss wn=0.3u wp=0.6u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends decoder_inv

.subckt decoder_nand2 a b y vdd vss wn=0.6u wp=0.6u
XMna mid a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb y b mid vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends decoder_nand2

.subckt decoder_nor2 a b y vdd vss wn=0.3u wp=1.2u
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends decoder_nor2

* The selected row's transmission gate passes PULSE straight onto the WL, so
* PULSE is the WL drive. A gate stage here would swallow pulses under about
* 80 ps at tt, and PULSE low in standby leaves no driver to leak.
.subckt decoder_row p10b p32b pulse wl vdd vss
Xsel p10b p32b sel vdd vss decoder_nor2 wn=0.3u wp=0.8u
Xselb sel selb vdd vss decoder_inv wn=0.5u wp=1u

* pass gate, PULSE on the shared drain
* 2u: WL fall below the PMOS threshold
XMpass_n pulse sel wl vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.58p pd=2.58u ps=5.16u
* 4u: WL rise into 16 cells
XMpass_p pulse selb wl vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u

* hold unselected WL low
XMhold wl selb vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
.ends decoder_row

.subckt row_decoder A0 A1 A2 A3 PULSE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* complement the address
Xi0 A0 A0B VDD VSS decoder_inv wn=0.3u wp=0.6u
Xi1 A1 A1B VDD VSS decoder_inv wn=0.3u wp=0.6u
Xi2 A2 A2B VDD VSS decoder_inv wn=0.3u wp=0.6u
Xi3 A3 A3B VDD VSS decoder_inv wn=0.3u wp=0.6u

* predecode A1 A0
Xp10_0 A1B A0B P10B0 VDD VSS decoder_nand2 wn=0.6u wp=0.6u
Xp10_1 A1B A0 P10B1 VDD VSS decoder_nand2 wn=0.6u wp=0.6u
Xp10_2 A1 A0B P10B2 VDD VSS decoder_nand2 wn=0.6u wp=0.6u
Xp10_3 A1 A0 P10B3 VDD VSS decoder_nand2 wn=0.6u wp=0.6u

* predecode A3 A2
Xp32_0 A3B A2B P32B0 VDD VSS decoder_nand2 wn=0.6u wp=0.6u
Xp32_1 A3B A2 P32B1 VDD VSS decoder_nand2 wn=0.6u wp=0.6u
Xp32_2 A3 A2B P32B2 VDD VSS decoder_nand2 wn=0.6u wp=0.6u
Xp32_3 A3 A2 P32B3 VDD VSS decoder_nand2 wn=0.6u wp=0.6u

* rows
Xrow0 P10B0 P32B0 PULSE WL0 VDD VSS decoder_row
Xrow1 P10B1 P32B0 PULSE WL1 VDD VSS decoder_row
Xrow2 P10B2 P32B0 PULSE WL2 VDD VSS decoder_row
Xrow3 P10B3 P32B0 PULSE WL3 VDD VSS decoder_row
Xrow4 P10B0 P32B1 PULSE WL4 VDD VSS decoder_row
Xrow5 P10B1 P32B1 PULSE WL5 VDD VSS decoder_row
Xrow6 P10B2 P32B1 PULSE WL6 VDD VSS decoder_row
Xrow7 P10B3 P32B1 PULSE WL7 VDD VSS decoder_row
Xrow8 P10B0 P32B2 PULSE WL8 VDD VSS decoder_row
Xrow9 P10B1 P32B2 PULSE WL9 VDD VSS decoder_row
Xrow10 P10B2 P32B2 PULSE WL10 VDD VSS decoder_row
Xrow11 P10B3 P32B2 PULSE WL11 VDD VSS decoder_row
Xrow12 P10B0 P32B3 PULSE WL12 VDD VSS decoder_row
Xrow13 P10B1 P32B3 PULSE WL13 VDD VSS decoder_row
Xrow14 P10B2 P32B3 PULSE WL14 VDD VSS decoder_row
Xrow15 P10B3 P32B3 PULSE WL15 VDD VSS decoder_row

.ends row_decoder
