* array16: 16 rows of 16 bitcells, each with its wordline driver and row gates
* Typed out by netlist/levels.tcl; edit that script, not this file.

.include ../build/cells/mlwd.spice
.include ../build/cells/bitcell.spice

.subckt array16 PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 WLEN WR NA BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDDA VDDW VSS

* row 0
xrn0 PL0 PH0 WLEN WB0 VDDW VSS nand3_1
xrd0 WB0 WLIN0 VDDW VSS inv_8
xmlwd0 WLIN0 WR NA WL0 VDDW VSS mlwd
xc0_0 BL0 BLB0 WL0 VDDA VSS bitcell
xc0_1 BL1 BLB1 WL0 VDDA VSS bitcell
xc0_2 BL2 BLB2 WL0 VDDA VSS bitcell
xc0_3 BL3 BLB3 WL0 VDDA VSS bitcell
xc0_4 BL4 BLB4 WL0 VDDA VSS bitcell
xc0_5 BL5 BLB5 WL0 VDDA VSS bitcell
xc0_6 BL6 BLB6 WL0 VDDA VSS bitcell
xc0_7 BL7 BLB7 WL0 VDDA VSS bitcell
xc0_8 BL8 BLB8 WL0 VDDA VSS bitcell
xc0_9 BL9 BLB9 WL0 VDDA VSS bitcell
xc0_10 BL10 BLB10 WL0 VDDA VSS bitcell
xc0_11 BL11 BLB11 WL0 VDDA VSS bitcell
xc0_12 BL12 BLB12 WL0 VDDA VSS bitcell
xc0_13 BL13 BLB13 WL0 VDDA VSS bitcell
xc0_14 BL14 BLB14 WL0 VDDA VSS bitcell
xc0_15 BL15 BLB15 WL0 VDDA VSS bitcell

* row 1
xrn1 PL1 PH0 WLEN WB1 VDDW VSS nand3_1
xrd1 WB1 WLIN1 VDDW VSS inv_8
xmlwd1 WLIN1 WR NA WL1 VDDW VSS mlwd
xc1_0 BL0 BLB0 WL1 VDDA VSS bitcell
xc1_1 BL1 BLB1 WL1 VDDA VSS bitcell
xc1_2 BL2 BLB2 WL1 VDDA VSS bitcell
xc1_3 BL3 BLB3 WL1 VDDA VSS bitcell
xc1_4 BL4 BLB4 WL1 VDDA VSS bitcell
xc1_5 BL5 BLB5 WL1 VDDA VSS bitcell
xc1_6 BL6 BLB6 WL1 VDDA VSS bitcell
xc1_7 BL7 BLB7 WL1 VDDA VSS bitcell
xc1_8 BL8 BLB8 WL1 VDDA VSS bitcell
xc1_9 BL9 BLB9 WL1 VDDA VSS bitcell
xc1_10 BL10 BLB10 WL1 VDDA VSS bitcell
xc1_11 BL11 BLB11 WL1 VDDA VSS bitcell
xc1_12 BL12 BLB12 WL1 VDDA VSS bitcell
xc1_13 BL13 BLB13 WL1 VDDA VSS bitcell
xc1_14 BL14 BLB14 WL1 VDDA VSS bitcell
xc1_15 BL15 BLB15 WL1 VDDA VSS bitcell

* row 2
xrn2 PL2 PH0 WLEN WB2 VDDW VSS nand3_1
xrd2 WB2 WLIN2 VDDW VSS inv_8
xmlwd2 WLIN2 WR NA WL2 VDDW VSS mlwd
xc2_0 BL0 BLB0 WL2 VDDA VSS bitcell
xc2_1 BL1 BLB1 WL2 VDDA VSS bitcell
xc2_2 BL2 BLB2 WL2 VDDA VSS bitcell
xc2_3 BL3 BLB3 WL2 VDDA VSS bitcell
xc2_4 BL4 BLB4 WL2 VDDA VSS bitcell
xc2_5 BL5 BLB5 WL2 VDDA VSS bitcell
xc2_6 BL6 BLB6 WL2 VDDA VSS bitcell
xc2_7 BL7 BLB7 WL2 VDDA VSS bitcell
xc2_8 BL8 BLB8 WL2 VDDA VSS bitcell
xc2_9 BL9 BLB9 WL2 VDDA VSS bitcell
xc2_10 BL10 BLB10 WL2 VDDA VSS bitcell
xc2_11 BL11 BLB11 WL2 VDDA VSS bitcell
xc2_12 BL12 BLB12 WL2 VDDA VSS bitcell
xc2_13 BL13 BLB13 WL2 VDDA VSS bitcell
xc2_14 BL14 BLB14 WL2 VDDA VSS bitcell
xc2_15 BL15 BLB15 WL2 VDDA VSS bitcell

* row 3
xrn3 PL3 PH0 WLEN WB3 VDDW VSS nand3_1
xrd3 WB3 WLIN3 VDDW VSS inv_8
xmlwd3 WLIN3 WR NA WL3 VDDW VSS mlwd
xc3_0 BL0 BLB0 WL3 VDDA VSS bitcell
xc3_1 BL1 BLB1 WL3 VDDA VSS bitcell
xc3_2 BL2 BLB2 WL3 VDDA VSS bitcell
xc3_3 BL3 BLB3 WL3 VDDA VSS bitcell
xc3_4 BL4 BLB4 WL3 VDDA VSS bitcell
xc3_5 BL5 BLB5 WL3 VDDA VSS bitcell
xc3_6 BL6 BLB6 WL3 VDDA VSS bitcell
xc3_7 BL7 BLB7 WL3 VDDA VSS bitcell
xc3_8 BL8 BLB8 WL3 VDDA VSS bitcell
xc3_9 BL9 BLB9 WL3 VDDA VSS bitcell
xc3_10 BL10 BLB10 WL3 VDDA VSS bitcell
xc3_11 BL11 BLB11 WL3 VDDA VSS bitcell
xc3_12 BL12 BLB12 WL3 VDDA VSS bitcell
xc3_13 BL13 BLB13 WL3 VDDA VSS bitcell
xc3_14 BL14 BLB14 WL3 VDDA VSS bitcell
xc3_15 BL15 BLB15 WL3 VDDA VSS bitcell

* row 4
xrn4 PL0 PH1 WLEN WB4 VDDW VSS nand3_1
xrd4 WB4 WLIN4 VDDW VSS inv_8
xmlwd4 WLIN4 WR NA WL4 VDDW VSS mlwd
xc4_0 BL0 BLB0 WL4 VDDA VSS bitcell
xc4_1 BL1 BLB1 WL4 VDDA VSS bitcell
xc4_2 BL2 BLB2 WL4 VDDA VSS bitcell
xc4_3 BL3 BLB3 WL4 VDDA VSS bitcell
xc4_4 BL4 BLB4 WL4 VDDA VSS bitcell
xc4_5 BL5 BLB5 WL4 VDDA VSS bitcell
xc4_6 BL6 BLB6 WL4 VDDA VSS bitcell
xc4_7 BL7 BLB7 WL4 VDDA VSS bitcell
xc4_8 BL8 BLB8 WL4 VDDA VSS bitcell
xc4_9 BL9 BLB9 WL4 VDDA VSS bitcell
xc4_10 BL10 BLB10 WL4 VDDA VSS bitcell
xc4_11 BL11 BLB11 WL4 VDDA VSS bitcell
xc4_12 BL12 BLB12 WL4 VDDA VSS bitcell
xc4_13 BL13 BLB13 WL4 VDDA VSS bitcell
xc4_14 BL14 BLB14 WL4 VDDA VSS bitcell
xc4_15 BL15 BLB15 WL4 VDDA VSS bitcell

* row 5
xrn5 PL1 PH1 WLEN WB5 VDDW VSS nand3_1
xrd5 WB5 WLIN5 VDDW VSS inv_8
xmlwd5 WLIN5 WR NA WL5 VDDW VSS mlwd
xc5_0 BL0 BLB0 WL5 VDDA VSS bitcell
xc5_1 BL1 BLB1 WL5 VDDA VSS bitcell
xc5_2 BL2 BLB2 WL5 VDDA VSS bitcell
xc5_3 BL3 BLB3 WL5 VDDA VSS bitcell
xc5_4 BL4 BLB4 WL5 VDDA VSS bitcell
xc5_5 BL5 BLB5 WL5 VDDA VSS bitcell
xc5_6 BL6 BLB6 WL5 VDDA VSS bitcell
xc5_7 BL7 BLB7 WL5 VDDA VSS bitcell
xc5_8 BL8 BLB8 WL5 VDDA VSS bitcell
xc5_9 BL9 BLB9 WL5 VDDA VSS bitcell
xc5_10 BL10 BLB10 WL5 VDDA VSS bitcell
xc5_11 BL11 BLB11 WL5 VDDA VSS bitcell
xc5_12 BL12 BLB12 WL5 VDDA VSS bitcell
xc5_13 BL13 BLB13 WL5 VDDA VSS bitcell
xc5_14 BL14 BLB14 WL5 VDDA VSS bitcell
xc5_15 BL15 BLB15 WL5 VDDA VSS bitcell

* row 6
xrn6 PL2 PH1 WLEN WB6 VDDW VSS nand3_1
xrd6 WB6 WLIN6 VDDW VSS inv_8
xmlwd6 WLIN6 WR NA WL6 VDDW VSS mlwd
xc6_0 BL0 BLB0 WL6 VDDA VSS bitcell
xc6_1 BL1 BLB1 WL6 VDDA VSS bitcell
xc6_2 BL2 BLB2 WL6 VDDA VSS bitcell
xc6_3 BL3 BLB3 WL6 VDDA VSS bitcell
xc6_4 BL4 BLB4 WL6 VDDA VSS bitcell
xc6_5 BL5 BLB5 WL6 VDDA VSS bitcell
xc6_6 BL6 BLB6 WL6 VDDA VSS bitcell
xc6_7 BL7 BLB7 WL6 VDDA VSS bitcell
xc6_8 BL8 BLB8 WL6 VDDA VSS bitcell
xc6_9 BL9 BLB9 WL6 VDDA VSS bitcell
xc6_10 BL10 BLB10 WL6 VDDA VSS bitcell
xc6_11 BL11 BLB11 WL6 VDDA VSS bitcell
xc6_12 BL12 BLB12 WL6 VDDA VSS bitcell
xc6_13 BL13 BLB13 WL6 VDDA VSS bitcell
xc6_14 BL14 BLB14 WL6 VDDA VSS bitcell
xc6_15 BL15 BLB15 WL6 VDDA VSS bitcell

* row 7
xrn7 PL3 PH1 WLEN WB7 VDDW VSS nand3_1
xrd7 WB7 WLIN7 VDDW VSS inv_8
xmlwd7 WLIN7 WR NA WL7 VDDW VSS mlwd
xc7_0 BL0 BLB0 WL7 VDDA VSS bitcell
xc7_1 BL1 BLB1 WL7 VDDA VSS bitcell
xc7_2 BL2 BLB2 WL7 VDDA VSS bitcell
xc7_3 BL3 BLB3 WL7 VDDA VSS bitcell
xc7_4 BL4 BLB4 WL7 VDDA VSS bitcell
xc7_5 BL5 BLB5 WL7 VDDA VSS bitcell
xc7_6 BL6 BLB6 WL7 VDDA VSS bitcell
xc7_7 BL7 BLB7 WL7 VDDA VSS bitcell
xc7_8 BL8 BLB8 WL7 VDDA VSS bitcell
xc7_9 BL9 BLB9 WL7 VDDA VSS bitcell
xc7_10 BL10 BLB10 WL7 VDDA VSS bitcell
xc7_11 BL11 BLB11 WL7 VDDA VSS bitcell
xc7_12 BL12 BLB12 WL7 VDDA VSS bitcell
xc7_13 BL13 BLB13 WL7 VDDA VSS bitcell
xc7_14 BL14 BLB14 WL7 VDDA VSS bitcell
xc7_15 BL15 BLB15 WL7 VDDA VSS bitcell

* row 8
xrn8 PL0 PH2 WLEN WB8 VDDW VSS nand3_1
xrd8 WB8 WLIN8 VDDW VSS inv_8
xmlwd8 WLIN8 WR NA WL8 VDDW VSS mlwd
xc8_0 BL0 BLB0 WL8 VDDA VSS bitcell
xc8_1 BL1 BLB1 WL8 VDDA VSS bitcell
xc8_2 BL2 BLB2 WL8 VDDA VSS bitcell
xc8_3 BL3 BLB3 WL8 VDDA VSS bitcell
xc8_4 BL4 BLB4 WL8 VDDA VSS bitcell
xc8_5 BL5 BLB5 WL8 VDDA VSS bitcell
xc8_6 BL6 BLB6 WL8 VDDA VSS bitcell
xc8_7 BL7 BLB7 WL8 VDDA VSS bitcell
xc8_8 BL8 BLB8 WL8 VDDA VSS bitcell
xc8_9 BL9 BLB9 WL8 VDDA VSS bitcell
xc8_10 BL10 BLB10 WL8 VDDA VSS bitcell
xc8_11 BL11 BLB11 WL8 VDDA VSS bitcell
xc8_12 BL12 BLB12 WL8 VDDA VSS bitcell
xc8_13 BL13 BLB13 WL8 VDDA VSS bitcell
xc8_14 BL14 BLB14 WL8 VDDA VSS bitcell
xc8_15 BL15 BLB15 WL8 VDDA VSS bitcell

* row 9
xrn9 PL1 PH2 WLEN WB9 VDDW VSS nand3_1
xrd9 WB9 WLIN9 VDDW VSS inv_8
xmlwd9 WLIN9 WR NA WL9 VDDW VSS mlwd
xc9_0 BL0 BLB0 WL9 VDDA VSS bitcell
xc9_1 BL1 BLB1 WL9 VDDA VSS bitcell
xc9_2 BL2 BLB2 WL9 VDDA VSS bitcell
xc9_3 BL3 BLB3 WL9 VDDA VSS bitcell
xc9_4 BL4 BLB4 WL9 VDDA VSS bitcell
xc9_5 BL5 BLB5 WL9 VDDA VSS bitcell
xc9_6 BL6 BLB6 WL9 VDDA VSS bitcell
xc9_7 BL7 BLB7 WL9 VDDA VSS bitcell
xc9_8 BL8 BLB8 WL9 VDDA VSS bitcell
xc9_9 BL9 BLB9 WL9 VDDA VSS bitcell
xc9_10 BL10 BLB10 WL9 VDDA VSS bitcell
xc9_11 BL11 BLB11 WL9 VDDA VSS bitcell
xc9_12 BL12 BLB12 WL9 VDDA VSS bitcell
xc9_13 BL13 BLB13 WL9 VDDA VSS bitcell
xc9_14 BL14 BLB14 WL9 VDDA VSS bitcell
xc9_15 BL15 BLB15 WL9 VDDA VSS bitcell

* row 10
xrn10 PL2 PH2 WLEN WB10 VDDW VSS nand3_1
xrd10 WB10 WLIN10 VDDW VSS inv_8
xmlwd10 WLIN10 WR NA WL10 VDDW VSS mlwd
xc10_0 BL0 BLB0 WL10 VDDA VSS bitcell
xc10_1 BL1 BLB1 WL10 VDDA VSS bitcell
xc10_2 BL2 BLB2 WL10 VDDA VSS bitcell
xc10_3 BL3 BLB3 WL10 VDDA VSS bitcell
xc10_4 BL4 BLB4 WL10 VDDA VSS bitcell
xc10_5 BL5 BLB5 WL10 VDDA VSS bitcell
xc10_6 BL6 BLB6 WL10 VDDA VSS bitcell
xc10_7 BL7 BLB7 WL10 VDDA VSS bitcell
xc10_8 BL8 BLB8 WL10 VDDA VSS bitcell
xc10_9 BL9 BLB9 WL10 VDDA VSS bitcell
xc10_10 BL10 BLB10 WL10 VDDA VSS bitcell
xc10_11 BL11 BLB11 WL10 VDDA VSS bitcell
xc10_12 BL12 BLB12 WL10 VDDA VSS bitcell
xc10_13 BL13 BLB13 WL10 VDDA VSS bitcell
xc10_14 BL14 BLB14 WL10 VDDA VSS bitcell
xc10_15 BL15 BLB15 WL10 VDDA VSS bitcell

* row 11
xrn11 PL3 PH2 WLEN WB11 VDDW VSS nand3_1
xrd11 WB11 WLIN11 VDDW VSS inv_8
xmlwd11 WLIN11 WR NA WL11 VDDW VSS mlwd
xc11_0 BL0 BLB0 WL11 VDDA VSS bitcell
xc11_1 BL1 BLB1 WL11 VDDA VSS bitcell
xc11_2 BL2 BLB2 WL11 VDDA VSS bitcell
xc11_3 BL3 BLB3 WL11 VDDA VSS bitcell
xc11_4 BL4 BLB4 WL11 VDDA VSS bitcell
xc11_5 BL5 BLB5 WL11 VDDA VSS bitcell
xc11_6 BL6 BLB6 WL11 VDDA VSS bitcell
xc11_7 BL7 BLB7 WL11 VDDA VSS bitcell
xc11_8 BL8 BLB8 WL11 VDDA VSS bitcell
xc11_9 BL9 BLB9 WL11 VDDA VSS bitcell
xc11_10 BL10 BLB10 WL11 VDDA VSS bitcell
xc11_11 BL11 BLB11 WL11 VDDA VSS bitcell
xc11_12 BL12 BLB12 WL11 VDDA VSS bitcell
xc11_13 BL13 BLB13 WL11 VDDA VSS bitcell
xc11_14 BL14 BLB14 WL11 VDDA VSS bitcell
xc11_15 BL15 BLB15 WL11 VDDA VSS bitcell

* row 12
xrn12 PL0 PH3 WLEN WB12 VDDW VSS nand3_1
xrd12 WB12 WLIN12 VDDW VSS inv_8
xmlwd12 WLIN12 WR NA WL12 VDDW VSS mlwd
xc12_0 BL0 BLB0 WL12 VDDA VSS bitcell
xc12_1 BL1 BLB1 WL12 VDDA VSS bitcell
xc12_2 BL2 BLB2 WL12 VDDA VSS bitcell
xc12_3 BL3 BLB3 WL12 VDDA VSS bitcell
xc12_4 BL4 BLB4 WL12 VDDA VSS bitcell
xc12_5 BL5 BLB5 WL12 VDDA VSS bitcell
xc12_6 BL6 BLB6 WL12 VDDA VSS bitcell
xc12_7 BL7 BLB7 WL12 VDDA VSS bitcell
xc12_8 BL8 BLB8 WL12 VDDA VSS bitcell
xc12_9 BL9 BLB9 WL12 VDDA VSS bitcell
xc12_10 BL10 BLB10 WL12 VDDA VSS bitcell
xc12_11 BL11 BLB11 WL12 VDDA VSS bitcell
xc12_12 BL12 BLB12 WL12 VDDA VSS bitcell
xc12_13 BL13 BLB13 WL12 VDDA VSS bitcell
xc12_14 BL14 BLB14 WL12 VDDA VSS bitcell
xc12_15 BL15 BLB15 WL12 VDDA VSS bitcell

* row 13
xrn13 PL1 PH3 WLEN WB13 VDDW VSS nand3_1
xrd13 WB13 WLIN13 VDDW VSS inv_8
xmlwd13 WLIN13 WR NA WL13 VDDW VSS mlwd
xc13_0 BL0 BLB0 WL13 VDDA VSS bitcell
xc13_1 BL1 BLB1 WL13 VDDA VSS bitcell
xc13_2 BL2 BLB2 WL13 VDDA VSS bitcell
xc13_3 BL3 BLB3 WL13 VDDA VSS bitcell
xc13_4 BL4 BLB4 WL13 VDDA VSS bitcell
xc13_5 BL5 BLB5 WL13 VDDA VSS bitcell
xc13_6 BL6 BLB6 WL13 VDDA VSS bitcell
xc13_7 BL7 BLB7 WL13 VDDA VSS bitcell
xc13_8 BL8 BLB8 WL13 VDDA VSS bitcell
xc13_9 BL9 BLB9 WL13 VDDA VSS bitcell
xc13_10 BL10 BLB10 WL13 VDDA VSS bitcell
xc13_11 BL11 BLB11 WL13 VDDA VSS bitcell
xc13_12 BL12 BLB12 WL13 VDDA VSS bitcell
xc13_13 BL13 BLB13 WL13 VDDA VSS bitcell
xc13_14 BL14 BLB14 WL13 VDDA VSS bitcell
xc13_15 BL15 BLB15 WL13 VDDA VSS bitcell

* row 14
xrn14 PL2 PH3 WLEN WB14 VDDW VSS nand3_1
xrd14 WB14 WLIN14 VDDW VSS inv_8
xmlwd14 WLIN14 WR NA WL14 VDDW VSS mlwd
xc14_0 BL0 BLB0 WL14 VDDA VSS bitcell
xc14_1 BL1 BLB1 WL14 VDDA VSS bitcell
xc14_2 BL2 BLB2 WL14 VDDA VSS bitcell
xc14_3 BL3 BLB3 WL14 VDDA VSS bitcell
xc14_4 BL4 BLB4 WL14 VDDA VSS bitcell
xc14_5 BL5 BLB5 WL14 VDDA VSS bitcell
xc14_6 BL6 BLB6 WL14 VDDA VSS bitcell
xc14_7 BL7 BLB7 WL14 VDDA VSS bitcell
xc14_8 BL8 BLB8 WL14 VDDA VSS bitcell
xc14_9 BL9 BLB9 WL14 VDDA VSS bitcell
xc14_10 BL10 BLB10 WL14 VDDA VSS bitcell
xc14_11 BL11 BLB11 WL14 VDDA VSS bitcell
xc14_12 BL12 BLB12 WL14 VDDA VSS bitcell
xc14_13 BL13 BLB13 WL14 VDDA VSS bitcell
xc14_14 BL14 BLB14 WL14 VDDA VSS bitcell
xc14_15 BL15 BLB15 WL14 VDDA VSS bitcell

* row 15
xrn15 PL3 PH3 WLEN WB15 VDDW VSS nand3_1
xrd15 WB15 WLIN15 VDDW VSS inv_8
xmlwd15 WLIN15 WR NA WL15 VDDW VSS mlwd
xc15_0 BL0 BLB0 WL15 VDDA VSS bitcell
xc15_1 BL1 BLB1 WL15 VDDA VSS bitcell
xc15_2 BL2 BLB2 WL15 VDDA VSS bitcell
xc15_3 BL3 BLB3 WL15 VDDA VSS bitcell
xc15_4 BL4 BLB4 WL15 VDDA VSS bitcell
xc15_5 BL5 BLB5 WL15 VDDA VSS bitcell
xc15_6 BL6 BLB6 WL15 VDDA VSS bitcell
xc15_7 BL7 BLB7 WL15 VDDA VSS bitcell
xc15_8 BL8 BLB8 WL15 VDDA VSS bitcell
xc15_9 BL9 BLB9 WL15 VDDA VSS bitcell
xc15_10 BL10 BLB10 WL15 VDDA VSS bitcell
xc15_11 BL11 BLB11 WL15 VDDA VSS bitcell
xc15_12 BL12 BLB12 WL15 VDDA VSS bitcell
xc15_13 BL13 BLB13 WL15 VDDA VSS bitcell
xc15_14 BL14 BLB14 WL15 VDDA VSS bitcell
xc15_15 BL15 BLB15 WL15 VDDA VSS bitcell
.ends array16
