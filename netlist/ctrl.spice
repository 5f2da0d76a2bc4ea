* ctrl: access timing from the clock

.subckt ctrl CLK CE_L WE_L TM_NOASSIST PCH_B LOPEN WLEN WDEN SAE WR NA VDD VSS

* clock buffer
xclkb CLK CLKB VDD VSS inv_4
xclki CLKB CLKI VDD VSS inv_4

* delay chain, about 0.1 ns a stage at tt
xd1 CLKI D1 VDD VSS dly_1
xd2 D1 T2 VDD VSS dly_1
xd3 T2 D3 VDD VSS dly_1
xd4 D3 T4 VDD VSS dly_1
xd5 T4 D5 VDD VSS dly_1
xd6 D5 T6 VDD VSS dly_1
xd7 T6 D7 VDD VSS dly_1
xd8 D7 T8 VDD VSS dly_1

* precharge off from the rising edge until T6 has fallen
xpn CLKI T6 PCH_N VDD VSS nor2_1
xpb PCH_N PCH_B VDD VSS inv_8

* latches open only while CLK is low and precharge is on
* CLKB closes them, two stages from the pin, because the inputs may move 0.3 ns after the edge.
xln CLKB PCH_N LOPEN_N VDD VSS nand2_4
xlb LOPEN_N LOPEN VDD VSS inv_8

* wordline enable after precharge is off
xwn CLKI T2 CE_L WLEN_N VDD VSS nand3_1
xwb WLEN_N WLEN VDD VSS inv_4

* write drivers held until the wordline is low
xdo CLKI T4 DEN_N VDD VSS nor2_1
xdi DEN_N DEN VDD VSS inv_1
xdn WE_L CE_L DEN WDEN_N VDD VSS nand3_1
xdb WDEN_N WDEN VDD VSS inv_8

* sense enable on reads only, dropped with CLK
* SAE falls with CLK itself, so it is low before the latches reopen.
xceb CE_L CE_N VDD VSS inv_1
xrd CE_N WE_L RDEN VDD VSS nor2_1
xsn CLKI T8 RDEN SAE_N VDD VSS nand3_1
xsb1 SAE_N SAE_X VDD VSS inv_1
xsb2 SAE_X SAE_Y VDD VSS inv_4
xsb3 SAE_Y SAE VDD VSS inv_16

* static mode lines
xwr1 WE_L WR_N VDD VSS inv_1
xwr2 WR_N WR VDD VSS inv_4
xna1 TM_NOASSIST NA_N VDD VSS inv_1
xna2 NA_N NA VDD VSS inv_4

.ends ctrl
