* sa_top: amplifiers of the odd columns
* Typed out by netlist/levels.tcl; edit that script, not this file.

.include ../build/cells/sa.spice

.subckt sa_top SAE BL1 BLB1 BL3 BLB3 BL5 BLB5 BL7 BLB7 BL9 BLB9 BL11 BLB11 BL13 BLB13 BL15 BLB15 DOUT1 DOUT3 DOUT5 DOUT7 DOUT9 DOUT11 DOUT13 DOUT15 VDDP VSS
xsa1 SAE BL1 BLB1 DOUT1 VDDP VSS sa
xsa3 SAE BL3 BLB3 DOUT3 VDDP VSS sa
xsa5 SAE BL5 BLB5 DOUT5 VDDP VSS sa
xsa7 SAE BL7 BLB7 DOUT7 VDDP VSS sa
xsa9 SAE BL9 BLB9 DOUT9 VDDP VSS sa
xsa11 SAE BL11 BLB11 DOUT11 VDDP VSS sa
xsa13 SAE BL13 BLB13 DOUT13 VDDP VSS sa
xsa15 SAE BL15 BLB15 DOUT15 VDDP VSS sa
.ends sa_top
