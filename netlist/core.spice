* core: row 0 and the sense amplifier of column 0
* Typed out by netlist/levels.tcl; edit that script, not this file.

.include row.spice
.include ../build/cells/sa.spice

.subckt core WLIN WR NA WL BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 SAE DOUT0 VDD VSS
xrow WLIN WR NA WL BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xsa0 SAE BL0 BLB0 DOUT0 VDD VSS sa
.ends core
