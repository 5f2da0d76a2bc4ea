sram16x16 wordline: the shapes of rows 0 and 1 in the whole macro

.include ../netlist/macro.spice

* supplies
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* clock, 20 MHz, first rising edge at 5 ns, eight cycles
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 24.9n 50n 8)
rclk clk_src clk 200

* inputs, changed 0.3 ns after each rising edge
* Row 0 is driven from the left and row 1 from the right. Cycles 0 to 3 run with the assist on:
* write row 0 with P, write row 1 with the inverse, read row 0, read row 1. Cycles 4 to 7 repeat
* this with TM_NOASSIST set and the data swapped, reading row 1 before row 0 so that DOUT0 moves in
* every read. P holds a one in even columns.
va0 a0_src 0 pwl(0 0 5.3n 0 5.4n {vdd} 55.3n {vdd} 55.4n 0 105.3n 0 105.4n {vdd} 155.3n {vdd} 155.4n 0
+ 205.3n 0 205.4n {vdd} 305.3n {vdd} 305.4n 0)
vwe we_src 0 pwl(0 {vdd} 55.3n {vdd} 55.4n 0 155.3n 0 155.4n {vdd} 255.3n {vdd} 255.4n 0)
veven even_src 0 pwl(0 {vdd} 5.3n {vdd} 5.4n 0 205.3n 0 205.4n {vdd})
vodd odd_src 0 pwl(0 0 5.3n 0 5.4n {vdd} 205.3n {vdd} 205.4n 0)
* TM_NOASSIST is static, so it moves while CLK is low between cycles 3 and 4
vtm tm_src 0 pwl(0 0 195n 0 195.1n {vdd})
vhigh high_src 0 {vdd}
vlow low_src 0 0
ra0 a0_src a0 200
ra1 low_src a1 200
ra2 low_src a2 200
ra3 low_src a3 200
rwe we_src we 200
rce high_src ce 200
rtm tm_src tm_noassist 200
rdin0 even_src din0 200
rdin1 odd_src din1 200
rdin2 even_src din2 200
rdin3 odd_src din3 200
rdin4 even_src din4 200
rdin5 odd_src din5 200
rdin6 even_src din6 200
rdin7 odd_src din7 200
rdin8 even_src din8 200
rdin9 odd_src din9 200
rdin10 even_src din10 200
rdin11 odd_src din11 200
rdin12 even_src din12 200
rdin13 odd_src din13 200
rdin14 even_src din14 200
rdin15 odd_src din15 200

* macro
xm clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ tm_noassist vdd 0 sram16x16

* output loads: one cell input and a wire each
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

* cell states of rows 0 and 1
* Each row starts as the inverse of its first write, so that the write flips every cell. The
* operating point would otherwise leave the cells metastable.
.ic v(xm.xarr.xc0_0.q)=0 v(xm.xarr.xc0_0.qb)={vdd} v(xm.xarr.xc0_1.q)={vdd} v(xm.xarr.xc0_1.qb)=0
+ v(xm.xarr.xc0_2.q)=0 v(xm.xarr.xc0_2.qb)={vdd} v(xm.xarr.xc0_3.q)={vdd} v(xm.xarr.xc0_3.qb)=0
+ v(xm.xarr.xc0_4.q)=0 v(xm.xarr.xc0_4.qb)={vdd} v(xm.xarr.xc0_5.q)={vdd} v(xm.xarr.xc0_5.qb)=0
+ v(xm.xarr.xc0_6.q)=0 v(xm.xarr.xc0_6.qb)={vdd} v(xm.xarr.xc0_7.q)={vdd} v(xm.xarr.xc0_7.qb)=0
+ v(xm.xarr.xc0_8.q)=0 v(xm.xarr.xc0_8.qb)={vdd} v(xm.xarr.xc0_9.q)={vdd} v(xm.xarr.xc0_9.qb)=0
+ v(xm.xarr.xc0_10.q)=0 v(xm.xarr.xc0_10.qb)={vdd} v(xm.xarr.xc0_11.q)={vdd} v(xm.xarr.xc0_11.qb)=0
+ v(xm.xarr.xc0_12.q)=0 v(xm.xarr.xc0_12.qb)={vdd} v(xm.xarr.xc0_13.q)={vdd} v(xm.xarr.xc0_13.qb)=0
+ v(xm.xarr.xc0_14.q)=0 v(xm.xarr.xc0_14.qb)={vdd} v(xm.xarr.xc0_15.q)={vdd} v(xm.xarr.xc0_15.qb)=0
.ic v(xm.xarr.xc1_0.q)={vdd} v(xm.xarr.xc1_0.qb)=0 v(xm.xarr.xc1_1.q)=0 v(xm.xarr.xc1_1.qb)={vdd}
+ v(xm.xarr.xc1_2.q)={vdd} v(xm.xarr.xc1_2.qb)=0 v(xm.xarr.xc1_3.q)=0 v(xm.xarr.xc1_3.qb)={vdd}
+ v(xm.xarr.xc1_4.q)={vdd} v(xm.xarr.xc1_4.qb)=0 v(xm.xarr.xc1_5.q)=0 v(xm.xarr.xc1_5.qb)={vdd}
+ v(xm.xarr.xc1_6.q)={vdd} v(xm.xarr.xc1_6.qb)=0 v(xm.xarr.xc1_7.q)=0 v(xm.xarr.xc1_7.qb)={vdd}
+ v(xm.xarr.xc1_8.q)={vdd} v(xm.xarr.xc1_8.qb)=0 v(xm.xarr.xc1_9.q)=0 v(xm.xarr.xc1_9.qb)={vdd}
+ v(xm.xarr.xc1_10.q)={vdd} v(xm.xarr.xc1_10.qb)=0 v(xm.xarr.xc1_11.q)=0 v(xm.xarr.xc1_11.qb)={vdd}
+ v(xm.xarr.xc1_12.q)={vdd} v(xm.xarr.xc1_12.qb)=0 v(xm.xarr.xc1_13.q)=0 v(xm.xarr.xc1_13.qb)={vdd}
+ v(xm.xarr.xc1_14.q)={vdd} v(xm.xarr.xc1_14.qb)=0 v(xm.xarr.xc1_15.q)=0 v(xm.xarr.xc1_15.qb)={vdd}

.save v(vdd) v(clk) v(dout0) v(xm.sae) v(xm.lopen) v(xm.xarr.wlin0) v(xm.xarr.wl0) v(xm.xarr.wlin1)
+ v(xm.xarr.wl1) v(xm.xarr.xmlwd0.bst) v(xm.xarr.xmlwd1.bst)
+ v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10)
+ v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xm.xarr.xc0_0.q) v(xm.xarr.xc0_1.q) v(xm.xarr.xc0_2.q) v(xm.xarr.xc0_3.q) v(xm.xarr.xc0_4.q)
+ v(xm.xarr.xc0_5.q) v(xm.xarr.xc0_6.q) v(xm.xarr.xc0_7.q) v(xm.xarr.xc0_8.q) v(xm.xarr.xc0_9.q)
+ v(xm.xarr.xc0_10.q) v(xm.xarr.xc0_11.q) v(xm.xarr.xc0_12.q) v(xm.xarr.xc0_13.q) v(xm.xarr.xc0_14.q)
+ v(xm.xarr.xc0_15.q)
+ v(xm.xarr.xc1_0.q) v(xm.xarr.xc1_1.q) v(xm.xarr.xc1_2.q) v(xm.xarr.xc1_3.q) v(xm.xarr.xc1_4.q)
+ v(xm.xarr.xc1_5.q) v(xm.xarr.xc1_6.q) v(xm.xarr.xc1_7.q) v(xm.xarr.xc1_8.q) v(xm.xarr.xc1_9.q)
+ v(xm.xarr.xc1_10.q) v(xm.xarr.xc1_11.q) v(xm.xarr.xc1_12.q) v(xm.xarr.xc1_13.q) v(xm.xarr.xc1_14.q)
+ v(xm.xarr.xc1_15.q)
* This bench keeps the shared reltol 1e-4. At 2e-4 the dip moved 2.9 to 4.6 % and the TM_NOASSIST
* distance 0.5 mV, more than the stated tolerance (doc/tolerance.md).
.tran 0.01n 405n 0 0.5n

.control
run
echo "wordline: simulation done, measuring"

* wordlines for the datasheet, one time point a line with the names on top
set wr_singlescale
set wr_vecnames
wrdata wordline.txt v(xm.xarr.wl0) v(xm.xarr.wl1)
meas tran supply find v(vdd) at=1n
let half = supply / 2

* boost of each row's first write: cycle 0 for row 0, cycle 1 for row 1
foreach row 0 1
  let w_td = 4n + 50n * $row
  meas tran w_wlin_$row when v(xm.xarr.wlin$row)=$&half rise=1 td=$&w_td
  let w_at = w_wlin_$row + 2n
  meas tran w_wl_$row find v(xm.xarr.wl$row) at=$&w_at
end

* wordline and sense enable timing and the read peak in the assisted reads, cycles 2 and 3
foreach row 0 1
  let r_td = 104n + 50n * $row
  let r_end = 130n + 50n * $row
  meas tran r_clk_$row when v(clk)=$&half rise=1 td=$&r_td
  meas tran r_wl_$row when v(xm.xarr.wl$row)=$&half rise=1 td=$&r_td
  meas tran r_sae_$row when v(xm.sae)=$&half rise=1 td=$&r_td
  meas tran r_peak_$row max v(xm.xarr.wl$row) from=$&r_td to=$&r_end
end

* lowered level at the end of each row's assisted read: cycle 2 for row 0, cycle 3 for row 1
meas tran r_low_0 find v(xm.xarr.wl0) at=129.5n
meas tran r_low_1 find v(xm.xarr.wl1) at=179.5n

* dips after each assisted access, row 0 in cycles 0 and 2, row 1 in cycles 1 and 3
meas tran d_0_0 min v(xm.xarr.wl0) from=30n to=40n
meas tran d_1_1 min v(xm.xarr.wl1) from=80n to=90n
meas tran d_2_0 min v(xm.xarr.wl0) from=130n to=140n
meas tran d_3_1 min v(xm.xarr.wl1) from=180n to=190n

* wordline with TM_NOASSIST set, from 1 ns after WLIN rises until CLK falls (cycles 4 to 7)
* Cycles 4 and 7 access row 0, cycles 5 and 6 row 1.
foreach cycle 4 5 6 7
  let n_td = 4n + 50n * $cycle
  let n_end = 30n + 50n * $cycle
  set row = 0
  if $cycle = 5
    set row = 1
  end
  if $cycle = 6
    set row = 1
  end
  meas tran n_wlin_$cycle when v(xm.xarr.wlin$row)=$&half rise=1 td=$&n_td
  let n_start = n_wlin_$cycle + 1n
  meas tran n_hi_$cycle max v(xm.xarr.wl$row) from=$&n_start to=$&n_end
  meas tran n_lo_$cycle min v(xm.xarr.wl$row) from=$&n_start to=$&n_end
  let n_high = (n_hi_$cycle - supply) * 1000
  let n_low = (supply - n_lo_$cycle) * 1000
  let n_dev = (n_high + n_low + abs(n_high - n_low)) / 2
  let n_dev_$cycle = n_dev
  echo "wordline: cycle $cycle, row $row, $&n_dev mV from VDD with TM_NOASSIST"
end

* SAE low to the latches reopening after CLK falls, in the read of cycle 3
meas tran s_sae_low when v(xm.sae)=$&half fall=1 td=179n
meas tran s_lopen_high when v(xm.lopen)=$&half rise=1 td=179n

* access times: DOUT0 falls in cycles 3 and 7 and rises in cycle 6
meas tran a_clk_3 when v(clk)=$&half rise=1 td=154n
meas tran a_dout_3 when v(dout0)=$&half fall=1 td=154n
meas tran a_clk_6 when v(clk)=$&half rise=1 td=304n
meas tran a_dout_6 when v(dout0)=$&half rise=1 td=304n
meas tran a_clk_7 when v(clk)=$&half rise=1 td=354n
meas tran a_dout_7 when v(dout0)=$&half fall=1 td=354n

* rows 0 and 1 against the written data at the end of every cycle from 1 on
* Row 0 holds P after cycle 0 and its inverse after cycle 4; row 1 holds the inverse of P after
* cycle 1 and P after cycle 5.
let errors_assist = 0
let errors_noassist = 0
foreach cycle 1 2 3 5 6 7
  let c_from = 52n + 50n * $cycle
  let c_to = 53n + 50n * $cycle
  let window = (time ge c_from) * (time le c_to)
  let even_0 = $cycle lt 4
  let even_1 = $cycle gt 4
  let wrong = 0
  foreach node xm.xarr.xc0_0.q xm.xarr.xc0_2.q xm.xarr.xc0_4.q xm.xarr.xc0_6.q xm.xarr.xc0_8.q xm.xarr.xc0_10.q xm.xarr.xc0_12.q xm.xarr.xc0_14.q
    let high = vecmax(v($node) * window) gt half
    let wrong = wrong + (high ne even_0)
  end
  foreach node xm.xarr.xc0_1.q xm.xarr.xc0_3.q xm.xarr.xc0_5.q xm.xarr.xc0_7.q xm.xarr.xc0_9.q xm.xarr.xc0_11.q xm.xarr.xc0_13.q xm.xarr.xc0_15.q
    let high = vecmax(v($node) * window) gt half
    let wrong = wrong + (high eq even_0)
  end
  foreach node xm.xarr.xc1_0.q xm.xarr.xc1_2.q xm.xarr.xc1_4.q xm.xarr.xc1_6.q xm.xarr.xc1_8.q xm.xarr.xc1_10.q xm.xarr.xc1_12.q xm.xarr.xc1_14.q
    let high = vecmax(v($node) * window) gt half
    let wrong = wrong + (high ne even_1)
  end
  foreach node xm.xarr.xc1_1.q xm.xarr.xc1_3.q xm.xarr.xc1_5.q xm.xarr.xc1_7.q xm.xarr.xc1_9.q xm.xarr.xc1_11.q xm.xarr.xc1_13.q xm.xarr.xc1_15.q
    let high = vecmax(v($node) * window) gt half
    let wrong = wrong + (high eq even_1)
  end
  echo "wordline: cycle $cycle, $&wrong wrong cells in rows 0 and 1"
  if $cycle < 4
    let errors_assist = errors_assist + wrong
  else
    let errors_noassist = errors_noassist + wrong
  end
end

* measure the level 1 ns before WLIN falls in each row's first write
* A failed measure keeps its earlier value, so each measure from here on starts from -1, which no
* time or level that it takes can reach.
foreach row 0 1
  let late_td = 4n + 50n * $row
  let late_fall_$row = -1
  meas tran late_fall_$row when v(xm.xarr.wlin$row)=$&half fall=1 td=$&late_td
  let late_end_$row = -1
  if late_fall_$row gt 0
    let late_at = late_fall_$row - 1n
    meas tran late_end_$row find v(xm.xarr.wl$row) at=$&late_at
  end
  if late_end_$row gt 0
    let late_level = (late_end_$row - supply) * 1000
    echo "wordline: row $row, $&late_level mV over VDD 1 ns before WLIN falls"
  else
    echo "wordline: row $row, level before WLIN falls not measured"
  end
end

* sample DOUT 20 ns after the rising edge of each read and compare it with the data written
* Cycles 2 and 6 read P (a one in even columns), cycles 3 and 7 its inverse. Each bit is taken
* over 1 ns about that time and counted only where the run has points in it.
let read_errors = 0
let read_samples = 0
foreach cycle 2 3 6 7
  let dout_td = 4n + 50n * $cycle
  let dout_edge = -1
  meas tran dout_edge when v(clk)=$&half rise=1 td=$&dout_td
  let dout_window = (time ge dout_edge + 19.5n) * (time le dout_edge + 20.5n) * (dout_edge gt 0)
  let dout_even = ($cycle eq 2) + ($cycle eq 6)
  let dout_wrong = 0
  let dout_taken = 0
  if vecmax(dout_window) gt 0
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let dout_one = dout_even ne ($column % 2)
      let dout_high = vecmax(v(dout$column) * dout_window) gt half
      let dout_wrong = dout_wrong + (dout_high ne dout_one)
      let dout_taken = dout_taken + 1
    end
  end
  echo "wordline: cycle $cycle, $&dout_wrong wrong DOUT bits of $&dout_taken sampled"
  let read_errors = read_errors + dout_wrong
  let read_samples = read_samples + dout_taken
end

* figures, each row's under the row's name, so that the worse of the two is judged
let alpha_0 = (w_wl_0 - supply) * 1000
let alpha_1 = (w_wl_1 - supply) * 1000
let low_0 = r_low_0 / supply
let low_1 = r_low_1 / supply
let dip_0a = -d_0_0 * 1000
let dip_1a = -d_1_1 * 1000
let dip_0b = -d_2_0 * 1000
let dip_1b = -d_3_1 * 1000
let sae_lopen = (s_lopen_high - s_sae_low) * 1e9
let access3 = (a_dout_3 - a_clk_3) * 1e9
let access6 = (a_dout_6 - a_clk_6) * 1e9
let access7 = (a_dout_7 - a_clk_7) * 1e9
echo "wordline: row 0 (left driver) alpha $&alpha_0 mV, read level $&low_0 VDD, dips $&dip_0a and $&dip_0b mV"
echo "wordline: row 1 (right driver) alpha $&alpha_1 mV, read level $&low_1 VDD, dips $&dip_1a and $&dip_1b mV"
echo "alpha_mv = $&alpha_0"
echo "alpha_mv = $&alpha_1"
echo "read_low_ratio = $&low_0"
echo "read_low_ratio = $&low_1"
echo "dip_mv = $&dip_0a"
echo "dip_mv = $&dip_1a"
echo "dip_mv = $&dip_0b"
echo "dip_mv = $&dip_1b"
echo "noassist_dev_mv = $&n_dev_4"
echo "noassist_dev_mv = $&n_dev_5"
echo "noassist_dev_mv = $&n_dev_6"
echo "noassist_dev_mv = $&n_dev_7"
let peak_0 = r_peak_0 / supply
let peak_1 = r_peak_1 / supply
let wl_time_0 = (r_wl_0 - r_clk_0) * 1e9
let wl_time_1 = (r_wl_1 - r_clk_1) * 1e9
let sae_time_0 = (r_sae_0 - r_clk_0) * 1e9
let sae_time_1 = (r_sae_1 - r_clk_1) * 1e9
echo "read_peak_ratio = $&peak_0"
echo "read_peak_ratio = $&peak_1"
echo "t_wl_ns = $&wl_time_0"
echo "t_wl_ns = $&wl_time_1"
echo "t_sae_ns = $&sae_time_0"
echo "t_sae_ns = $&sae_time_1"
echo "sae_lopen_ns = $&sae_lopen"
echo "t_access_ns = $&access3"
echo "t_access_ns = $&access6"
echo "t_access_ns = $&access7"
echo "assist_errors = $&errors_assist"
echo "noassist_errors = $&errors_noassist"

* print the late boost and the read data
if late_end_0 gt 0
  let boost_end_0 = (late_end_0 - supply) * 1000
  echo "boost_end_mv = $&boost_end_0"
end
if late_end_1 gt 0
  let boost_end_1 = (late_end_1 - supply) * 1000
  echo "boost_end_mv = $&boost_end_1"
end
echo "read_errors = $&read_errors"
if read_samples eq 64
  echo "read_bits = $&read_samples"
end
.endc

.end
