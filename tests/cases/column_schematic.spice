* a column as the schematic has it: instances of cells and the sense amplifier
.subckt sram_column WL0 BL BLB VDD VSS
xcell0 BL BLB WL0 VDD VDD VSS sram_cell
xsense BL BLB VDD VSS sense_amp
.ends sram_column
