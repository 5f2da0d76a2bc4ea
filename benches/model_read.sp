sram16x16 model read: access times of word 0 on the transistor macro

.include ../netlist/macro.spice

* supplies
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* clock, 20 MHz, through the pad's source resistance
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 24.9n 50n)
rclk clk_src clk 200

* inputs, changed 0.3 ns after each rising edge
* Word 0 gets P (ones in even columns) at 10 ns and is read at 60 ns. It gets the inverse at 110 ns
* and is read at 160 ns.
vwe we_src 0 pwl(0 {vdd} 10.3n {vdd} 10.4n 0 60.3n 0 60.4n {vdd} 110.3n {vdd} 110.4n 0)
vdeven deven_src 0 pwl(0 {vdd} 60.3n {vdd} 60.4n 0)
vdodd dodd_src 0 pwl(0 0 60.3n 0 60.4n {vdd})
vhigh high_src 0 {vdd}
vlow low_src 0 0
rce high_src ce 200
rwe we_src we 200
rtm low_src tm_noassist 200
ra0 low_src a0 200
ra1 low_src a1 200
ra2 low_src a2 200
ra3 low_src a3 200
rd0 deven_src din0 200
rd1 dodd_src din1 200
rd2 deven_src din2 200
rd3 dodd_src din3 200
rd4 deven_src din4 200
rd5 dodd_src din5 200
rd6 deven_src din6 200
rd7 dodd_src din7 200
rd8 deven_src din8 200
rd9 dodd_src din9 200
rd10 deven_src din10 200
rd11 dodd_src din11 200
rd12 deven_src din12 200
rd13 dodd_src din13 200
rd14 deven_src din14 200
rd15 dodd_src din15 200

* macro
xm clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12
+ din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 tm_noassist vdd 0 sram16x16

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

* DOUT starts as the inverse of P, so that both reads move every bit
.ic v(dout0)=0 v(dout1)={vdd} v(dout2)=0 v(dout3)={vdd} v(dout4)=0 v(dout5)={vdd} v(dout6)=0
+ v(dout7)={vdd} v(dout8)=0 v(dout9)={vdd} v(dout10)=0 v(dout11)={vdd} v(dout12)=0 v(dout13)={vdd}
+ v(dout14)=0 v(dout15)={vdd}

* rows 1 to 15 hold zeros
* The operating point leaves their cells metastable otherwise, and nothing writes them.
.ic v(xm.xarr.xc1_0.q)=0 v(xm.xarr.xc1_1.q)=0 v(xm.xarr.xc1_2.q)=0 v(xm.xarr.xc1_3.q)=0 v(xm.xarr.xc1_4.q)=0 v(xm.xarr.xc1_5.q)=0 v(xm.xarr.xc1_6.q)=0 v(xm.xarr.xc1_7.q)=0
+ v(xm.xarr.xc1_8.q)=0 v(xm.xarr.xc1_9.q)=0 v(xm.xarr.xc1_10.q)=0 v(xm.xarr.xc1_11.q)=0 v(xm.xarr.xc1_12.q)=0 v(xm.xarr.xc1_13.q)=0 v(xm.xarr.xc1_14.q)=0 v(xm.xarr.xc1_15.q)=0
+ v(xm.xarr.xc2_0.q)=0 v(xm.xarr.xc2_1.q)=0 v(xm.xarr.xc2_2.q)=0 v(xm.xarr.xc2_3.q)=0 v(xm.xarr.xc2_4.q)=0 v(xm.xarr.xc2_5.q)=0 v(xm.xarr.xc2_6.q)=0 v(xm.xarr.xc2_7.q)=0
+ v(xm.xarr.xc2_8.q)=0 v(xm.xarr.xc2_9.q)=0 v(xm.xarr.xc2_10.q)=0 v(xm.xarr.xc2_11.q)=0 v(xm.xarr.xc2_12.q)=0 v(xm.xarr.xc2_13.q)=0 v(xm.xarr.xc2_14.q)=0 v(xm.xarr.xc2_15.q)=0
+ v(xm.xarr.xc3_0.q)=0 v(xm.xarr.xc3_1.q)=0 v(xm.xarr.xc3_2.q)=0 v(xm.xarr.xc3_3.q)=0 v(xm.xarr.xc3_4.q)=0 v(xm.xarr.xc3_5.q)=0 v(xm.xarr.xc3_6.q)=0 v(xm.xarr.xc3_7.q)=0
+ v(xm.xarr.xc3_8.q)=0 v(xm.xarr.xc3_9.q)=0 v(xm.xarr.xc3_10.q)=0 v(xm.xarr.xc3_11.q)=0 v(xm.xarr.xc3_12.q)=0 v(xm.xarr.xc3_13.q)=0 v(xm.xarr.xc3_14.q)=0 v(xm.xarr.xc3_15.q)=0
+ v(xm.xarr.xc4_0.q)=0 v(xm.xarr.xc4_1.q)=0 v(xm.xarr.xc4_2.q)=0 v(xm.xarr.xc4_3.q)=0 v(xm.xarr.xc4_4.q)=0 v(xm.xarr.xc4_5.q)=0 v(xm.xarr.xc4_6.q)=0 v(xm.xarr.xc4_7.q)=0
+ v(xm.xarr.xc4_8.q)=0 v(xm.xarr.xc4_9.q)=0 v(xm.xarr.xc4_10.q)=0 v(xm.xarr.xc4_11.q)=0 v(xm.xarr.xc4_12.q)=0 v(xm.xarr.xc4_13.q)=0 v(xm.xarr.xc4_14.q)=0 v(xm.xarr.xc4_15.q)=0
+ v(xm.xarr.xc5_0.q)=0 v(xm.xarr.xc5_1.q)=0 v(xm.xarr.xc5_2.q)=0 v(xm.xarr.xc5_3.q)=0 v(xm.xarr.xc5_4.q)=0 v(xm.xarr.xc5_5.q)=0 v(xm.xarr.xc5_6.q)=0 v(xm.xarr.xc5_7.q)=0
+ v(xm.xarr.xc5_8.q)=0 v(xm.xarr.xc5_9.q)=0 v(xm.xarr.xc5_10.q)=0 v(xm.xarr.xc5_11.q)=0 v(xm.xarr.xc5_12.q)=0 v(xm.xarr.xc5_13.q)=0 v(xm.xarr.xc5_14.q)=0 v(xm.xarr.xc5_15.q)=0
+ v(xm.xarr.xc6_0.q)=0 v(xm.xarr.xc6_1.q)=0 v(xm.xarr.xc6_2.q)=0 v(xm.xarr.xc6_3.q)=0 v(xm.xarr.xc6_4.q)=0 v(xm.xarr.xc6_5.q)=0 v(xm.xarr.xc6_6.q)=0 v(xm.xarr.xc6_7.q)=0
+ v(xm.xarr.xc6_8.q)=0 v(xm.xarr.xc6_9.q)=0 v(xm.xarr.xc6_10.q)=0 v(xm.xarr.xc6_11.q)=0 v(xm.xarr.xc6_12.q)=0 v(xm.xarr.xc6_13.q)=0 v(xm.xarr.xc6_14.q)=0 v(xm.xarr.xc6_15.q)=0
+ v(xm.xarr.xc7_0.q)=0 v(xm.xarr.xc7_1.q)=0 v(xm.xarr.xc7_2.q)=0 v(xm.xarr.xc7_3.q)=0 v(xm.xarr.xc7_4.q)=0 v(xm.xarr.xc7_5.q)=0 v(xm.xarr.xc7_6.q)=0 v(xm.xarr.xc7_7.q)=0
+ v(xm.xarr.xc7_8.q)=0 v(xm.xarr.xc7_9.q)=0 v(xm.xarr.xc7_10.q)=0 v(xm.xarr.xc7_11.q)=0 v(xm.xarr.xc7_12.q)=0 v(xm.xarr.xc7_13.q)=0 v(xm.xarr.xc7_14.q)=0 v(xm.xarr.xc7_15.q)=0
+ v(xm.xarr.xc8_0.q)=0 v(xm.xarr.xc8_1.q)=0 v(xm.xarr.xc8_2.q)=0 v(xm.xarr.xc8_3.q)=0 v(xm.xarr.xc8_4.q)=0 v(xm.xarr.xc8_5.q)=0 v(xm.xarr.xc8_6.q)=0 v(xm.xarr.xc8_7.q)=0
+ v(xm.xarr.xc8_8.q)=0 v(xm.xarr.xc8_9.q)=0 v(xm.xarr.xc8_10.q)=0 v(xm.xarr.xc8_11.q)=0 v(xm.xarr.xc8_12.q)=0 v(xm.xarr.xc8_13.q)=0 v(xm.xarr.xc8_14.q)=0 v(xm.xarr.xc8_15.q)=0
+ v(xm.xarr.xc9_0.q)=0 v(xm.xarr.xc9_1.q)=0 v(xm.xarr.xc9_2.q)=0 v(xm.xarr.xc9_3.q)=0 v(xm.xarr.xc9_4.q)=0 v(xm.xarr.xc9_5.q)=0 v(xm.xarr.xc9_6.q)=0 v(xm.xarr.xc9_7.q)=0
+ v(xm.xarr.xc9_8.q)=0 v(xm.xarr.xc9_9.q)=0 v(xm.xarr.xc9_10.q)=0 v(xm.xarr.xc9_11.q)=0 v(xm.xarr.xc9_12.q)=0 v(xm.xarr.xc9_13.q)=0 v(xm.xarr.xc9_14.q)=0 v(xm.xarr.xc9_15.q)=0
+ v(xm.xarr.xc10_0.q)=0 v(xm.xarr.xc10_1.q)=0 v(xm.xarr.xc10_2.q)=0 v(xm.xarr.xc10_3.q)=0 v(xm.xarr.xc10_4.q)=0 v(xm.xarr.xc10_5.q)=0 v(xm.xarr.xc10_6.q)=0 v(xm.xarr.xc10_7.q)=0
+ v(xm.xarr.xc10_8.q)=0 v(xm.xarr.xc10_9.q)=0 v(xm.xarr.xc10_10.q)=0 v(xm.xarr.xc10_11.q)=0 v(xm.xarr.xc10_12.q)=0 v(xm.xarr.xc10_13.q)=0 v(xm.xarr.xc10_14.q)=0 v(xm.xarr.xc10_15.q)=0
+ v(xm.xarr.xc11_0.q)=0 v(xm.xarr.xc11_1.q)=0 v(xm.xarr.xc11_2.q)=0 v(xm.xarr.xc11_3.q)=0 v(xm.xarr.xc11_4.q)=0 v(xm.xarr.xc11_5.q)=0 v(xm.xarr.xc11_6.q)=0 v(xm.xarr.xc11_7.q)=0
+ v(xm.xarr.xc11_8.q)=0 v(xm.xarr.xc11_9.q)=0 v(xm.xarr.xc11_10.q)=0 v(xm.xarr.xc11_11.q)=0 v(xm.xarr.xc11_12.q)=0 v(xm.xarr.xc11_13.q)=0 v(xm.xarr.xc11_14.q)=0 v(xm.xarr.xc11_15.q)=0
+ v(xm.xarr.xc12_0.q)=0 v(xm.xarr.xc12_1.q)=0 v(xm.xarr.xc12_2.q)=0 v(xm.xarr.xc12_3.q)=0 v(xm.xarr.xc12_4.q)=0 v(xm.xarr.xc12_5.q)=0 v(xm.xarr.xc12_6.q)=0 v(xm.xarr.xc12_7.q)=0
+ v(xm.xarr.xc12_8.q)=0 v(xm.xarr.xc12_9.q)=0 v(xm.xarr.xc12_10.q)=0 v(xm.xarr.xc12_11.q)=0 v(xm.xarr.xc12_12.q)=0 v(xm.xarr.xc12_13.q)=0 v(xm.xarr.xc12_14.q)=0 v(xm.xarr.xc12_15.q)=0
+ v(xm.xarr.xc13_0.q)=0 v(xm.xarr.xc13_1.q)=0 v(xm.xarr.xc13_2.q)=0 v(xm.xarr.xc13_3.q)=0 v(xm.xarr.xc13_4.q)=0 v(xm.xarr.xc13_5.q)=0 v(xm.xarr.xc13_6.q)=0 v(xm.xarr.xc13_7.q)=0
+ v(xm.xarr.xc13_8.q)=0 v(xm.xarr.xc13_9.q)=0 v(xm.xarr.xc13_10.q)=0 v(xm.xarr.xc13_11.q)=0 v(xm.xarr.xc13_12.q)=0 v(xm.xarr.xc13_13.q)=0 v(xm.xarr.xc13_14.q)=0 v(xm.xarr.xc13_15.q)=0
+ v(xm.xarr.xc14_0.q)=0 v(xm.xarr.xc14_1.q)=0 v(xm.xarr.xc14_2.q)=0 v(xm.xarr.xc14_3.q)=0 v(xm.xarr.xc14_4.q)=0 v(xm.xarr.xc14_5.q)=0 v(xm.xarr.xc14_6.q)=0 v(xm.xarr.xc14_7.q)=0
+ v(xm.xarr.xc14_8.q)=0 v(xm.xarr.xc14_9.q)=0 v(xm.xarr.xc14_10.q)=0 v(xm.xarr.xc14_11.q)=0 v(xm.xarr.xc14_12.q)=0 v(xm.xarr.xc14_13.q)=0 v(xm.xarr.xc14_14.q)=0 v(xm.xarr.xc14_15.q)=0
+ v(xm.xarr.xc15_0.q)=0 v(xm.xarr.xc15_1.q)=0 v(xm.xarr.xc15_2.q)=0 v(xm.xarr.xc15_3.q)=0 v(xm.xarr.xc15_4.q)=0 v(xm.xarr.xc15_5.q)=0 v(xm.xarr.xc15_6.q)=0 v(xm.xarr.xc15_7.q)=0
+ v(xm.xarr.xc15_8.q)=0 v(xm.xarr.xc15_9.q)=0 v(xm.xarr.xc15_10.q)=0 v(xm.xarr.xc15_11.q)=0 v(xm.xarr.xc15_12.q)=0 v(xm.xarr.xc15_13.q)=0 v(xm.xarr.xc15_14.q)=0 v(xm.xarr.xc15_15.q)=0

.save v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 0.05n 180n 0 2n

.control
run
echo "model_read: simulation done, measuring"
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran clk1 when v(clk)=$&half rise=1 td=58n
meas tran clk3 when v(clk)=$&half rise=1 td=158n

* DOUT against P before and after each read
* Even columns read one at 60 ns and zero at 160 ns, odd columns the other way round.
let wrong = 0
let rise_worst = 0
let fall_worst = 0
foreach bit 0 2 4 6 8 10 12 14
  meas tran before1_$bit find v(dout$bit) at=58n
  meas tran after1_$bit find v(dout$bit) at=105n
  meas tran after3_$bit find v(dout$bit) at=178n
  let wrong = wrong + (before1_$bit gt half) + (after1_$bit lt half) + (after3_$bit gt half)
  meas tran up_$bit when v(dout$bit)=$&half rise=1 td=58n
  meas tran down_$bit when v(dout$bit)=$&half fall=1 td=158n
  let rise = up_$bit - clk1
  let fall = down_$bit - clk3
  let rise_worst = (rise_worst + rise + abs(rise_worst - rise)) / 2
  let fall_worst = (fall_worst + fall + abs(fall_worst - fall)) / 2
end
foreach bit 1 3 5 7 9 11 13 15
  meas tran before1_$bit find v(dout$bit) at=58n
  meas tran after1_$bit find v(dout$bit) at=105n
  meas tran after3_$bit find v(dout$bit) at=178n
  let wrong = wrong + (before1_$bit lt half) + (after1_$bit gt half) + (after3_$bit lt half)
  meas tran down_$bit when v(dout$bit)=$&half fall=1 td=58n
  meas tran up_$bit when v(dout$bit)=$&half rise=1 td=158n
  let fall = down_$bit - clk1
  let rise = up_$bit - clk3
  let rise_worst = (rise_worst + rise + abs(rise_worst - rise)) / 2
  let fall_worst = (fall_worst + fall + abs(fall_worst - fall)) / 2
end

* latest rising and falling access
let t_rise = rise_worst * 1e9
let t_fall = fall_worst * 1e9
echo "t_rise_ns = $&t_rise"
echo "t_fall_ns = $&t_fall"
echo "wrong_bits = $&wrong"
.endc

.end
