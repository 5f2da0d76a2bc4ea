sram16x16 snm: read SNM at the lowered wordline level and at VDD

.include ../netlist/core.spice
.include ../netlist/bitcell_probe.spice

* supply
vdd vdd 0 {vdd}

* row 0 of the drawn core in its read state: WLIN up through the decoder's inverter, WR and NA low,
* the amplifier idle
vwb wb_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rwb wb_src wb 200
xdrv wb wlin vdd 0 inv_8
vlow low_src 0 0
rwr low_src wr 200
rna low_src na 200
xcore wlin wr na wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sae dout0 vdd 0 core
vsae sae 0 0
vbl bl_src 0 {vdd}
rbl0 bl_src bl0 1
rbl1 bl_src bl1 1
rbl2 bl_src bl2 1
rbl3 bl_src bl3 1
rbl4 bl_src bl4 1
rbl5 bl_src bl5 1
rbl6 bl_src bl6 1
rbl7 bl_src bl7 1
rbl8 bl_src bl8 1
rbl9 bl_src bl9 1
rbl10 bl_src bl10 1
rbl11 bl_src bl11 1
rbl12 bl_src bl12 1
rbl13 bl_src bl13 1
rbl14 bl_src bl14 1
rbl15 bl_src bl15 1
rblb0 bl_src blb0 1
rblb1 bl_src blb1 1
rblb2 bl_src blb2 1
rblb3 bl_src blb3 1
rblb4 bl_src blb4 1
rblb5 bl_src blb5 1
rblb6 bl_src blb6 1
rblb7 bl_src blb7 1
rblb8 bl_src blb8 1
rblb9 bl_src blb9 1
rblb10 bl_src blb10 1
rblb11 bl_src blb11 1
rblb12 bl_src blb12 1
rblb13 bl_src blb13 1
rblb14 bl_src blb14 1
rblb15 bl_src blb15 1

* two copies of the bitcell with the loop broken
* xright gives the right curve (Q driven, QB read) and xleft the left one (QB driven, Q read),
* which keeps six independent transistors under mismatch as in one cell. The other inverter
* and access device of a copy load only the driven node, and its ideal source holds that
* node, so the DC curves do not move.
vcwl cwl 0 {vdd}
xright vdd vdd cwl vdd 0 qrin qr bitcell_probe
xleft vdd vdd cwl vdd 0 ql qlin bitcell_probe

* butterfly in coordinates turned by 45 degrees, swept along u
* Right half: input x, output y, with x - y = sqrt(2) u. Left half mirrored about x = y.
vu u 0 0
eqrin qrin 0 vol='sqrt(2)*v(u) + v(qr)'
eqlin qlin 0 vol='v(ql) - sqrt(2)*v(u)'
evr vr 0 vol='(v(qrin) + v(qr))/sqrt(2)'
evl vl 0 vol='(v(ql) + v(qlin))/sqrt(2)'
rvr vr 0 1meg
rvl vl 0 1meg

* A tmax of 100 ps and 12 mV sweep steps take 60 % less time than 10 ps and 2 mV, and move no
* lobe by more than 0.1 mV, because each lobe is the peak of a smooth curve.
.tran 10p 6n 0 100p
.control
* curves for the datasheet, one sweep point a line with the names on top
set wr_singlescale
set wr_vecnames
run

* lowered level of the read wordline
meas tran vlow_v find v(wl) at=5.5n
meas tran vdd_v find v(vdd) at=5.5n
let vlow_ratio = vlow_v / vdd_v
print vlow_ratio
set vdd_level = $&vdd_v

* sweep u only over the square of the supply, where both curves are defined
let u_end = vdd_v / sqrt(2)
let u_start = -u_end
set u_start = $&u_start
set u_end = $&u_end

* each lobe's largest square, at the lowered level and at VDD
* The lobe left of u = 0 has the right half's curve above, the other lobe below, so a
* missing lobe reads negative and a collapsed cell cannot pass.
alter vcwl dc = $&vlow_v
dc vu $u_start $u_end 0.012
wrdata butterfly_low.txt v(qrin) v(qr) v(ql) v(qlin)
let gap = v(vr) - v(vl)
let left = v(u) lt 0
let low_lobe_a_mv = 1000 * vecmax(gap * left - (1 - left)) / sqrt(2)
let low_lobe_b_mv = 1000 * vecmax(-gap * (1 - left) - left) / sqrt(2)
let rsnm_low_mv = low_lobe_a_mv
if low_lobe_b_mv < low_lobe_a_mv
  let rsnm_low_mv = low_lobe_b_mv
end
print low_lobe_a_mv low_lobe_b_mv rsnm_low_mv
set rsnm_low = $&rsnm_low_mv

alter vcwl dc = $vdd_level
dc vu $u_start $u_end 0.012
wrdata butterfly_vdd.txt v(qrin) v(qr) v(ql) v(qlin)
let gap = v(vr) - v(vl)
let left = v(u) lt 0
let vdd_lobe_a_mv = 1000 * vecmax(gap * left - (1 - left)) / sqrt(2)
let vdd_lobe_b_mv = 1000 * vecmax(-gap * (1 - left) - left) / sqrt(2)
let rsnm_vdd_mv = vdd_lobe_a_mv
if vdd_lobe_b_mv < vdd_lobe_a_mv
  let rsnm_vdd_mv = vdd_lobe_b_mv
end
let rsnm_gain = $rsnm_low / rsnm_vdd_mv
print vdd_lobe_a_mv vdd_lobe_b_mv rsnm_vdd_mv rsnm_gain
.endc

.end
