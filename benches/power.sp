sram16x16 power: alternating write and read at 20 MHz, then the clock stopped

.include ../netlist/macro.spice

* supplies
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* eight clock edges, then CLK held low for 100 ns
vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0 60n 0 60.1n {vdd} 85n {vdd} 85.1n 0
+ 110n 0 110.1n {vdd} 135n {vdd} 135.1n 0 160n 0 160.1n {vdd} 185n {vdd} 185.1n 0
+ 210n 0 210.1n {vdd} 235n {vdd} 235.1n 0 260n 0 260.1n {vdd} 285n {vdd} 285.1n 0
+ 310n 0 310.1n {vdd} 335n {vdd} 335.1n 0 360n 0 360.1n {vdd} 385n {vdd} 385.1n 0)
rclk clk_src clk 200

* rows 0 to 3, each written and read back; inputs move 0.3 ns after each edge
vwe we_src 0 pwl(0 {vdd} 10.3n {vdd} 10.4n 0 60.3n 0 60.4n {vdd} 110.3n {vdd} 110.4n 0
+ 160.3n 0 160.4n {vdd} 210.3n {vdd} 210.4n 0 260.3n 0 260.4n {vdd} 310.3n {vdd} 310.4n 0)
rwe we_src we 200
vodd odd_src 0 pwl(0 0 60.3n 0 60.4n {vdd} 160.3n {vdd} 160.4n 0 260.3n 0 260.4n {vdd})
veven even_src 0 pwl(0 {vdd} 60.3n {vdd} 60.4n 0 160.3n 0 160.4n {vdd} 260.3n {vdd} 260.4n 0)
va1 a1_src 0 pwl(0 0 160.3n 0 160.4n {vdd})
vce ce_src 0 {vdd}
vlow low_src 0 0
rce ce_src ce 200
ra0 odd_src a0 200
ra1 a1_src a1 200
ra2 low_src a2 200
ra3 low_src a3 200
rtm low_src tm_noassist 200

* data: even columns follow the row's parity, odd ones its inverse
rdin0 odd_src din0 200
rdin1 even_src din1 200
rdin2 odd_src din2 200
rdin3 even_src din3 200
rdin4 odd_src din4 200
rdin5 even_src din5 200
rdin6 odd_src din6 200
rdin7 even_src din7 200
rdin8 odd_src din8 200
rdin9 even_src din9 200
rdin10 odd_src din10 200
rdin11 even_src din11 200
rdin12 odd_src din12 200
rdin13 even_src din13 200
rdin14 odd_src din14 200
rdin15 even_src din15 200

* macro
xm clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ tm_noassist vdd 0 sram16x16

* output loads on their own supply
xld0 ob0 dout0 vload 0 sg13g2_buf_1
xld1 ob1 dout1 vload 0 sg13g2_buf_1
xld2 ob2 dout2 vload 0 sg13g2_buf_1
xld3 ob3 dout3 vload 0 sg13g2_buf_1
xld4 ob4 dout4 vload 0 sg13g2_buf_1
xld5 ob5 dout5 vload 0 sg13g2_buf_1
xld6 ob6 dout6 vload 0 sg13g2_buf_1
xld7 ob7 dout7 vload 0 sg13g2_buf_1
xld8 ob8 dout8 vload 0 sg13g2_buf_1
xld9 ob9 dout9 vload 0 sg13g2_buf_1
xld10 ob10 dout10 vload 0 sg13g2_buf_1
xld11 ob11 dout11 vload 0 sg13g2_buf_1
xld12 ob12 dout12 vload 0 sg13g2_buf_1
xld13 ob13 dout13 vload 0 sg13g2_buf_1
xld14 ob14 dout14 vload 0 sg13g2_buf_1
xld15 ob15 dout15 vload 0 sg13g2_buf_1
xcw0 dout0 0 cparasitic c=10f
xcw1 dout1 0 cparasitic c=10f
xcw2 dout2 0 cparasitic c=10f
xcw3 dout3 0 cparasitic c=10f
xcw4 dout4 0 cparasitic c=10f
xcw5 dout5 0 cparasitic c=10f
xcw6 dout6 0 cparasitic c=10f
xcw7 dout7 0 cparasitic c=10f
xcw8 dout8 0 cparasitic c=10f
xcw9 dout9 0 cparasitic c=10f
xcw10 dout10 0 cparasitic c=10f
xcw11 dout11 0 cparasitic c=10f
xcw12 dout12 0 cparasitic c=10f
xcw13 dout13 0 cparasitic c=10f
xcw14 dout14 0 cparasitic c=10f
xcw15 dout15 0 cparasitic c=10f

.save i(vdd) v(dout0) v(dout1)
.tran 0.05n 510n 0 0.5n

* the read in the last cycle must have returned row 3 (column 0 reads a one)
.meas tran last_read_dout0_v find v(dout0) at=405n
.meas tran supply_active avg i(vdd) from=10n to=410n
.meas tran supply_idle avg i(vdd) from=460n to=510n
.meas tran idd_ua param='-supply_active*1e6'
.meas tran standby_ua param='-supply_idle*1e6'

.end
