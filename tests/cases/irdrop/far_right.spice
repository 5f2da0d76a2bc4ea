* Made-up macro: far_left with the worst probes moved to the other side. The worst are
* driver15 (8 mV), sa2 (6 mV) and ring_right (2 mV). A 4 mA pulse on driver14 before 55 ns
* lies outside the measured reads.
.subckt sram16x16_rc CLK CE WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9
+ DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8
+ DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 TM_NOASSIST VDD VSS
rdriver14 VDD driver14 5
idriver14 driver14 VSS pulse(0 1m 70n 0.1n 0.1n 5n 200n)
iearly driver14 VSS pulse(0 4m 20n 0.1n 0.1n 5n 200n)
rdriver15 VDD driver15 8
idriver15 driver15 VSS pulse(0 1m 120n 0.1n 0.1n 5n 200n)
rsa0 VDD sa0 1
rsa1 VDD sa1 1
rsa2 VDD sa2 6
isa2 sa2 VSS pulse(0 1m 130n 0.1n 0.1n 5n 200n)
rsa3 VDD sa3 1
rsa4 VDD sa4 1
rsa5 VDD sa5 1
rsa6 VDD sa6 1
rsa7 VDD sa7 1
rsa8 VDD sa8 1
rsa9 VDD sa9 3
isa9 sa9 VSS pulse(0 1m 90n 0.1n 0.1n 5n 200n)
rsa10 VDD sa10 1
rsa11 VDD sa11 1
rsa12 VDD sa12 1
rsa13 VDD sa13 1
rsa14 VDD sa14 1
rsa15 VDD sa15 1
rring_left VDD ring_left 1
iring_left ring_left VSS pulse(0 1m 60n 0.1n 0.1n 5n 200n)
rring_right VDD ring_right 2
iring_right ring_right VSS pulse(0 1m 110n 0.1n 0.1n 5n 200n)
.ends
