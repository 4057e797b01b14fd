* krecalram control

.subckt ctl_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
XMn y a vss vss sg13_lv_nmos w={wn} l={l} ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMp y a vdd vdd sg13_lv_pmos w={wp} l={l} ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends ctl_inv

.subckt ctl_nand2 a b y vdd vss wn=0.6u wp=0.6u
XMna mid a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb y b mid vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends ctl_nand2

.subckt ctl_nand3 a b c y vdd vss wn=0.9u wp=0.6u
XMna m1 a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb m2 b m1 vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnc y c m2 vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends ctl_nand3

.subckt ctl_nand4 a b c d y vdd vss wn=1.2u wp=0.6u
XMna m1 a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb m2 b m1 vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnc m3 c m2 vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnd y d m3 vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpd y d vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends ctl_nand4

.subckt ctl_nor2 a b y vdd vss wn=0.3u wp=1.2u
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends ctl_nor2

* en high passes a to b
.subckt ctl_tg a b en enb vdd vss
XMn a en b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMp a enb b vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
.ends ctl_tg

* rising-edge register, master open while CK is low
.subckt ctl_dff d q ck ckb vdd vss
Xin d mi ckb ck vdd vss ctl_tg
Xm mi mb vdd vss ctl_inv wn=0.3u wp=0.45u
* weak feedback: the input gate always wins
Xmf mb mf vdd vss ctl_inv wn=0.2u wp=0.2u l=0.2u
Xmk mf mi ck ckb vdd vss ctl_tg
Xpass mb si ck ckb vdd vss ctl_tg
Xs si sb vdd vss ctl_inv wn=0.3u wp=0.45u
Xsf sb sf vdd vss ctl_inv wn=0.2u wp=0.2u l=0.2u
Xsk sf si ckb ck vdd vss ctl_tg
* output buffer: a column's write driver and sense amplifier, or four decoder gates
Xq si q vdd vss ctl_inv wn=0.3u wp=0.45u
.ends ctl_dff

* rising-edge register with an asynchronous clear that works in either clock phase
.subckt ctl_dffr d q r rb ck ckb vdd vss
Xin d mi ckb ck vdd vss ctl_tg
Xm mi rb mb vdd vss ctl_nand2 wn=0.4u wp=0.4u
Xmf mb mf vdd vss ctl_inv wn=0.2u wp=0.2u l=0.2u
Xmk mf mi ck ckb vdd vss ctl_tg
Xpass mb si ck ckb vdd vss ctl_tg
Xs si r q vdd vss ctl_nor2 wn=0.3u wp=0.8u
Xsf q sf vdd vss ctl_inv wn=0.2u wp=0.2u l=0.2u
Xsk sf si ckb ck vdd vss ctl_tg
.ends ctl_dffr

.subckt control_timing CLK EN WE CAL A0 A1 A2 A3 CODE0 CODE1 CODE2 PEND
+ AR0 AR1 AR2 AR3 CR0 CR1 CR2 CK CKB ACT START PRE_B WE_INT COLLAPSE SAE SKEW VDD VSS

* clock drivers
* 6u/12u: 26 registers, four transmission gates each, about 90 fF a phase
* with wire. A register's master stays open until CK rises, so CK's delay
* after CLK is the registers' hold time: about 0.15 ns at ss_1p08V_m40C with
* these sizes, against the pins' 0.3 ns (1.5u/3u gave 0.37 ns, and dies with
* mismatch took the next cycle's data)
Xckb CLK CKB VDD VSS ctl_inv wn=6u wp=12u
Xck CKB CK VDD VSS ctl_inv wn=6u wp=12u
Cckw CK VSS 10f
Cckbw CKB VSS 10f

* input registers
Xrwe WE WE_R CK CKB VDD VSS ctl_dff
Xrcal CAL CAL_R CK CKB VDD VSS ctl_dff
Xra0 A0 AR0 CK CKB VDD VSS ctl_dff
Xra1 A1 AR1 CK CKB VDD VSS ctl_dff
Xra2 A2 AR2 CK CKB VDD VSS ctl_dff
Xra3 A3 AR3 CK CKB VDD VSS ctl_dff
Xrc0 CODE0 CR0 CK CKB VDD VSS ctl_dff
Xrc1 CODE1 CR1 CK CKB VDD VSS ctl_dff
Xrc2 CODE2 CR2 CK CKB VDD VSS ctl_dff

* access flag, set by a registered EN and cleared once the cycle is done
Xract EN ACTQ CLR CLRB CK CKB VDD VSS ctl_dffr
Xactb ACTQ ACTB VDD VSS ctl_inv wn=0.8u wp=1.6u
Xacti ACTB ACT VDD VSS ctl_inv wn=1u wp=2u

* precharge release
* 4u/8u: 16 precharge pairs and the row's wire, about 40 fF
Xpre ACTB PRE_B VDD VSS ctl_inv wn=4u wp=8u
Cprew PRE_B VSS 10f

* decoder replica, the gates of one row's select path with their loads
* The replica runs the select line's slow rising NOR edge. ACTB stands for the
* address inverter, and an extra inverter and the START gate put START about
* 1.5 times the decoder's delay after the select lines.
Xrep1 ACTB REP1 VDD VSS ctl_inv wn=0.3u wp=0.6u
Xrep2 REP1 VDD REP2 VDD VSS ctl_nand2 wn=0.6u wp=0.6u
Xrep2l1 REP2 VSS NC1 VDD VSS ctl_nor2 wn=0.3u wp=0.8u
Xrep2l2 REP2 VSS NC2 VDD VSS ctl_nor2 wn=0.3u wp=0.8u
Xrep2l3 REP2 VSS NC3 VDD VSS ctl_nor2 wn=0.3u wp=0.8u
Xrep3 REP2 VSS REP3 VDD VSS ctl_nor2 wn=0.3u wp=0.8u
Xrep4 REP3 REP4 VDD VSS ctl_inv wn=0.5u wp=1u
* pass-gate loads of a row select
XMrepn VSS REP3 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMrepp VDD REP4 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
Xstart ACTB REP4 START VDD VSS ctl_nor2 wn=0.6u wp=1.6u

* registered mode
* 0.6u/1.2u: the skew and sense enable gates, about 8 fF
Xweb WE_R WEB_R VDD VSS ctl_inv wn=0.6u wp=1.2u
Xcalb CAL_R CALB_R VDD VSS ctl_inv wn=0.3u wp=0.6u

* write enable
* 3u/6u: 16 write-driver tails of 1.6u and the wire
Xwe0 ACT WE_R WEB0 VDD VSS ctl_nand2 wn=1u wp=1u
Xwe WEB0 WE_INT VDD VSS ctl_inv wn=3u wp=6u
Cwew WE_INT VSS 10f

* pulse end
Xpend1 PEND PENDB VDD VSS ctl_inv wn=1.5u wp=3u
Xpend2 PENDB PEND2 VDD VSS ctl_inv wn=0.6u wp=1.2u

* cell-supply collapse, writes without CAL, ends with the pulse
* 6u/12u: 16 headers and collapse switches, about 70 fF of gate
* 3u PMOS: COLLAPSE falls with the WL
Xcol0 ACT WE_R CALB_R PENDB COLB VDD VSS ctl_nand4 wn=2u wp=3u
Xcol COLB COLLAPSE VDD VSS ctl_inv wn=6u wp=12u
Ccolw COLLAPSE VSS 10f

* skew step on CAL reads
* 2u/4u: 32 step gates of the sense amplifiers
Xskew0 ACT CAL_R WEB_R PEND2 SKEWB VDD VSS ctl_nand4 wn=1.2u wp=0.6u
Xskew SKEWB SKEW VDD VSS ctl_inv wn=2u wp=4u
Cskeww SKEW VSS 10f

* sense enable on reads, held back from the skew step
* The step has to settle on the bitline before the latch fires, so these
* long-channel stages put about 150 ps between SKEW and SAE at tt. SAE is
* gated by the registered read, so the output latches hold the last read
* through write cycles.
Xsd1 PEND2 SD1 VDD VSS ctl_inv wn=0.3u wp=0.6u l=0.2u
Xsd2 SD1 SD2 VDD VSS ctl_inv wn=0.3u wp=0.6u l=0.2u
Xsd3 SD2 SD3 VDD VSS ctl_inv wn=0.3u wp=0.6u l=0.2u
Xsd4 SD3 SD4 VDD VSS ctl_inv wn=0.3u wp=0.6u l=0.2u
* 3u: three in series, the same pull-down as the 2u NAND2 it replaced
Xsae0 ACT SD4 WEB_R SAEB VDD VSS ctl_nand3 wn=3u wp=2u
* 6u/12u: 16 sense amplifier tails and latches, about 80 fF
Xsae SAEB SAE VDD VSS ctl_inv wn=6u wp=12u
Csaew SAE VSS 10f

* cycle end, after the sense amplifiers and Q have settled at the slow corner
* Eight long stages give about 0.4 ns at tt and twice that at ss.
Xcd1 SD4 CD1 VDD VSS ctl_inv wn=0.3u wp=0.6u l=0.25u
Xcd2 CD1 CD2 VDD VSS ctl_inv wn=0.3u wp=0.6u l=0.25u
Xcd3 CD2 CD3 VDD VSS ctl_inv wn=0.3u wp=0.6u l=0.25u
Xcd4 CD3 CD4 VDD VSS ctl_inv wn=0.3u wp=0.6u l=0.25u
Xcd5 CD4 CD5 VDD VSS ctl_inv wn=0.3u wp=0.6u l=0.25u
Xcd6 CD5 CD6 VDD VSS ctl_inv wn=0.3u wp=0.6u l=0.25u
Xcd7 CD6 CD7 VDD VSS ctl_inv wn=0.3u wp=0.6u l=0.25u
Xcd8 CD7 CD8 VDD VSS ctl_inv wn=0.3u wp=0.6u l=0.25u
Xclr0 ACT CD8 CLRB VDD VSS ctl_nand2 wn=0.6u wp=0.6u
Xclr CLRB CLR VDD VSS ctl_inv wn=0.6u wp=1.2u

.ends control_timing

* registers and timing, with the data registers kept apart so that a one-column
* testbench can use the timing with a single data register
.subckt control CLK EN WE CAL A0 A1 A2 A3 CODE0 CODE1 CODE2 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PEND
+ AR0 AR1 AR2 AR3 CR0 CR1 CR2 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ ACT START PRE_B WE_INT COLLAPSE SAE SKEW VDD VSS
Xtiming CLK EN WE CAL A0 A1 A2 A3 CODE0 CODE1 CODE2 PEND AR0 AR1 AR2 AR3 CR0 CR1 CR2 CK CKB
+ ACT START PRE_B WE_INT COLLAPSE SAE SKEW VDD VSS control_timing

* data registers
Xrd0 D0 DR0 CK CKB VDD VSS ctl_dff
Xrd1 D1 DR1 CK CKB VDD VSS ctl_dff
Xrd2 D2 DR2 CK CKB VDD VSS ctl_dff
Xrd3 D3 DR3 CK CKB VDD VSS ctl_dff
Xrd4 D4 DR4 CK CKB VDD VSS ctl_dff
Xrd5 D5 DR5 CK CKB VDD VSS ctl_dff
Xrd6 D6 DR6 CK CKB VDD VSS ctl_dff
Xrd7 D7 DR7 CK CKB VDD VSS ctl_dff
Xrd8 D8 DR8 CK CKB VDD VSS ctl_dff
Xrd9 D9 DR9 CK CKB VDD VSS ctl_dff
Xrd10 D10 DR10 CK CKB VDD VSS ctl_dff
Xrd11 D11 DR11 CK CKB VDD VSS ctl_dff
Xrd12 D12 DR12 CK CKB VDD VSS ctl_dff
Xrd13 D13 DR13 CK CKB VDD VSS ctl_dff
Xrd14 D14 DR14 CK CKB VDD VSS ctl_dff
Xrd15 D15 DR15 CK CKB VDD VSS ctl_dff
.ends control
