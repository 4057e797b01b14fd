* Latch sense amplifier with calibration skew

.subckt sense_amp BL BLB SAE SKEW D Q VDD VSS

* isolation, open while SAE is low
XMIS0 S0 SAE BL VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMIS1 S1 SAE BLB VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u

* cross-coupled latch and its foot
* 0.2u long NMOS: this pair sets the offset
XMLN0 S0 S1 FOOT VSS sg13_lv_nmos w=0.8u l=0.2u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMLN1 S1 S0 FOOT VSS sg13_lv_nmos w=0.8u l=0.2u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMLP0 S0 S1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMLP1 S1 S0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMFT FOOT SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* invert the latch nodes
XMN0N N0 S0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMN0P N0 S0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN1N N1 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMN1P N1 S1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* set-reset latch gated by SAE, QLB = not(N1 and SAE or QL)
* A write pulls a bitline and its S node low while SAE is low, so the latch
* must ignore S then. A dip of the winning node near metastability can clear
* both outputs for a moment, but the set side wins once its input is high.
XMA0A QLB N1 MA0 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMA0B MA0 SAE VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMA0C QLB QL VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMA0D QLB QL PA0 VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
XMA0E PA0 N1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
XMA0F PA0 SAE VDD VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u

* QL = not(N0 and SAE or QLB)
XMA1A QL N0 MA1 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMA1B MA1 SAE VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMA1C QL QLB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMA1D QL QLB PA1 VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
XMA1E PA1 N0 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
XMA1F PA1 SAE VDD VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u

* output driver
* flop D input plus 10 fF of wire
XMQN Q QLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMQP Q QLB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u

* invert expected data
XMDN DB D VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
XMDP DB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* step node of the BL side, NAND(SKEW, D)
XMS0A STEP0 SKEW VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMS0B STEP0 D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMS0C STEP0 D MS0 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMS0D MS0 SKEW VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u

* step node of the BLB side, NAND(SKEW, not D)
XMS1A STEP1 SKEW VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMS1B STEP1 DB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMS1C STEP1 DB MS1 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMS1D MS1 SKEW VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u

* skew devices
* Source and drain both sit on the bitline, so the channel never inverts and
* only the overlap capacitance couples the step into the bitline.
XMSK0 BL STEP0 BL VSS sg13_lv_nmos w=0.65u l=0.13u ad=0.1885p as=0.1885p pd=1.88u ps=1.88u
XMSK1 BLB STEP1 BLB VSS sg13_lv_nmos w=0.65u l=0.13u ad=0.1885p as=0.1885p pd=1.88u ps=1.88u

.ends sense_amp
