* A small pulse generator for the timed-end form's tests
.subckt pulse_gen START C0 PULSE PEND VDD VSS
XMpre X STD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xst START STD VDD VSS pulse_inv
Xdet M X XB VDD VSS pulse_nand2 wn=0.5u wp=3u
Xrdet VDD XR XRB VDD VSS pulse_nand2 wn=0.5u wp=3u
Xxd XB XD VDD VSS pulse_inv
Xformer XD XRB PULSE VDD VSS pulse_former
Xpe STD XB PEB VDD VSS pulse_nand2
Xpe2 PEB PEND VDD VSS pulse_inv
.ends pulse_gen

.subckt no_detector START C0 PULSE PEND VDD VSS
Xformer XD XRB PULSE VDD VSS pulse_former
.ends no_detector

.subckt two_detectors START C0 PULSE PEND VDD VSS
Xdet M X XB VDD VSS pulse_nand2
Xdet2 X M XB VDD VSS pulse_nand2
.ends two_detectors
