* a column as an extraction writes it: flat, inner nets named after their instance
.subckt sram_column WL0 BL BLB VDD VSS
X0 bl WL0 xcell0_q VSS sg13_lv_nmos w=0.15u l=0.2u
X1 xsense_ql xsense_qlb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
C0 bl VSS 1f
.ends sram_column
