* sram16x16: 16 words of 16 bits
* Typed out by netlist/levels.tcl; edit that script, not this file.

.include periphery.spice
.include array16.spice
.include columns.spice
.include sa_top.spice

.subckt sram16x16 CLK CE WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 TM_NOASSIST VDD VSS
xper CLK CE WE A0 A1 A2 A3 TM_NOASSIST PCH_B LOPEN WLEN WDEN SAE WR NA PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 VDD VDD VSS periphery
xarr PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 WLEN WR NA BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VDD VSS array16
xcol PCH_B WDEN LOPEN SAE DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT2 DOUT4 DOUT6 DOUT8 DOUT10 DOUT12 DOUT14 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VDD VSS columns
xsat SAE BL1 BLB1 BL3 BLB3 BL5 BLB5 BL7 BLB7 BL9 BLB9 BL11 BLB11 BL13 BLB13 BL15 BLB15 DOUT1 DOUT3 DOUT5 DOUT7 DOUT9 DOUT11 DOUT13 DOUT15 VDD VSS sa_top
.ends sram16x16
