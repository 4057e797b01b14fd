* Bitline precharge and equalise

.subckt precharge BL BLB PRE_B VDD

* 0.6u: a written BL back to VDD well inside 1 ns
XMP0 BL PRE_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP1 BLB PRE_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

XMEQ BL PRE_B BLB VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u

.ends precharge
