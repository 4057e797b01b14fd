* krecalram with a supply pin for each block
* Written by tools/gen_krecalram.py; edit the script, not this file.

.subckt krecalram_supplies CLK EN WE CAL BIAS_EN A0 A1 A2 A3 CODE0 CODE1 CODE2 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD_CONTROL VDD_PULSE_GEN VDD_DECODER VDD_COLUMNS VSS

* registers and cycle timing
xctl CLK EN WE CAL A0 A1 A2 A3 CODE0 CODE1 CODE2 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PEND AR0 AR1 AR2 AR3 CR0 CR1 CR2 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 ACT START PRE_B WE_INT COLLAPSE SAE SKEW VDD_CONTROL VSS control

* pulse generator
xpg START ACT BIAS_EN CR0 CR1 CR2 PULSE PEND VDD_PULSE_GEN VSS pulse_gen

* row decoder and WL drivers
xdec AR0 AR1 AR2 AR3 PULSE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD_DECODER VSS row_decoder

* WL wire estimate, near half to far half
Rwl0 WL0 WL0_FAR 6
Rwl1 WL1 WL1_FAR 6
Rwl2 WL2 WL2_FAR 6
Rwl3 WL3 WL3_FAR 6
Rwl4 WL4 WL4_FAR 6
Rwl5 WL5 WL5_FAR 6
Rwl6 WL6 WL6_FAR 6
Rwl7 WL7 WL7_FAR 6
Rwl8 WL8 WL8_FAR 6
Rwl9 WL9 WL9_FAR 6
Rwl10 WL10 WL10_FAR 6
Rwl11 WL11 WL11_FAR 6
Rwl12 WL12 WL12_FAR 6
Rwl13 WL13 WL13_FAR 6
Rwl14 WL14 WL14_FAR 6
Rwl15 WL15 WL15_FAR 6

* columns
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WE_INT COLLAPSE SAE SKEW DR0 Q0 VDD_COLUMNS VSS sram_column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WE_INT COLLAPSE SAE SKEW DR1 Q1 VDD_COLUMNS VSS sram_column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WE_INT COLLAPSE SAE SKEW DR2 Q2 VDD_COLUMNS VSS sram_column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WE_INT COLLAPSE SAE SKEW DR3 Q3 VDD_COLUMNS VSS sram_column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WE_INT COLLAPSE SAE SKEW DR4 Q4 VDD_COLUMNS VSS sram_column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WE_INT COLLAPSE SAE SKEW DR5 Q5 VDD_COLUMNS VSS sram_column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WE_INT COLLAPSE SAE SKEW DR6 Q6 VDD_COLUMNS VSS sram_column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WE_INT COLLAPSE SAE SKEW DR7 Q7 VDD_COLUMNS VSS sram_column
xcol8 WL0_FAR WL1_FAR WL2_FAR WL3_FAR WL4_FAR WL5_FAR WL6_FAR WL7_FAR WL8_FAR WL9_FAR WL10_FAR WL11_FAR WL12_FAR WL13_FAR WL14_FAR WL15_FAR PRE_B WE_INT COLLAPSE SAE SKEW DR8 Q8 VDD_COLUMNS VSS sram_column
xcol9 WL0_FAR WL1_FAR WL2_FAR WL3_FAR WL4_FAR WL5_FAR WL6_FAR WL7_FAR WL8_FAR WL9_FAR WL10_FAR WL11_FAR WL12_FAR WL13_FAR WL14_FAR WL15_FAR PRE_B WE_INT COLLAPSE SAE SKEW DR9 Q9 VDD_COLUMNS VSS sram_column
xcol10 WL0_FAR WL1_FAR WL2_FAR WL3_FAR WL4_FAR WL5_FAR WL6_FAR WL7_FAR WL8_FAR WL9_FAR WL10_FAR WL11_FAR WL12_FAR WL13_FAR WL14_FAR WL15_FAR PRE_B WE_INT COLLAPSE SAE SKEW DR10 Q10 VDD_COLUMNS VSS sram_column
xcol11 WL0_FAR WL1_FAR WL2_FAR WL3_FAR WL4_FAR WL5_FAR WL6_FAR WL7_FAR WL8_FAR WL9_FAR WL10_FAR WL11_FAR WL12_FAR WL13_FAR WL14_FAR WL15_FAR PRE_B WE_INT COLLAPSE SAE SKEW DR11 Q11 VDD_COLUMNS VSS sram_column
xcol12 WL0_FAR WL1_FAR WL2_FAR WL3_FAR WL4_FAR WL5_FAR WL6_FAR WL7_FAR WL8_FAR WL9_FAR WL10_FAR WL11_FAR WL12_FAR WL13_FAR WL14_FAR WL15_FAR PRE_B WE_INT COLLAPSE SAE SKEW DR12 Q12 VDD_COLUMNS VSS sram_column
xcol13 WL0_FAR WL1_FAR WL2_FAR WL3_FAR WL4_FAR WL5_FAR WL6_FAR WL7_FAR WL8_FAR WL9_FAR WL10_FAR WL11_FAR WL12_FAR WL13_FAR WL14_FAR WL15_FAR PRE_B WE_INT COLLAPSE SAE SKEW DR13 Q13 VDD_COLUMNS VSS sram_column
xcol14 WL0_FAR WL1_FAR WL2_FAR WL3_FAR WL4_FAR WL5_FAR WL6_FAR WL7_FAR WL8_FAR WL9_FAR WL10_FAR WL11_FAR WL12_FAR WL13_FAR WL14_FAR WL15_FAR PRE_B WE_INT COLLAPSE SAE SKEW DR14 Q14 VDD_COLUMNS VSS sram_column
xcol15 WL0_FAR WL1_FAR WL2_FAR WL3_FAR WL4_FAR WL5_FAR WL6_FAR WL7_FAR WL8_FAR WL9_FAR WL10_FAR WL11_FAR WL12_FAR WL13_FAR WL14_FAR WL15_FAR PRE_B WE_INT COLLAPSE SAE SKEW DR15 Q15 VDD_COLUMNS VSS sram_column
.ends krecalram_supplies
