* StrongARM sense amplifier with calibration skew

.subckt sense_amp BL BLB SAE SKEW D Q VDD VSS

* clocked tail
* 1.5u: sets the current of the input pair, so its overdrive stays low for gain
XMT TAIL SAE VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u

* input pair on the bitlines
* 6u x 0.2u: 5 mV of offset sigma from this pair
XMI0 DRAIN0 BL TAIL VSS sg13_lv_nmos w=6u l=0.2u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XMI1 DRAIN1 BLB TAIL VSS sg13_lv_nmos w=6u l=0.2u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* cross-coupled NMOS
* 4u x 0.3u: with the pair in triode this mismatch reaches the input
* amplified, so it gets more area than the input pair
XMN0 OUT0 OUT1 DRAIN0 VSS sg13_lv_nmos w=4u l=0.3u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMN1 OUT1 OUT0 DRAIN1 VSS sg13_lv_nmos w=4u l=0.3u ad=1.16p as=1.16p pd=8.58u ps=8.58u
* dummies at the ends of the input pair's strip and round every two-finger
* group of the cross-coupled NMOS, gate and outer row on VSS: the same
* neighbours for every finger, and the same diffusion on DRAIN0 and DRAIN1
XMDI0 TAIL VSS VSS VSS sg13_lv_nmos w=1.5u l=0.2u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMDI1 TAIL VSS VSS VSS sg13_lv_nmos w=1.5u l=0.2u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMDN0 DRAIN0 VSS VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMDN1 DRAIN0 VSS VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMDN2 DRAIN0 VSS VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMDN3 DRAIN0 VSS VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMDN4 DRAIN1 VSS VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMDN5 DRAIN1 VSS VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMDN6 DRAIN1 VSS VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMDN7 DRAIN1 VSS VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* cross-coupled PMOS
* 1.5u: pulls the losing output back to VDD against the NAND inputs
XMP0 OUT0 OUT1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMP1 OUT1 OUT0 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u

* reset all four internal nodes while SAE is low
* 0.5u and 0.4u: every node back at VDD well within the precharge phase
XMR0 OUT0 SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMR1 OUT1 SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMR2 DRAIN0 SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMR3 DRAIN1 SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u

* NAND set-reset latch, ql = NAND(OUT0, qlb)
* The OUT input drives the NMOS next to VSS. With it on top, the input load
* differs with the stored value and gives about 60 mV of hysteresis.
* 1u NMOS against a 0.6u PMOS: low threshold, so the common-mode dip of
* both outputs does not reach the latch
XMA0 ql OUT0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMA1 ql qlb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMA2 ql qlb STACK0 VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMA3 STACK0 OUT0 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* qlb = NAND(OUT1, ql)
XMB0 qlb OUT1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMB1 qlb ql VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMB2 qlb ql STACK1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMB3 STACK1 OUT1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* output driver
* flop D input plus 10 fF of wire
XMQN Q qlb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMQP Q qlb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u

* invert expected data
XMDN DB D VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
XMDP DB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* step node of the BL side, NAND(SKEW, D)
* 0.8u NMOS: the step is over before SAE rises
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
* 0.78u: on the drawn column's extracted bitline (about 20 fF) 0.72u gave 38 to
* 54 mV over ss, tt and ff; 8% more overlap centres that range in 40 to 60 mV
XMSK0 BL STEP0 BL VSS sg13_lv_nmos w=0.78u l=0.13u ad=0.2262p as=0.2262p pd=2.14u ps=2.14u
XMSK1 BLB STEP1 BLB VSS sg13_lv_nmos w=0.78u l=0.13u ad=0.2262p as=0.2262p pd=2.14u ps=2.14u

.ends sense_amp
