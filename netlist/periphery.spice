* periphery: access timing, predecode and the control latches
* Typed out by netlist/levels.tcl; edit that script, not this file.

.include ctrl.spice

.subckt periphery CLK CE WE A0 A1 A2 A3 TM_NOASSIST PCH_B LOPEN WLEN WDEN SAE WR NA PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 VDDP VDD VSS

* input latches
xlCE LOPEN CE CE_L VDD VSS in_latch
xlWE LOPEN WE WE_L VDD VSS in_latch
xlA0 LOPEN A0 A0_L VDD VSS in_latch
xlA1 LOPEN A1 A1_L VDD VSS in_latch
xlA2 LOPEN A2 A2_L VDD VSS in_latch
xlA3 LOPEN A3 A3_L VDD VSS in_latch

* timing
xctrl CLK CE_L WE_L TM_NOASSIST PCH_B LOPEN WLEN WDEN SAE WR NA VDDP VSS ctrl

* address complements
xai0 A0_L A0B VDDP VSS inv_1
xai1 A1_L A1B VDDP VSS inv_1
xai2 A2_L A2B VDDP VSS inv_1
xai3 A3_L A3B VDDP VSS inv_1

* predecode, one line high for each pair
xpl0 A0_L A1_L PL0 VDDP VSS nor2_1
xpl1 A0B A1_L PL1 VDDP VSS nor2_1
xpl2 A0_L A1B PL2 VDDP VSS nor2_1
xpl3 A0B A1B PL3 VDDP VSS nor2_1
xph0 A2_L A3_L PH0 VDDP VSS nor2_1
xph1 A2B A3_L PH1 VDDP VSS nor2_1
xph2 A2_L A3B PH2 VDDP VSS nor2_1
xph3 A2B A3B PH3 VDDP VSS nor2_1
.ends periphery
