* SRAM column

.include precharge.sp
.include sram_cell.sp
.include write_driver.sp
.include sense_amp.sp

.subckt sram_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WE COLLAPSE SAE SKEW D Q VDD VSS

xpre BL BLB PRE_B VDD precharge

* cells, row 0 next to the precharge
xcell0 BL BLB WL0 VDDC VDD VSS sram_cell
xcell1 BL BLB WL1 VDDC VDD VSS sram_cell
xcell2 BL BLB WL2 VDDC VDD VSS sram_cell
xcell3 BL BLB WL3 VDDC VDD VSS sram_cell
xcell4 BL BLB WL4 VDDC VDD VSS sram_cell
xcell5 BL BLB WL5 VDDC VDD VSS sram_cell
xcell6 BL BLB WL6 VDDC VDD VSS sram_cell
xcell7 BL BLB WL7 VDDC VDD VSS sram_cell
xcell8 BL BLB WL8 VDDC VDD VSS sram_cell
xcell9 BL BLB WL9 VDDC VDD VSS sram_cell
xcell10 BL BLB WL10 VDDC VDD VSS sram_cell
xcell11 BL BLB WL11 VDDC VDD VSS sram_cell
xcell12 BL BLB WL12 VDDC VDD VSS sram_cell
xcell13 BL BLB WL13 VDDC VDD VSS sram_cell
xcell14 BL BLB WL14 VDDC VDD VSS sram_cell
xcell15 BL BLB WL15 VDDC VDD VSS sram_cell

xwrite BL BLB VDDC D WE COLLAPSE VDD VSS write_driver
xsense BL BLB SAE SKEW D Q VDD VSS sense_amp

* No wire estimates here: the drawn column's wiring comes with its extracted
* netlist, and the whole column is simulated from that (layout/sram_column.py).

.ends sram_column
