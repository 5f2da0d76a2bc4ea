sram16x16 core: wordline shapes, write and read of row 0

.include netlist/ctrl.spice
.include netlist/dec4to16.spice
.include netlist/core.spice
.include netlist/bitcell_probe.spice

* supplies
vdd vdd 0 {vdd}

* clock, 20 MHz, first rising edge at 5 ns, eight cycles
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 24.9n 50n 8)
rclk clk_src clk 200

* latched inputs
* They move 5 ns after each falling edge, while the input latches would be open. Cycles 0 to 3
* run with the assist on: write P, read, write the inverse, read. Cycles 4 to 7 repeat this with
* TM_NOASSIST set. P holds a one in even columns.
vwe we_src 0 pwl(0 {vdd} 35n {vdd} 35.1n 0 85n 0 85.1n {vdd} 135n {vdd} 135.1n 0
+ 185n 0 185.1n {vdd} 235n {vdd} 235.1n 0 285n 0 285.1n {vdd} 335n {vdd} 335.1n 0)
vdata data_src 0 pwl(0 {vdd} 85n {vdd} 85.1n 0 185n 0 185.1n {vdd} 285n {vdd} 285.1n 0)
vdatab datab_src 0 pwl(0 0 85n 0 85.1n {vdd} 185n {vdd} 185.1n 0 285n 0 285.1n {vdd})
vtm tm_src 0 pwl(0 0 185n 0 185.1n {vdd})
vhigh high_src 0 {vdd}
vlow low_src 0 0
rwe we_src we_l 200
rce high_src ce_l 200
rtm tm_src tm_noassist 200
ra0 low_src a_l0 200
ra1 low_src a_l1 200
ra2 low_src a_l2 200
ra3 low_src a_l3 200
rd0 data_src d_l0 200
rd1 datab_src d_l1 200
rd2 data_src d_l2 200
rd3 datab_src d_l3 200
rd4 data_src d_l4 200
rd5 datab_src d_l5 200
rd6 data_src d_l6 200
rd7 datab_src d_l7 200
rd8 data_src d_l8 200
rd9 datab_src d_l9 200
rd10 data_src d_l10 200
rd11 datab_src d_l11 200
rd12 data_src d_l12 200
rd13 datab_src d_l13 200
rd14 data_src d_l14 200
rd15 datab_src d_l15 200

* timing and decode
xctrl clk ce_l we_l tm_noassist pch_b lopen wlen wden sae wr na vdd 0 ctrl
xdec a_l0 a_l1 a_l2 a_l3 wlen wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10
+ wlin11 wlin12 wlin13 wlin14 wlin15 vdd 0 dec4to16

* core: row 0 and the sense amplifier of column 0
xcore wlin0 wr na wl0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sae dout0 vdd 0 core

* DOUT0 drives a gate input and a wire
xdoutload dout0 doutb0 vdd 0 inv_1
xcwdout dout0 0 cparasitic c=10f

* columns
xpre0 pch_b bl0 blb0 vdd precharge
xwd0 wden d_l0 bl0 blb0 vdd 0 wrdrv
xpre1 pch_b bl1 blb1 vdd precharge
xwd1 wden d_l1 bl1 blb1 vdd 0 wrdrv
xsa1 sae bl1 blb1 dout1 vdd 0 sa
xpre2 pch_b bl2 blb2 vdd precharge
xwd2 wden d_l2 bl2 blb2 vdd 0 wrdrv
xsa2 sae bl2 blb2 dout2 vdd 0 sa
xpre3 pch_b bl3 blb3 vdd precharge
xwd3 wden d_l3 bl3 blb3 vdd 0 wrdrv
xsa3 sae bl3 blb3 dout3 vdd 0 sa
xpre4 pch_b bl4 blb4 vdd precharge
xwd4 wden d_l4 bl4 blb4 vdd 0 wrdrv
xsa4 sae bl4 blb4 dout4 vdd 0 sa
xpre5 pch_b bl5 blb5 vdd precharge
xwd5 wden d_l5 bl5 blb5 vdd 0 wrdrv
xsa5 sae bl5 blb5 dout5 vdd 0 sa
xpre6 pch_b bl6 blb6 vdd precharge
xwd6 wden d_l6 bl6 blb6 vdd 0 wrdrv
xsa6 sae bl6 blb6 dout6 vdd 0 sa
xpre7 pch_b bl7 blb7 vdd precharge
xwd7 wden d_l7 bl7 blb7 vdd 0 wrdrv
xsa7 sae bl7 blb7 dout7 vdd 0 sa
xpre8 pch_b bl8 blb8 vdd precharge
xwd8 wden d_l8 bl8 blb8 vdd 0 wrdrv
xsa8 sae bl8 blb8 dout8 vdd 0 sa
xpre9 pch_b bl9 blb9 vdd precharge
xwd9 wden d_l9 bl9 blb9 vdd 0 wrdrv
xsa9 sae bl9 blb9 dout9 vdd 0 sa
xpre10 pch_b bl10 blb10 vdd precharge
xwd10 wden d_l10 bl10 blb10 vdd 0 wrdrv
xsa10 sae bl10 blb10 dout10 vdd 0 sa
xpre11 pch_b bl11 blb11 vdd precharge
xwd11 wden d_l11 bl11 blb11 vdd 0 wrdrv
xsa11 sae bl11 blb11 dout11 vdd 0 sa
xpre12 pch_b bl12 blb12 vdd precharge
xwd12 wden d_l12 bl12 blb12 vdd 0 wrdrv
xsa12 sae bl12 blb12 dout12 vdd 0 sa
xpre13 pch_b bl13 blb13 vdd precharge
xwd13 wden d_l13 bl13 blb13 vdd 0 wrdrv
xsa13 sae bl13 blb13 dout13 vdd 0 sa
xpre14 pch_b bl14 blb14 vdd precharge
xwd14 wden d_l14 bl14 blb14 vdd 0 wrdrv
xsa14 sae bl14 blb14 dout14 vdd 0 sa
xpre15 pch_b bl15 blb15 vdd precharge
xwd15 wden d_l15 bl15 blb15 vdd 0 wrdrv
xsa15 sae bl15 blb15 dout15 vdd 0 sa

* rows 1 to 15 on column 0, wordlines held low, drawn cells with their nodes brought out
xo1 bl0 blb0 0 vdd 0 qo1 qbo1 bitcell_probe
xo2 bl0 blb0 0 vdd 0 qo2 qbo2 bitcell_probe
xo3 bl0 blb0 0 vdd 0 qo3 qbo3 bitcell_probe
xo4 bl0 blb0 0 vdd 0 qo4 qbo4 bitcell_probe
xo5 bl0 blb0 0 vdd 0 qo5 qbo5 bitcell_probe
xo6 bl0 blb0 0 vdd 0 qo6 qbo6 bitcell_probe
xo7 bl0 blb0 0 vdd 0 qo7 qbo7 bitcell_probe
xo8 bl0 blb0 0 vdd 0 qo8 qbo8 bitcell_probe
xo9 bl0 blb0 0 vdd 0 qo9 qbo9 bitcell_probe
xo10 bl0 blb0 0 vdd 0 qo10 qbo10 bitcell_probe
xo11 bl0 blb0 0 vdd 0 qo11 qbo11 bitcell_probe
xo12 bl0 blb0 0 vdd 0 qo12 qbo12 bitcell_probe
xo13 bl0 blb0 0 vdd 0 qo13 qbo13 bitcell_probe
xo14 bl0 blb0 0 vdd 0 qo14 qbo14 bitcell_probe
xo15 bl0 blb0 0 vdd 0 qo15 qbo15 bitcell_probe

* bitline wire along 16 rows, and on columns 1 to 15 the junctions of rows 1 to 15 (4 fF)
xcbl0 bl0 0 cparasitic c=4f
xcblb0 blb0 0 cparasitic c=4f
xcbl1 bl1 0 cparasitic c=8f
xcblb1 blb1 0 cparasitic c=8f
xcbl2 bl2 0 cparasitic c=8f
xcblb2 blb2 0 cparasitic c=8f
xcbl3 bl3 0 cparasitic c=8f
xcblb3 blb3 0 cparasitic c=8f
xcbl4 bl4 0 cparasitic c=8f
xcblb4 blb4 0 cparasitic c=8f
xcbl5 bl5 0 cparasitic c=8f
xcblb5 blb5 0 cparasitic c=8f
xcbl6 bl6 0 cparasitic c=8f
xcblb6 blb6 0 cparasitic c=8f
xcbl7 bl7 0 cparasitic c=8f
xcblb7 blb7 0 cparasitic c=8f
xcbl8 bl8 0 cparasitic c=8f
xcblb8 blb8 0 cparasitic c=8f
xcbl9 bl9 0 cparasitic c=8f
xcblb9 blb9 0 cparasitic c=8f
xcbl10 bl10 0 cparasitic c=8f
xcblb10 blb10 0 cparasitic c=8f
xcbl11 bl11 0 cparasitic c=8f
xcblb11 blb11 0 cparasitic c=8f
xcbl12 bl12 0 cparasitic c=8f
xcblb12 blb12 0 cparasitic c=8f
xcbl13 bl13 0 cparasitic c=8f
xcblb13 blb13 0 cparasitic c=8f
xcbl14 bl14 0 cparasitic c=8f
xcblb14 blb14 0 cparasitic c=8f
xcbl15 bl15 0 cparasitic c=8f
xcblb15 blb15 0 cparasitic c=8f

* input latches as the load of LOPEN
xll1 lopen 0 lq1 vdd 0 in_latch
xll2 lopen 0 lq2 vdd 0 in_latch
xll3 lopen 0 lq3 vdd 0 in_latch
xll4 lopen 0 lq4 vdd 0 in_latch
xll5 lopen 0 lq5 vdd 0 in_latch
xll6 lopen 0 lq6 vdd 0 in_latch
xll7 lopen 0 lq7 vdd 0 in_latch
xll8 lopen 0 lq8 vdd 0 in_latch
xll9 lopen 0 lq9 vdd 0 in_latch
xll10 lopen 0 lq10 vdd 0 in_latch
xll11 lopen 0 lq11 vdd 0 in_latch
xll12 lopen 0 lq12 vdd 0 in_latch
xll13 lopen 0 lq13 vdd 0 in_latch
xll14 lopen 0 lq14 vdd 0 in_latch
xll15 lopen 0 lq15 vdd 0 in_latch
xll16 lopen 0 lq16 vdd 0 in_latch
xll17 lopen 0 lq17 vdd 0 in_latch
xll18 lopen 0 lq18 vdd 0 in_latch
xll19 lopen 0 lq19 vdd 0 in_latch
xll20 lopen 0 lq20 vdd 0 in_latch
xll21 lopen 0 lq21 vdd 0 in_latch
xll22 lopen 0 lq22 vdd 0 in_latch

* control wires across 16 columns
* WR and NA also carry the mode inputs of the other 15 drivers (9 fF).
xcwpch pch_b 0 cparasitic c=15f
xcwwden wden 0 cparasitic c=15f
xcwsae sae 0 cparasitic c=15f
xcwlopen lopen 0 cparasitic c=15f
xcwwr wr 0 cparasitic c=19f
xcwna na 0 cparasitic c=19f

* cell states
* Row 0 starts as the inverse of P, so the first write flips every cell. The operating point
* would otherwise leave the cells metastable.
.ic v(xcore.xrow.xc0.q)=0 v(xcore.xrow.xc0.qb)={vdd} v(xcore.xrow.xc1.q)={vdd} v(xcore.xrow.xc1.qb)=0
+ v(xcore.xrow.xc2.q)=0 v(xcore.xrow.xc2.qb)={vdd} v(xcore.xrow.xc3.q)={vdd} v(xcore.xrow.xc3.qb)=0
+ v(xcore.xrow.xc4.q)=0 v(xcore.xrow.xc4.qb)={vdd} v(xcore.xrow.xc5.q)={vdd} v(xcore.xrow.xc5.qb)=0
+ v(xcore.xrow.xc6.q)=0 v(xcore.xrow.xc6.qb)={vdd} v(xcore.xrow.xc7.q)={vdd} v(xcore.xrow.xc7.qb)=0
+ v(xcore.xrow.xc8.q)=0 v(xcore.xrow.xc8.qb)={vdd} v(xcore.xrow.xc9.q)={vdd} v(xcore.xrow.xc9.qb)=0
+ v(xcore.xrow.xc10.q)=0 v(xcore.xrow.xc10.qb)={vdd} v(xcore.xrow.xc11.q)={vdd} v(xcore.xrow.xc11.qb)=0
+ v(xcore.xrow.xc12.q)=0 v(xcore.xrow.xc12.qb)={vdd} v(xcore.xrow.xc13.q)={vdd} v(xcore.xrow.xc13.qb)=0
+ v(xcore.xrow.xc14.q)=0 v(xcore.xrow.xc14.qb)={vdd} v(xcore.xrow.xc15.q)={vdd} v(xcore.xrow.xc15.qb)=0
.ic v(qo1)={vdd} v(qbo1)=0 v(qo2)=0 v(qbo2)={vdd} v(qo3)={vdd} v(qbo3)=0
+ v(qo4)=0 v(qbo4)={vdd} v(qo5)={vdd} v(qbo5)=0 v(qo6)=0 v(qbo6)={vdd}
+ v(qo7)={vdd} v(qbo7)=0 v(qo8)=0 v(qbo8)={vdd} v(qo9)={vdd} v(qbo9)=0
+ v(qo10)=0 v(qbo10)={vdd} v(qo11)={vdd} v(qbo11)=0 v(qo12)=0 v(qbo12)={vdd}
+ v(qo13)={vdd} v(qbo13)=0 v(qo14)=0 v(qbo14)={vdd} v(qo15)={vdd} v(qbo15)=0

.save v(vdd) v(clk) v(wlin0) v(wl0) v(wden) v(lopen) v(sae) v(dout0) v(xcore.xrow.xmlwd.cutoff)
+ v(xcore.xrow.xmlwd.shape) v(xcore.xrow.xmlwd.bst) v(xcore.xrow.xc0.q) v(xcore.xrow.xc1.q) v(xcore.xrow.xc2.q)
+ v(xcore.xrow.xc3.q) v(xcore.xrow.xc4.q) v(xcore.xrow.xc5.q) v(xcore.xrow.xc6.q)
+ v(xcore.xrow.xc7.q) v(xcore.xrow.xc8.q) v(xcore.xrow.xc9.q) v(xcore.xrow.xc10.q)
+ v(xcore.xrow.xc11.q) v(xcore.xrow.xc12.q) v(xcore.xrow.xc13.q) v(xcore.xrow.xc14.q)
+ v(xcore.xrow.xc15.q)
* The hold dip moves 3 % from reltol 1e-4 to 1e-5 and 1.1 % from 3e-5, so this bench runs tighter
* than the others. Idle phases dominate the points at a smaller tmax, and 0.5 ns gives the same
* figures.
.options reltol=3e-5
.tran 0.01n 405n 0 0.5n

.control
run
echo "core: simulation done, measuring"

* wordline for the datasheet, one time point a line with the names on top
set wr_singlescale
set wr_vecnames
wrdata wordline.txt v(wl0)
meas tran supply find v(vdd) at=1n
let half = supply / 2

* second write with the assist on (cycle 2)
meas tran w_clk when v(clk)=$&half rise=1 td=104n
meas tran w_wlin when v(wlin0)=$&half rise=1 td=104n
meas tran w_cut when v(xcore.xrow.xmlwd.cutoff)=$&half rise=1 td=104n
* The level before the boost is taken where BST leaves ground.
let start = supply / 50
meas tran w_pre when v(xcore.xrow.xmlwd.bst)=$&start rise=1 td=104n
let w_at = w_wlin + 2n
meas tran w_wl_cut find v(wl0) at=$&w_cut
meas tran w_wl_pre find v(wl0) at=$&w_pre
meas tran w_wl_alpha find v(wl0) at=$&w_at
meas tran w_clk_fall when v(clk)=$&half fall=1 td=104n
meas tran w_wl_low when v(wl0)=0.1 fall=1 td=129n
meas tran w_wden_low when v(wden)=$&half fall=1 td=129n
meas tran w_lopen_high when v(lopen)=$&half rise=1 td=129n

* reads with the assist on (cycles 1 and 3)
meas tran r1_clk when v(clk)=$&half rise=1 td=54n
meas tran r1_wl when v(wl0)=$&half rise=1 td=54n
meas tran r1_peak max v(wl0) from=55n to=80n
meas tran r1_low find v(wl0) at=79.5n
meas tran r3_clk when v(clk)=$&half rise=1 td=154n
meas tran r3_wl when v(wl0)=$&half rise=1 td=154n
meas tran r3_peak max v(wl0) from=155n to=180n
meas tran r3_low find v(wl0) at=179.5n
meas tran r3_sae_low when v(sae)=$&half fall=1 td=179n
meas tran r3_lopen_high when v(lopen)=$&half rise=1 td=179n

* access times, DOUT0 falling in cycle 3 and rising in cycle 5
meas tran r3_dout when v(dout0)=$&half fall=1 td=154n
meas tran r5_clk when v(clk)=$&half rise=1 td=254n
meas tran r5_dout when v(dout0)=$&half rise=1 td=254n

* sense enable in the same reads
meas tran r3_sae when v(sae)=$&half rise=1 td=154n
meas tran r5_sae when v(sae)=$&half rise=1 td=254n

* dips after each access with the assist on
meas tran d0_min min v(wl0) from=30n to=40n
meas tran d1_min min v(wl0) from=80n to=90n
meas tran d2_min min v(wl0) from=130n to=140n
meas tran d3_min min v(wl0) from=180n to=190n

* wordline with TM_NOASSIST set, from 1 ns after WLIN rises until CLK falls (cycles 4 to 7)
let n_max = 0
let n_min = supply
foreach cycle 4 5 6 7
  let n_td = 4n + 50n * $cycle
  let n_end = 30n + 50n * $cycle
  meas tran n_wlin_$cycle when v(wlin0)=$&half rise=1 td=$&n_td
  let n_start = n_wlin_$cycle + 1n
  meas tran n_hi_$cycle max v(wl0) from=$&n_start to=$&n_end
  meas tran n_lo_$cycle min v(wl0) from=$&n_start to=$&n_end
  let n_max = (n_max + n_hi_$cycle + abs(n_max - n_hi_$cycle)) / 2
  let n_min = (n_min + n_lo_$cycle - abs(n_min - n_lo_$cycle)) / 2
end

* row 0 against the written data at the end of every cycle
* P holds a one in even columns. Cycles 0, 1, 4 and 5 expect P and the others its inverse.
let errors_assist = 0
let errors_noassist = 0
foreach cycle 0 1 2 3 4 5 6 7
  let c_from = 52n + 50n * $cycle
  let c_to = 53n + 50n * $cycle
  let window = (time ge c_from) * (time le c_to)
  let expect_even = ($cycle eq 0) + ($cycle eq 1) + ($cycle eq 4) + ($cycle eq 5)
  let wrong = 0
  foreach node xcore.xrow.xc0.q xcore.xrow.xc2.q xcore.xrow.xc4.q xcore.xrow.xc6.q xcore.xrow.xc8.q xcore.xrow.xc10.q xcore.xrow.xc12.q xcore.xrow.xc14.q
    let high = vecmax(v($node) * window) gt half
    let wrong = wrong + (high ne expect_even)
  end
  foreach node xcore.xrow.xc1.q xcore.xrow.xc3.q xcore.xrow.xc5.q xcore.xrow.xc7.q xcore.xrow.xc9.q xcore.xrow.xc11.q xcore.xrow.xc13.q xcore.xrow.xc15.q
    let high = vecmax(v($node) * window) gt half
    let wrong = wrong + (high eq expect_even)
  end
  echo "core: cycle $cycle, $&wrong wrong cells in row 0"
  if $cycle < 4
    let errors_assist = errors_assist + wrong
  else
    let errors_noassist = errors_noassist + wrong
  end
end

* figures
let alpha = (w_wl_alpha - supply) * 1000
let cutoff_gap = (w_wl_cut - supply) * 1000
let preshape = (w_wl_pre - supply) * 1000
let peak1 = r1_peak / supply
let peak3 = r3_peak / supply
let low1 = r1_low / supply
let low3 = r3_low / supply
let dip0 = -d0_min * 1000
let dip1 = -d1_min * 1000
let dip2 = -d2_min * 1000
let dip3 = -d3_min * 1000
let noassist_high = (n_max - supply) * 1000
let noassist_low = (supply - n_min) * 1000
let noassist = (noassist_high + noassist_low + abs(noassist_high - noassist_low)) / 2
let wl_time1 = (r1_wl - r1_clk) * 1e9
let wl_time3 = (r3_wl - r3_clk) * 1e9
let wl_low_time = (w_wl_low - w_clk_fall) * 1e9
let wden_low_time = (w_wden_low - w_clk_fall) * 1e9
let lopen_high_time = (w_lopen_high - w_clk_fall) * 1e9
let sae_lopen = (r3_lopen_high - r3_sae_low) * 1e9
let access3 = (r3_dout - r3_clk) * 1e9
let access5 = (r5_dout - r5_clk) * 1e9
let sae_time3 = (r3_sae - r3_clk) * 1e9
let sae_time5 = (r5_sae - r5_clk) * 1e9
echo "alpha_mv = $&alpha"
echo "wl_cutoff_mv = $&cutoff_gap"
echo "wl_preshape_mv = $&preshape"
echo "read_peak_ratio = $&peak1"
echo "read_peak_ratio = $&peak3"
echo "read_low_ratio = $&low1"
echo "read_low_ratio = $&low3"
echo "dip_mv = $&dip0"
echo "dip_mv = $&dip1"
echo "dip_mv = $&dip2"
echo "dip_mv = $&dip3"
echo "noassist_dev_mv = $&noassist"
echo "t_wl_ns = $&wl_time1"
echo "t_wl_ns = $&wl_time3"
echo "t_wl_low_ns = $&wl_low_time"
echo "t_wden_low_ns = $&wden_low_time"
echo "t_lopen_high_ns = $&lopen_high_time"
echo "sae_lopen_ns = $&sae_lopen"
echo "t_access_ns = $&access3"
echo "t_access_ns = $&access5"
echo "t_sae_ns = $&sae_time3"
echo "t_sae_ns = $&sae_time5"
echo "assist_errors = $&errors_assist"
echo "noassist_errors = $&errors_noassist"
.endc

.end
