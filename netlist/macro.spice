* sram16x16: 16 words of 16 bits
* Typed out by netlist/levels.tcl; edit that script, not this file.

.include ctrl.spice
.include dec4to16.spice
.include core.spice

.subckt sram16x16 CLK CE WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 TM_NOASSIST VDD VSS

* input latches
xlCE LOPEN CE CE_L VDD VSS in_latch
xlWE LOPEN WE WE_L VDD VSS in_latch
xlA0 LOPEN A0 A0_L VDD VSS in_latch
xlA1 LOPEN A1 A1_L VDD VSS in_latch
xlA2 LOPEN A2 A2_L VDD VSS in_latch
xlA3 LOPEN A3 A3_L VDD VSS in_latch
xlD0 LOPEN DIN0 D_L0 VDD VSS in_latch
xlD1 LOPEN DIN1 D_L1 VDD VSS in_latch
xlD2 LOPEN DIN2 D_L2 VDD VSS in_latch
xlD3 LOPEN DIN3 D_L3 VDD VSS in_latch
xlD4 LOPEN DIN4 D_L4 VDD VSS in_latch
xlD5 LOPEN DIN5 D_L5 VDD VSS in_latch
xlD6 LOPEN DIN6 D_L6 VDD VSS in_latch
xlD7 LOPEN DIN7 D_L7 VDD VSS in_latch
xlD8 LOPEN DIN8 D_L8 VDD VSS in_latch
xlD9 LOPEN DIN9 D_L9 VDD VSS in_latch
xlD10 LOPEN DIN10 D_L10 VDD VSS in_latch
xlD11 LOPEN DIN11 D_L11 VDD VSS in_latch
xlD12 LOPEN DIN12 D_L12 VDD VSS in_latch
xlD13 LOPEN DIN13 D_L13 VDD VSS in_latch
xlD14 LOPEN DIN14 D_L14 VDD VSS in_latch
xlD15 LOPEN DIN15 D_L15 VDD VSS in_latch

* timing and decode
xctrl CLK CE_L WE_L TM_NOASSIST PCH_B LOPEN WLEN WDEN SAE WR NA VDD VSS ctrl
xdec A0_L A1_L A2_L A3_L WLEN WLIN0 WLIN1 WLIN2 WLIN3 WLIN4 WLIN5 WLIN6 WLIN7 WLIN8 WLIN9 WLIN10 WLIN11 WLIN12 WLIN13 WLIN14 WLIN15 VDD VSS dec4to16

* control wires across 16 columns
xcwPCH_B PCH_B VSS cparasitic c=15f
xcwWDEN WDEN VSS cparasitic c=15f
xcwSAE SAE VSS cparasitic c=15f
xcwLOPEN LOPEN VSS cparasitic c=15f
xcwWR WR VSS cparasitic c=10f
xcwNA NA VSS cparasitic c=10f

* rows, row 0 in the core
xcore WLIN0 WR NA WL0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 SAE DOUT0 VDD VSS core
xrow1 WLIN1 WR NA WL1 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xrow2 WLIN2 WR NA WL2 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xrow3 WLIN3 WR NA WL3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xrow4 WLIN4 WR NA WL4 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xrow5 WLIN5 WR NA WL5 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xrow6 WLIN6 WR NA WL6 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xrow7 WLIN7 WR NA WL7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xrow8 WLIN8 WR NA WL8 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xrow9 WLIN9 WR NA WL9 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xrow10 WLIN10 WR NA WL10 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xrow11 WLIN11 WR NA WL11 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xrow12 WLIN12 WR NA WL12 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xrow13 WLIN13 WR NA WL13 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xrow14 WLIN14 WR NA WL14 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row
xrow15 WLIN15 WR NA WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS row

* wordline wire over 16 cells, rows 1 to 15
* Row 0's wire is in the drawn core's extraction.
xcwl1 WL1 VSS cparasitic c=6f
xcwl2 WL2 VSS cparasitic c=6f
xcwl3 WL3 VSS cparasitic c=6f
xcwl4 WL4 VSS cparasitic c=6f
xcwl5 WL5 VSS cparasitic c=6f
xcwl6 WL6 VSS cparasitic c=6f
xcwl7 WL7 VSS cparasitic c=6f
xcwl8 WL8 VSS cparasitic c=6f
xcwl9 WL9 VSS cparasitic c=6f
xcwl10 WL10 VSS cparasitic c=6f
xcwl11 WL11 VSS cparasitic c=6f
xcwl12 WL12 VSS cparasitic c=6f
xcwl13 WL13 VSS cparasitic c=6f
xcwl14 WL14 VSS cparasitic c=6f
xcwl15 WL15 VSS cparasitic c=6f

* columns
xpre0 PCH_B BL0 BLB0 VDD precharge
xwd0 WDEN D_L0 BL0 BLB0 VDD VSS wrdrv
xpre1 PCH_B BL1 BLB1 VDD precharge
xwd1 WDEN D_L1 BL1 BLB1 VDD VSS wrdrv
xsa1 SAE BL1 BLB1 DOUT1 VDD VSS sa
xpre2 PCH_B BL2 BLB2 VDD precharge
xwd2 WDEN D_L2 BL2 BLB2 VDD VSS wrdrv
xsa2 SAE BL2 BLB2 DOUT2 VDD VSS sa
xpre3 PCH_B BL3 BLB3 VDD precharge
xwd3 WDEN D_L3 BL3 BLB3 VDD VSS wrdrv
xsa3 SAE BL3 BLB3 DOUT3 VDD VSS sa
xpre4 PCH_B BL4 BLB4 VDD precharge
xwd4 WDEN D_L4 BL4 BLB4 VDD VSS wrdrv
xsa4 SAE BL4 BLB4 DOUT4 VDD VSS sa
xpre5 PCH_B BL5 BLB5 VDD precharge
xwd5 WDEN D_L5 BL5 BLB5 VDD VSS wrdrv
xsa5 SAE BL5 BLB5 DOUT5 VDD VSS sa
xpre6 PCH_B BL6 BLB6 VDD precharge
xwd6 WDEN D_L6 BL6 BLB6 VDD VSS wrdrv
xsa6 SAE BL6 BLB6 DOUT6 VDD VSS sa
xpre7 PCH_B BL7 BLB7 VDD precharge
xwd7 WDEN D_L7 BL7 BLB7 VDD VSS wrdrv
xsa7 SAE BL7 BLB7 DOUT7 VDD VSS sa
xpre8 PCH_B BL8 BLB8 VDD precharge
xwd8 WDEN D_L8 BL8 BLB8 VDD VSS wrdrv
xsa8 SAE BL8 BLB8 DOUT8 VDD VSS sa
xpre9 PCH_B BL9 BLB9 VDD precharge
xwd9 WDEN D_L9 BL9 BLB9 VDD VSS wrdrv
xsa9 SAE BL9 BLB9 DOUT9 VDD VSS sa
xpre10 PCH_B BL10 BLB10 VDD precharge
xwd10 WDEN D_L10 BL10 BLB10 VDD VSS wrdrv
xsa10 SAE BL10 BLB10 DOUT10 VDD VSS sa
xpre11 PCH_B BL11 BLB11 VDD precharge
xwd11 WDEN D_L11 BL11 BLB11 VDD VSS wrdrv
xsa11 SAE BL11 BLB11 DOUT11 VDD VSS sa
xpre12 PCH_B BL12 BLB12 VDD precharge
xwd12 WDEN D_L12 BL12 BLB12 VDD VSS wrdrv
xsa12 SAE BL12 BLB12 DOUT12 VDD VSS sa
xpre13 PCH_B BL13 BLB13 VDD precharge
xwd13 WDEN D_L13 BL13 BLB13 VDD VSS wrdrv
xsa13 SAE BL13 BLB13 DOUT13 VDD VSS sa
xpre14 PCH_B BL14 BLB14 VDD precharge
xwd14 WDEN D_L14 BL14 BLB14 VDD VSS wrdrv
xsa14 SAE BL14 BLB14 DOUT14 VDD VSS sa
xpre15 PCH_B BL15 BLB15 VDD precharge
xwd15 WDEN D_L15 BL15 BLB15 VDD VSS wrdrv
xsa15 SAE BL15 BLB15 DOUT15 VDD VSS sa

* bitline wire along 16 rows
xcbl0 BL0 VSS cparasitic c=4f
xcblb0 BLB0 VSS cparasitic c=4f
xcbl1 BL1 VSS cparasitic c=4f
xcblb1 BLB1 VSS cparasitic c=4f
xcbl2 BL2 VSS cparasitic c=4f
xcblb2 BLB2 VSS cparasitic c=4f
xcbl3 BL3 VSS cparasitic c=4f
xcblb3 BLB3 VSS cparasitic c=4f
xcbl4 BL4 VSS cparasitic c=4f
xcblb4 BLB4 VSS cparasitic c=4f
xcbl5 BL5 VSS cparasitic c=4f
xcblb5 BLB5 VSS cparasitic c=4f
xcbl6 BL6 VSS cparasitic c=4f
xcblb6 BLB6 VSS cparasitic c=4f
xcbl7 BL7 VSS cparasitic c=4f
xcblb7 BLB7 VSS cparasitic c=4f
xcbl8 BL8 VSS cparasitic c=4f
xcblb8 BLB8 VSS cparasitic c=4f
xcbl9 BL9 VSS cparasitic c=4f
xcblb9 BLB9 VSS cparasitic c=4f
xcbl10 BL10 VSS cparasitic c=4f
xcblb10 BLB10 VSS cparasitic c=4f
xcbl11 BL11 VSS cparasitic c=4f
xcblb11 BLB11 VSS cparasitic c=4f
xcbl12 BL12 VSS cparasitic c=4f
xcblb12 BLB12 VSS cparasitic c=4f
xcbl13 BL13 VSS cparasitic c=4f
xcblb13 BLB13 VSS cparasitic c=4f
xcbl14 BL14 VSS cparasitic c=4f
xcblb14 BLB14 VSS cparasitic c=4f
xcbl15 BL15 VSS cparasitic c=4f
xcblb15 BLB15 VSS cparasitic c=4f
.ends sram16x16
