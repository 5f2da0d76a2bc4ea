sa offset with mismatch on the input pair alone

* Run outside sign-off, from a folder that holds the kit's .spiceinit and a cells.spice in which every
* device except XMNIL and XMNIR of sa carries mm_ok=0 (see the Makefile target sa_pair).
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ
.include cells.spice
.temp 25
.param vdd = 1.2

* input levels
.param vd = 0
.param vcm = {vdd - 0.075}
.param preset = {vd >= 0 ? -0.1 : 0.1}
.param rsource = 10k

vsupply vdd 0 {vdd}

* bitline drive, as in the sa testbench
vbl blsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.8n {vcm + preset/2} 3.0n {vcm + preset/2} 3.3n {vdd}
+ 5.5n {vdd} 5.8n {vcm + vd/2} 8.5n {vcm + vd/2} 8.8n {vdd} 9.0n {vdd} 9.3n 0 10.0n 0 10.3n {vdd})
vblb blbsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.8n {vcm - preset/2} 3.0n {vcm - preset/2} 3.3n {vdd}
+ 5.5n {vdd} 5.8n {vcm - vd/2} 8.5n {vcm - vd/2} 8.8n {vdd})
rbl blsrc bl {rsource}
rblb blbsrc blb {rsource}
xcbl bl 0 cparasitic c=20f
xcblb blb 0 cparasitic c=20f

* sense enable
vsaeb saebsrc 0 pwl(0 {vdd} 2.0n {vdd} 2.05n 0 3.0n 0 3.05n {vdd} 7.0n {vdd} 7.05n 0 8.5n 0
+ 8.55n {vdd})
rsaeb saebsrc saeb 1k
xdrive saeb sae vdd 0 inv_4
xcsae sae 0 cparasitic c=20f

* sense amplifier and its load
xsa sae bl blb dout vdd 0 sa
xload doutbuf dout vdd 0 sg13g2_buf_1
xcdout dout 0 cparasitic c=10f

.save v(vdd) v(dout)
.tran 10p 11n

.control
set num_threads=1

* create the results in the constant plot, which outlives every run
let samples = 100
let offsets = vector(samples)
let sample = 0
let seed = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let half = 0
let sensed = 0
let offset = 0

* bisect each sample as the sa testbench does
* The seed is set again before every reset, because a reset draws the mismatch anew.
while sample < samples
  let seed = sample + 1
  let low = -0.05
  let high = 0.05
  let step = 0
  while step < 13
    let middle = (low + high) / 2
    alterparam vd = $&middle
    setseed $&seed
    reset
    tran 10p 11n
    let half = v(vdd)[0] / 2
    let sensed = v(dout)[length(v(dout)) - 1] gt half
    if sensed
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offset = (low + high) / 2 * 1000
  let offsets[sample] = offset
  echo "sa_pair: sample $&seed, offset $&offset mV"
  let sample = sample + 1
end

* report the spread
let pair_offset_mean_mv = mean(offsets)
let pair_offset_sigma_mv = sqrt(mean((offsets - pair_offset_mean_mv)^2) * samples / (samples - 1))
print pair_offset_mean_mv pair_offset_sigma_mv
.endc

.end
