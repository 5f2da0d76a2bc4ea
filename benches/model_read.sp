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
.ic v(xm.xrow1.xc0.q)=0 v(xm.xrow1.xc1.q)=0 v(xm.xrow1.xc2.q)=0 v(xm.xrow1.xc3.q)=0 v(xm.xrow1.xc4.q)=0 v(xm.xrow1.xc5.q)=0 v(xm.xrow1.xc6.q)=0 v(xm.xrow1.xc7.q)=0
+ v(xm.xrow1.xc8.q)=0 v(xm.xrow1.xc9.q)=0 v(xm.xrow1.xc10.q)=0 v(xm.xrow1.xc11.q)=0 v(xm.xrow1.xc12.q)=0 v(xm.xrow1.xc13.q)=0 v(xm.xrow1.xc14.q)=0 v(xm.xrow1.xc15.q)=0
+ v(xm.xrow2.xc0.q)=0 v(xm.xrow2.xc1.q)=0 v(xm.xrow2.xc2.q)=0 v(xm.xrow2.xc3.q)=0 v(xm.xrow2.xc4.q)=0 v(xm.xrow2.xc5.q)=0 v(xm.xrow2.xc6.q)=0 v(xm.xrow2.xc7.q)=0
+ v(xm.xrow2.xc8.q)=0 v(xm.xrow2.xc9.q)=0 v(xm.xrow2.xc10.q)=0 v(xm.xrow2.xc11.q)=0 v(xm.xrow2.xc12.q)=0 v(xm.xrow2.xc13.q)=0 v(xm.xrow2.xc14.q)=0 v(xm.xrow2.xc15.q)=0
+ v(xm.xrow3.xc0.q)=0 v(xm.xrow3.xc1.q)=0 v(xm.xrow3.xc2.q)=0 v(xm.xrow3.xc3.q)=0 v(xm.xrow3.xc4.q)=0 v(xm.xrow3.xc5.q)=0 v(xm.xrow3.xc6.q)=0 v(xm.xrow3.xc7.q)=0
+ v(xm.xrow3.xc8.q)=0 v(xm.xrow3.xc9.q)=0 v(xm.xrow3.xc10.q)=0 v(xm.xrow3.xc11.q)=0 v(xm.xrow3.xc12.q)=0 v(xm.xrow3.xc13.q)=0 v(xm.xrow3.xc14.q)=0 v(xm.xrow3.xc15.q)=0
+ v(xm.xrow4.xc0.q)=0 v(xm.xrow4.xc1.q)=0 v(xm.xrow4.xc2.q)=0 v(xm.xrow4.xc3.q)=0 v(xm.xrow4.xc4.q)=0 v(xm.xrow4.xc5.q)=0 v(xm.xrow4.xc6.q)=0 v(xm.xrow4.xc7.q)=0
+ v(xm.xrow4.xc8.q)=0 v(xm.xrow4.xc9.q)=0 v(xm.xrow4.xc10.q)=0 v(xm.xrow4.xc11.q)=0 v(xm.xrow4.xc12.q)=0 v(xm.xrow4.xc13.q)=0 v(xm.xrow4.xc14.q)=0 v(xm.xrow4.xc15.q)=0
+ v(xm.xrow5.xc0.q)=0 v(xm.xrow5.xc1.q)=0 v(xm.xrow5.xc2.q)=0 v(xm.xrow5.xc3.q)=0 v(xm.xrow5.xc4.q)=0 v(xm.xrow5.xc5.q)=0 v(xm.xrow5.xc6.q)=0 v(xm.xrow5.xc7.q)=0
+ v(xm.xrow5.xc8.q)=0 v(xm.xrow5.xc9.q)=0 v(xm.xrow5.xc10.q)=0 v(xm.xrow5.xc11.q)=0 v(xm.xrow5.xc12.q)=0 v(xm.xrow5.xc13.q)=0 v(xm.xrow5.xc14.q)=0 v(xm.xrow5.xc15.q)=0
+ v(xm.xrow6.xc0.q)=0 v(xm.xrow6.xc1.q)=0 v(xm.xrow6.xc2.q)=0 v(xm.xrow6.xc3.q)=0 v(xm.xrow6.xc4.q)=0 v(xm.xrow6.xc5.q)=0 v(xm.xrow6.xc6.q)=0 v(xm.xrow6.xc7.q)=0
+ v(xm.xrow6.xc8.q)=0 v(xm.xrow6.xc9.q)=0 v(xm.xrow6.xc10.q)=0 v(xm.xrow6.xc11.q)=0 v(xm.xrow6.xc12.q)=0 v(xm.xrow6.xc13.q)=0 v(xm.xrow6.xc14.q)=0 v(xm.xrow6.xc15.q)=0
+ v(xm.xrow7.xc0.q)=0 v(xm.xrow7.xc1.q)=0 v(xm.xrow7.xc2.q)=0 v(xm.xrow7.xc3.q)=0 v(xm.xrow7.xc4.q)=0 v(xm.xrow7.xc5.q)=0 v(xm.xrow7.xc6.q)=0 v(xm.xrow7.xc7.q)=0
+ v(xm.xrow7.xc8.q)=0 v(xm.xrow7.xc9.q)=0 v(xm.xrow7.xc10.q)=0 v(xm.xrow7.xc11.q)=0 v(xm.xrow7.xc12.q)=0 v(xm.xrow7.xc13.q)=0 v(xm.xrow7.xc14.q)=0 v(xm.xrow7.xc15.q)=0
+ v(xm.xrow8.xc0.q)=0 v(xm.xrow8.xc1.q)=0 v(xm.xrow8.xc2.q)=0 v(xm.xrow8.xc3.q)=0 v(xm.xrow8.xc4.q)=0 v(xm.xrow8.xc5.q)=0 v(xm.xrow8.xc6.q)=0 v(xm.xrow8.xc7.q)=0
+ v(xm.xrow8.xc8.q)=0 v(xm.xrow8.xc9.q)=0 v(xm.xrow8.xc10.q)=0 v(xm.xrow8.xc11.q)=0 v(xm.xrow8.xc12.q)=0 v(xm.xrow8.xc13.q)=0 v(xm.xrow8.xc14.q)=0 v(xm.xrow8.xc15.q)=0
+ v(xm.xrow9.xc0.q)=0 v(xm.xrow9.xc1.q)=0 v(xm.xrow9.xc2.q)=0 v(xm.xrow9.xc3.q)=0 v(xm.xrow9.xc4.q)=0 v(xm.xrow9.xc5.q)=0 v(xm.xrow9.xc6.q)=0 v(xm.xrow9.xc7.q)=0
+ v(xm.xrow9.xc8.q)=0 v(xm.xrow9.xc9.q)=0 v(xm.xrow9.xc10.q)=0 v(xm.xrow9.xc11.q)=0 v(xm.xrow9.xc12.q)=0 v(xm.xrow9.xc13.q)=0 v(xm.xrow9.xc14.q)=0 v(xm.xrow9.xc15.q)=0
+ v(xm.xrow10.xc0.q)=0 v(xm.xrow10.xc1.q)=0 v(xm.xrow10.xc2.q)=0 v(xm.xrow10.xc3.q)=0 v(xm.xrow10.xc4.q)=0 v(xm.xrow10.xc5.q)=0 v(xm.xrow10.xc6.q)=0 v(xm.xrow10.xc7.q)=0
+ v(xm.xrow10.xc8.q)=0 v(xm.xrow10.xc9.q)=0 v(xm.xrow10.xc10.q)=0 v(xm.xrow10.xc11.q)=0 v(xm.xrow10.xc12.q)=0 v(xm.xrow10.xc13.q)=0 v(xm.xrow10.xc14.q)=0 v(xm.xrow10.xc15.q)=0
+ v(xm.xrow11.xc0.q)=0 v(xm.xrow11.xc1.q)=0 v(xm.xrow11.xc2.q)=0 v(xm.xrow11.xc3.q)=0 v(xm.xrow11.xc4.q)=0 v(xm.xrow11.xc5.q)=0 v(xm.xrow11.xc6.q)=0 v(xm.xrow11.xc7.q)=0
+ v(xm.xrow11.xc8.q)=0 v(xm.xrow11.xc9.q)=0 v(xm.xrow11.xc10.q)=0 v(xm.xrow11.xc11.q)=0 v(xm.xrow11.xc12.q)=0 v(xm.xrow11.xc13.q)=0 v(xm.xrow11.xc14.q)=0 v(xm.xrow11.xc15.q)=0
+ v(xm.xrow12.xc0.q)=0 v(xm.xrow12.xc1.q)=0 v(xm.xrow12.xc2.q)=0 v(xm.xrow12.xc3.q)=0 v(xm.xrow12.xc4.q)=0 v(xm.xrow12.xc5.q)=0 v(xm.xrow12.xc6.q)=0 v(xm.xrow12.xc7.q)=0
+ v(xm.xrow12.xc8.q)=0 v(xm.xrow12.xc9.q)=0 v(xm.xrow12.xc10.q)=0 v(xm.xrow12.xc11.q)=0 v(xm.xrow12.xc12.q)=0 v(xm.xrow12.xc13.q)=0 v(xm.xrow12.xc14.q)=0 v(xm.xrow12.xc15.q)=0
+ v(xm.xrow13.xc0.q)=0 v(xm.xrow13.xc1.q)=0 v(xm.xrow13.xc2.q)=0 v(xm.xrow13.xc3.q)=0 v(xm.xrow13.xc4.q)=0 v(xm.xrow13.xc5.q)=0 v(xm.xrow13.xc6.q)=0 v(xm.xrow13.xc7.q)=0
+ v(xm.xrow13.xc8.q)=0 v(xm.xrow13.xc9.q)=0 v(xm.xrow13.xc10.q)=0 v(xm.xrow13.xc11.q)=0 v(xm.xrow13.xc12.q)=0 v(xm.xrow13.xc13.q)=0 v(xm.xrow13.xc14.q)=0 v(xm.xrow13.xc15.q)=0
+ v(xm.xrow14.xc0.q)=0 v(xm.xrow14.xc1.q)=0 v(xm.xrow14.xc2.q)=0 v(xm.xrow14.xc3.q)=0 v(xm.xrow14.xc4.q)=0 v(xm.xrow14.xc5.q)=0 v(xm.xrow14.xc6.q)=0 v(xm.xrow14.xc7.q)=0
+ v(xm.xrow14.xc8.q)=0 v(xm.xrow14.xc9.q)=0 v(xm.xrow14.xc10.q)=0 v(xm.xrow14.xc11.q)=0 v(xm.xrow14.xc12.q)=0 v(xm.xrow14.xc13.q)=0 v(xm.xrow14.xc14.q)=0 v(xm.xrow14.xc15.q)=0
+ v(xm.xrow15.xc0.q)=0 v(xm.xrow15.xc1.q)=0 v(xm.xrow15.xc2.q)=0 v(xm.xrow15.xc3.q)=0 v(xm.xrow15.xc4.q)=0 v(xm.xrow15.xc5.q)=0 v(xm.xrow15.xc6.q)=0 v(xm.xrow15.xc7.q)=0
+ v(xm.xrow15.xc8.q)=0 v(xm.xrow15.xc9.q)=0 v(xm.xrow15.xc10.q)=0 v(xm.xrow15.xc11.q)=0 v(xm.xrow15.xc12.q)=0 v(xm.xrow15.xc13.q)=0 v(xm.xrow15.xc14.q)=0 v(xm.xrow15.xc15.q)=0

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
