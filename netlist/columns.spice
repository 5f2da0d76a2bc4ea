* columns: column periphery under the array
* Typed out by netlist/levels.tcl; edit that script, not this file.

.include ../build/cells/sa.spice

.subckt columns PCH_B WDEN LOPEN SAE DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT2 DOUT4 DOUT6 DOUT8 DOUT10 DOUT12 DOUT14 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDDP VDD VSS

* column 0
xpre0 PCH_B BL0 BLB0 VDDP precharge
xwd0 WDEN D_L0 BL0 BLB0 VDDP VSS wrdrv
xlD0 LOPEN DIN0 D_L0 VDD VSS in_latch
xsa0 SAE BL0 BLB0 DOUT0 VDDP VSS sa

* column 1
xpre1 PCH_B BL1 BLB1 VDDP precharge
xwd1 WDEN D_L1 BL1 BLB1 VDDP VSS wrdrv
xlD1 LOPEN DIN1 D_L1 VDD VSS in_latch

* column 2
xpre2 PCH_B BL2 BLB2 VDDP precharge
xwd2 WDEN D_L2 BL2 BLB2 VDDP VSS wrdrv
xlD2 LOPEN DIN2 D_L2 VDD VSS in_latch
xsa2 SAE BL2 BLB2 DOUT2 VDDP VSS sa

* column 3
xpre3 PCH_B BL3 BLB3 VDDP precharge
xwd3 WDEN D_L3 BL3 BLB3 VDDP VSS wrdrv
xlD3 LOPEN DIN3 D_L3 VDD VSS in_latch

* column 4
xpre4 PCH_B BL4 BLB4 VDDP precharge
xwd4 WDEN D_L4 BL4 BLB4 VDDP VSS wrdrv
xlD4 LOPEN DIN4 D_L4 VDD VSS in_latch
xsa4 SAE BL4 BLB4 DOUT4 VDDP VSS sa

* column 5
xpre5 PCH_B BL5 BLB5 VDDP precharge
xwd5 WDEN D_L5 BL5 BLB5 VDDP VSS wrdrv
xlD5 LOPEN DIN5 D_L5 VDD VSS in_latch

* column 6
xpre6 PCH_B BL6 BLB6 VDDP precharge
xwd6 WDEN D_L6 BL6 BLB6 VDDP VSS wrdrv
xlD6 LOPEN DIN6 D_L6 VDD VSS in_latch
xsa6 SAE BL6 BLB6 DOUT6 VDDP VSS sa

* column 7
xpre7 PCH_B BL7 BLB7 VDDP precharge
xwd7 WDEN D_L7 BL7 BLB7 VDDP VSS wrdrv
xlD7 LOPEN DIN7 D_L7 VDD VSS in_latch

* column 8
xpre8 PCH_B BL8 BLB8 VDDP precharge
xwd8 WDEN D_L8 BL8 BLB8 VDDP VSS wrdrv
xlD8 LOPEN DIN8 D_L8 VDD VSS in_latch
xsa8 SAE BL8 BLB8 DOUT8 VDDP VSS sa

* column 9
xpre9 PCH_B BL9 BLB9 VDDP precharge
xwd9 WDEN D_L9 BL9 BLB9 VDDP VSS wrdrv
xlD9 LOPEN DIN9 D_L9 VDD VSS in_latch

* column 10
xpre10 PCH_B BL10 BLB10 VDDP precharge
xwd10 WDEN D_L10 BL10 BLB10 VDDP VSS wrdrv
xlD10 LOPEN DIN10 D_L10 VDD VSS in_latch
xsa10 SAE BL10 BLB10 DOUT10 VDDP VSS sa

* column 11
xpre11 PCH_B BL11 BLB11 VDDP precharge
xwd11 WDEN D_L11 BL11 BLB11 VDDP VSS wrdrv
xlD11 LOPEN DIN11 D_L11 VDD VSS in_latch

* column 12
xpre12 PCH_B BL12 BLB12 VDDP precharge
xwd12 WDEN D_L12 BL12 BLB12 VDDP VSS wrdrv
xlD12 LOPEN DIN12 D_L12 VDD VSS in_latch
xsa12 SAE BL12 BLB12 DOUT12 VDDP VSS sa

* column 13
xpre13 PCH_B BL13 BLB13 VDDP precharge
xwd13 WDEN D_L13 BL13 BLB13 VDDP VSS wrdrv
xlD13 LOPEN DIN13 D_L13 VDD VSS in_latch

* column 14
xpre14 PCH_B BL14 BLB14 VDDP precharge
xwd14 WDEN D_L14 BL14 BLB14 VDDP VSS wrdrv
xlD14 LOPEN DIN14 D_L14 VDD VSS in_latch
xsa14 SAE BL14 BLB14 DOUT14 VDDP VSS sa

* column 15
xpre15 PCH_B BL15 BLB15 VDDP precharge
xwd15 WDEN D_L15 BL15 BLB15 VDDP VSS wrdrv
xlD15 LOPEN DIN15 D_L15 VDD VSS in_latch
.ends columns
