sram16x16 IR drop: supply of the far drivers and amplifiers, reads of rows 14 and 15 at tt

* Run from the folder that holds the resistance extraction sram16x16_rc.spice (layout/irdrop.tcl)
* and the kit's .spiceinit; benches/irdrop.tcl does both.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include sram16x16_rc.spice
.option method=gear reltol=1e-4 klu
.temp 25
.param vdd = 1.2

* supplies, straight onto the pins
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* clock, 20 MHz, first rising edge at 5 ns, three cycles
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 24.9n 50n 3)
rclk clk_src clk 200

* addresses, changed 0.3 ns after each rising edge
* The first read (row 1) only settles the latches. Row 14 is read at 55 ns by its driver on the
* left and row 15 at 105 ns by its driver on the right.
va0 a0_src 0 pwl(0 {vdd} 5.3n {vdd} 5.4n 0 55.3n 0 55.4n {vdd})
vaup aup_src 0 pwl(0 0 5.3n 0 5.4n {vdd})
vhigh high_src 0 {vdd}
vlow low_src 0 0
ra0 a0_src a0 200
ra1 aup_src a1 200
ra2 aup_src a2 200
ra3 aup_src a3 200
rce high_src ce 200
rwe low_src we 200
rtm low_src tm_noassist 200
rd0 low_src din0 200
rd1 low_src din1 200
rd2 low_src din2 200
rd3 low_src din3 200
rd4 low_src din4 200
rd5 low_src din5 200
rd6 low_src din6 200
rd7 low_src din7 200
rd8 low_src din8 200
rd9 low_src din9 200
rd10 low_src din10 200
rd11 low_src din11 200
rd12 low_src din12 200
rd13 low_src din13 200
rd14 low_src din14 200
rd15 low_src din15 200

* macro
xm clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12
+ din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 tm_noassist vdd 0 sram16x16_rc

* output loads: one cell input and a wire each
xld0 dout_buf0 dout0 vload 0 sg13g2_buf_1
xcw0 dout0 0 cparasitic c=10f
xld1 dout_buf1 dout1 vload 0 sg13g2_buf_1
xcw1 dout1 0 cparasitic c=10f
xld2 dout_buf2 dout2 vload 0 sg13g2_buf_1
xcw2 dout2 0 cparasitic c=10f
xld3 dout_buf3 dout3 vload 0 sg13g2_buf_1
xcw3 dout3 0 cparasitic c=10f
xld4 dout_buf4 dout4 vload 0 sg13g2_buf_1
xcw4 dout4 0 cparasitic c=10f
xld5 dout_buf5 dout5 vload 0 sg13g2_buf_1
xcw5 dout5 0 cparasitic c=10f
xld6 dout_buf6 dout6 vload 0 sg13g2_buf_1
xcw6 dout6 0 cparasitic c=10f
xld7 dout_buf7 dout7 vload 0 sg13g2_buf_1
xcw7 dout7 0 cparasitic c=10f
xld8 dout_buf8 dout8 vload 0 sg13g2_buf_1
xcw8 dout8 0 cparasitic c=10f
xld9 dout_buf9 dout9 vload 0 sg13g2_buf_1
xcw9 dout9 0 cparasitic c=10f
xld10 dout_buf10 dout10 vload 0 sg13g2_buf_1
xcw10 dout10 0 cparasitic c=10f
xld11 dout_buf11 dout11 vload 0 sg13g2_buf_1
xcw11 dout11 0 cparasitic c=10f
xld12 dout_buf12 dout12 vload 0 sg13g2_buf_1
xcw12 dout12 0 cparasitic c=10f
xld13 dout_buf13 dout13 vload 0 sg13g2_buf_1
xcw13 dout13 0 cparasitic c=10f
xld14 dout_buf14 dout14 vload 0 sg13g2_buf_1
xcw14 dout14 0 cparasitic c=10f
xld15 dout_buf15 dout15 vload 0 sg13g2_buf_1
xcw15 dout15 0 cparasitic c=10f

* cell states, a checkerboard, so that every DOUT moves in each read
* The transient starts from these states (uic), because the operating point of the flat
* extraction did not converge. The first read settles every latch before the measured ones.
.ic v(xm.q0_0)={vdd} v(xm.q0_1)=0 v(xm.q0_2)={vdd} v(xm.q0_3)=0 v(xm.q0_4)={vdd} v(xm.q0_5)=0 v(xm.q0_6)={vdd} v(xm.q0_7)=0
+ v(xm.q0_8)={vdd} v(xm.q0_9)=0 v(xm.q0_10)={vdd} v(xm.q0_11)=0 v(xm.q0_12)={vdd} v(xm.q0_13)=0 v(xm.q0_14)={vdd} v(xm.q0_15)=0
.ic v(xm.q1_0)=0 v(xm.q1_1)={vdd} v(xm.q1_2)=0 v(xm.q1_3)={vdd} v(xm.q1_4)=0 v(xm.q1_5)={vdd} v(xm.q1_6)=0 v(xm.q1_7)={vdd}
+ v(xm.q1_8)=0 v(xm.q1_9)={vdd} v(xm.q1_10)=0 v(xm.q1_11)={vdd} v(xm.q1_12)=0 v(xm.q1_13)={vdd} v(xm.q1_14)=0 v(xm.q1_15)={vdd}
.ic v(xm.q2_0)={vdd} v(xm.q2_1)=0 v(xm.q2_2)={vdd} v(xm.q2_3)=0 v(xm.q2_4)={vdd} v(xm.q2_5)=0 v(xm.q2_6)={vdd} v(xm.q2_7)=0
+ v(xm.q2_8)={vdd} v(xm.q2_9)=0 v(xm.q2_10)={vdd} v(xm.q2_11)=0 v(xm.q2_12)={vdd} v(xm.q2_13)=0 v(xm.q2_14)={vdd} v(xm.q2_15)=0
.ic v(xm.q3_0)=0 v(xm.q3_1)={vdd} v(xm.q3_2)=0 v(xm.q3_3)={vdd} v(xm.q3_4)=0 v(xm.q3_5)={vdd} v(xm.q3_6)=0 v(xm.q3_7)={vdd}
+ v(xm.q3_8)=0 v(xm.q3_9)={vdd} v(xm.q3_10)=0 v(xm.q3_11)={vdd} v(xm.q3_12)=0 v(xm.q3_13)={vdd} v(xm.q3_14)=0 v(xm.q3_15)={vdd}
.ic v(xm.q4_0)={vdd} v(xm.q4_1)=0 v(xm.q4_2)={vdd} v(xm.q4_3)=0 v(xm.q4_4)={vdd} v(xm.q4_5)=0 v(xm.q4_6)={vdd} v(xm.q4_7)=0
+ v(xm.q4_8)={vdd} v(xm.q4_9)=0 v(xm.q4_10)={vdd} v(xm.q4_11)=0 v(xm.q4_12)={vdd} v(xm.q4_13)=0 v(xm.q4_14)={vdd} v(xm.q4_15)=0
.ic v(xm.q5_0)=0 v(xm.q5_1)={vdd} v(xm.q5_2)=0 v(xm.q5_3)={vdd} v(xm.q5_4)=0 v(xm.q5_5)={vdd} v(xm.q5_6)=0 v(xm.q5_7)={vdd}
+ v(xm.q5_8)=0 v(xm.q5_9)={vdd} v(xm.q5_10)=0 v(xm.q5_11)={vdd} v(xm.q5_12)=0 v(xm.q5_13)={vdd} v(xm.q5_14)=0 v(xm.q5_15)={vdd}
.ic v(xm.q6_0)={vdd} v(xm.q6_1)=0 v(xm.q6_2)={vdd} v(xm.q6_3)=0 v(xm.q6_4)={vdd} v(xm.q6_5)=0 v(xm.q6_6)={vdd} v(xm.q6_7)=0
+ v(xm.q6_8)={vdd} v(xm.q6_9)=0 v(xm.q6_10)={vdd} v(xm.q6_11)=0 v(xm.q6_12)={vdd} v(xm.q6_13)=0 v(xm.q6_14)={vdd} v(xm.q6_15)=0
.ic v(xm.q7_0)=0 v(xm.q7_1)={vdd} v(xm.q7_2)=0 v(xm.q7_3)={vdd} v(xm.q7_4)=0 v(xm.q7_5)={vdd} v(xm.q7_6)=0 v(xm.q7_7)={vdd}
+ v(xm.q7_8)=0 v(xm.q7_9)={vdd} v(xm.q7_10)=0 v(xm.q7_11)={vdd} v(xm.q7_12)=0 v(xm.q7_13)={vdd} v(xm.q7_14)=0 v(xm.q7_15)={vdd}
.ic v(xm.q8_0)={vdd} v(xm.q8_1)=0 v(xm.q8_2)={vdd} v(xm.q8_3)=0 v(xm.q8_4)={vdd} v(xm.q8_5)=0 v(xm.q8_6)={vdd} v(xm.q8_7)=0
+ v(xm.q8_8)={vdd} v(xm.q8_9)=0 v(xm.q8_10)={vdd} v(xm.q8_11)=0 v(xm.q8_12)={vdd} v(xm.q8_13)=0 v(xm.q8_14)={vdd} v(xm.q8_15)=0
.ic v(xm.q9_0)=0 v(xm.q9_1)={vdd} v(xm.q9_2)=0 v(xm.q9_3)={vdd} v(xm.q9_4)=0 v(xm.q9_5)={vdd} v(xm.q9_6)=0 v(xm.q9_7)={vdd}
+ v(xm.q9_8)=0 v(xm.q9_9)={vdd} v(xm.q9_10)=0 v(xm.q9_11)={vdd} v(xm.q9_12)=0 v(xm.q9_13)={vdd} v(xm.q9_14)=0 v(xm.q9_15)={vdd}
.ic v(xm.q10_0)={vdd} v(xm.q10_1)=0 v(xm.q10_2)={vdd} v(xm.q10_3)=0 v(xm.q10_4)={vdd} v(xm.q10_5)=0 v(xm.q10_6)={vdd} v(xm.q10_7)=0
+ v(xm.q10_8)={vdd} v(xm.q10_9)=0 v(xm.q10_10)={vdd} v(xm.q10_11)=0 v(xm.q10_12)={vdd} v(xm.q10_13)=0 v(xm.q10_14)={vdd} v(xm.q10_15)=0
.ic v(xm.q11_0)=0 v(xm.q11_1)={vdd} v(xm.q11_2)=0 v(xm.q11_3)={vdd} v(xm.q11_4)=0 v(xm.q11_5)={vdd} v(xm.q11_6)=0 v(xm.q11_7)={vdd}
+ v(xm.q11_8)=0 v(xm.q11_9)={vdd} v(xm.q11_10)=0 v(xm.q11_11)={vdd} v(xm.q11_12)=0 v(xm.q11_13)={vdd} v(xm.q11_14)=0 v(xm.q11_15)={vdd}
.ic v(xm.q12_0)={vdd} v(xm.q12_1)=0 v(xm.q12_2)={vdd} v(xm.q12_3)=0 v(xm.q12_4)={vdd} v(xm.q12_5)=0 v(xm.q12_6)={vdd} v(xm.q12_7)=0
+ v(xm.q12_8)={vdd} v(xm.q12_9)=0 v(xm.q12_10)={vdd} v(xm.q12_11)=0 v(xm.q12_12)={vdd} v(xm.q12_13)=0 v(xm.q12_14)={vdd} v(xm.q12_15)=0
.ic v(xm.q13_0)=0 v(xm.q13_1)={vdd} v(xm.q13_2)=0 v(xm.q13_3)={vdd} v(xm.q13_4)=0 v(xm.q13_5)={vdd} v(xm.q13_6)=0 v(xm.q13_7)={vdd}
+ v(xm.q13_8)=0 v(xm.q13_9)={vdd} v(xm.q13_10)=0 v(xm.q13_11)={vdd} v(xm.q13_12)=0 v(xm.q13_13)={vdd} v(xm.q13_14)=0 v(xm.q13_15)={vdd}
.ic v(xm.q14_0)={vdd} v(xm.q14_1)=0 v(xm.q14_2)={vdd} v(xm.q14_3)=0 v(xm.q14_4)={vdd} v(xm.q14_5)=0 v(xm.q14_6)={vdd} v(xm.q14_7)=0
+ v(xm.q14_8)={vdd} v(xm.q14_9)=0 v(xm.q14_10)={vdd} v(xm.q14_11)=0 v(xm.q14_12)={vdd} v(xm.q14_13)=0 v(xm.q14_14)={vdd} v(xm.q14_15)=0
.ic v(xm.q15_0)=0 v(xm.q15_1)={vdd} v(xm.q15_2)=0 v(xm.q15_3)={vdd} v(xm.q15_4)=0 v(xm.q15_5)={vdd} v(xm.q15_6)=0 v(xm.q15_7)={vdd}
+ v(xm.q15_8)=0 v(xm.q15_9)={vdd} v(xm.q15_10)=0 v(xm.q15_11)={vdd} v(xm.q15_12)=0 v(xm.q15_13)={vdd} v(xm.q15_14)=0 v(xm.q15_15)={vdd}

.save v(vdd) i(vdd) v(xm.driver14) v(xm.driver15) v(xm.ring_left) v(xm.ring_right)
+ v(xm.sa0) v(xm.sa1) v(xm.sa2) v(xm.sa3) v(xm.sa4) v(xm.sa5) v(xm.sa6) v(xm.sa7)
+ v(xm.sa8) v(xm.sa9) v(xm.sa10) v(xm.sa11) v(xm.sa12) v(xm.sa13) v(xm.sa14) v(xm.sa15)
.tran 0.01n 155n 0 0.5n uic

.control
set num_threads=1
run
echo "irdrop: simulation done, measuring"

* largest drop from the pin at every probe over the reads of rows 14 and 15
* layout/irdrop.tcl labels the probes: driver14 and driver15 at the inner end of the far
* drivers' VDD rails beside WL, sa0 to sa15 on each amplifier's VDD label, and ring_left and
* ring_right at the ring's bottom corners.
let found = 0
foreach node driver14 driver15 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 ring_left ring_right
  let drop_$node = (v(vdd) - v(xm.$node)) * 1000
  meas tran peak_$node max drop_$node from=55n to=155n
  let found = found + 1 + 0 * peak_$node
end
let supply_ma = -i(vdd) * 1000
meas tran current_ma max supply_ma from=55n to=155n

* worst probe of each group
let drop_driver = -1e9
set driver_node = none
foreach node driver14 driver15
  if peak_$node > drop_driver
    let drop_driver = peak_$node
    set driver_node = $node
  end
end
let drop_amplifier = -1e9
set amplifier_node = none
foreach node sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15
  if peak_$node > drop_amplifier
    let drop_amplifier = peak_$node
    set amplifier_node = $node
  end
end
let drop_ring = -1e9
set ring_node = none
foreach node ring_left ring_right
  if peak_$node > drop_ring
    let drop_ring = peak_$node
    set ring_node = $node
  end
end

* figures, only when every probe was measured
echo "irdrop: peak supply current $&current_ma mA"
if found = 20
  echo "drop_driver_mv = $&drop_driver"
  echo "driver_node = $driver_node"
  echo "drop_amplifier_mv = $&drop_amplifier"
  echo "amplifier_node = $amplifier_node"
  echo "drop_ring_mv = $&drop_ring"
  echo "ring_node = $ring_node"
else
  echo "irdrop: only $&found of 20 probes measured"
end
.endc

.end
