* dec4to16: row decoder with wordline-input drivers
* Typed out by netlist/levels.tcl; edit that script, not this file.

.subckt dec4to16 A0 A1 A2 A3 WLEN WLIN0 WLIN1 WLIN2 WLIN3 WLIN4 WLIN5 WLIN6 WLIN7 WLIN8 WLIN9 WLIN10 WLIN11 WLIN12 WLIN13 WLIN14 WLIN15 VDD VSS

* address complements
xai0 A0 A0B VDD VSS inv_1
xai1 A1 A1B VDD VSS inv_1
xai2 A2 A2B VDD VSS inv_1
xai3 A3 A3B VDD VSS inv_1

* predecode, one line high for each pair
xpl0 A0 A1 PL0 VDD VSS nor2_1
xpl1 A0B A1 PL1 VDD VSS nor2_1
xpl2 A0 A1B PL2 VDD VSS nor2_1
xpl3 A0B A1B PL3 VDD VSS nor2_1
xph0 A2 A3 PH0 VDD VSS nor2_1
xph1 A2B A3 PH1 VDD VSS nor2_1
xph2 A2 A3B PH2 VDD VSS nor2_1
xph3 A2B A3B PH3 VDD VSS nor2_1

* enable wire along 16 rows
xcwlen WLEN VSS cparasitic c=12f

* row gates
* The inv_8 sources the whole wordline charge through the driver's TG1.
xrn0 PL0 PH0 WLEN WB0 VDD VSS nand3_1
xrd0 WB0 WLIN0 VDD VSS inv_8
xrn1 PL1 PH0 WLEN WB1 VDD VSS nand3_1
xrd1 WB1 WLIN1 VDD VSS inv_8
xrn2 PL2 PH0 WLEN WB2 VDD VSS nand3_1
xrd2 WB2 WLIN2 VDD VSS inv_8
xrn3 PL3 PH0 WLEN WB3 VDD VSS nand3_1
xrd3 WB3 WLIN3 VDD VSS inv_8
xrn4 PL0 PH1 WLEN WB4 VDD VSS nand3_1
xrd4 WB4 WLIN4 VDD VSS inv_8
xrn5 PL1 PH1 WLEN WB5 VDD VSS nand3_1
xrd5 WB5 WLIN5 VDD VSS inv_8
xrn6 PL2 PH1 WLEN WB6 VDD VSS nand3_1
xrd6 WB6 WLIN6 VDD VSS inv_8
xrn7 PL3 PH1 WLEN WB7 VDD VSS nand3_1
xrd7 WB7 WLIN7 VDD VSS inv_8
xrn8 PL0 PH2 WLEN WB8 VDD VSS nand3_1
xrd8 WB8 WLIN8 VDD VSS inv_8
xrn9 PL1 PH2 WLEN WB9 VDD VSS nand3_1
xrd9 WB9 WLIN9 VDD VSS inv_8
xrn10 PL2 PH2 WLEN WB10 VDD VSS nand3_1
xrd10 WB10 WLIN10 VDD VSS inv_8
xrn11 PL3 PH2 WLEN WB11 VDD VSS nand3_1
xrd11 WB11 WLIN11 VDD VSS inv_8
xrn12 PL0 PH3 WLEN WB12 VDD VSS nand3_1
xrd12 WB12 WLIN12 VDD VSS inv_8
xrn13 PL1 PH3 WLEN WB13 VDD VSS nand3_1
xrd13 WB13 WLIN13 VDD VSS inv_8
xrn14 PL2 PH3 WLEN WB14 VDD VSS nand3_1
xrd14 WB14 WLIN14 VDD VSS inv_8
xrn15 PL3 PH3 WLEN WB15 VDD VSS nand3_1
xrd15 WB15 WLIN15 VDD VSS inv_8
.ends dec4to16
