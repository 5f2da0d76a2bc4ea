sa offset and resolution

* input levels
.param vd = 0
.param vcm = {vdd - 0.075}
.param preset = {vd >= 0 ? -0.1 : 0.1}
.param rsource = 10k
.param cwire = 10f

vsupply vdd 0 {vdd}

* bitline drive
* Every step senses twice. The first access stores the opposite of the data that vd asks for, so the
* second one must move DOUT. After the second access a write pulls BL to ground and DOUT must hold.
vbl blsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.8n {vcm + preset/2} 3.0n {vcm + preset/2} 3.3n {vdd}
+ 5.5n {vdd} 5.8n {vcm + vd/2} 8.5n {vcm + vd/2} 8.8n {vdd} 9.0n {vdd} 9.3n 0 10.0n 0 10.3n {vdd})
vblb blbsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.8n {vcm - preset/2} 3.0n {vcm - preset/2} 3.3n {vdd}
+ 5.5n {vdd} 5.8n {vcm - vd/2} 8.5n {vcm - vd/2} 8.8n {vdd})
rbl blsrc bl {rsource}
rblb blbsrc blb {rsource}
xcbl bl 0 cparasitic c=20f
xcblb blb 0 cparasitic c=20f

* sense enable, with an edge like that of the shared SAE driver
vsaeb saebsrc 0 pwl(0 {vdd} 2.0n {vdd} 2.05n 0 3.0n 0 3.05n {vdd} 7.0n {vdd} 7.05n 0 8.5n 0
+ 8.55n {vdd})
rsaeb saebsrc saeb 1k
xdrive saeb sae vdd 0 inv_4
xcsae sae 0 cparasitic c=20f

* sense amplifier and its load
xsa sae bl blb dout vdd 0 sa
xload doutbuf dout vdd 0 sg13g2_buf_1
xcdout dout 0 cparasitic c={cwire}

.save v(vdd) v(bl) v(blb) v(sae) v(dout)
.tran 10p 11n

.control
set num_threads=1

* create the results in the constant plot, which outlives every run
let failures = 0
let t_rise = 0
let t_fall = 0
let t_rise_heavy = 0
let t_fall_heavy = 0
let split_loss = 0
let common_drop = 0
let half = 0
let low = -0.05
let high = 0.05
let middle = 0
let step = 0
let checks = vector(4)
let checks[0] = 0.15
let checks[1] = -0.15
let checks[2] = 0.08
let checks[3] = -0.08
let index = 0

* read 150 mV and 80 mV splits of both signs
while index < 4
  let split = checks[index]
  alterparam vd = $&split
  reset
  tran 10p 11n
  let half = v(vdd)[0] / 2
  let expected = split gt 0
  let sensed = v(dout)[length(v(dout)) - 1] gt half
  echo "sa: split $&split V, DOUT $&sensed"
  if sensed ne expected
    echo "sa: wrong data"
    let failures = failures + 1
  end

  * time DOUT from SAE at 50 %
  if index < 2
    meas tran t_sense trig v(sae) val=$&half rise=2 targ v(dout) val=$&half td=7n cross=1 > /dev/null
    if index = 0
      let t_rise = t_sense
    else
      let t_fall = t_sense
    end
  end

  * record the kickback on the lines while SAE is high
  if index = 0
    let line_split = v(bl) - v(blb)
    let line_common = (v(bl) + v(blb)) / 2
    meas tran split_start find line_split at=7n > /dev/null
    meas tran split_least min line_split from=7n to=8.5n > /dev/null
    meas tran common_start find line_common at=7n > /dev/null
    meas tran common_least min line_common from=7n to=8.5n > /dev/null
    let split_loss = split_start - split_least
    let common_drop = common_start - common_least
  end
  let index = index + 1
end

* time the 150 mV reads again under a 40 fF wire, then put the 10 fF wire back
* The two loads give the output's drive resistance. The offset search runs on the 10 fF wire.
alterparam cwire = 40f
alterparam vd = 0.15
reset
tran 10p 11n
let half = v(vdd)[0] / 2
meas tran t_heavy_rise trig v(sae) val=$&half rise=2 targ v(dout) val=$&half td=7n cross=1 > /dev/null
let t_rise_heavy = t_heavy_rise
alterparam vd = -0.15
reset
tran 10p 11n
let half = v(vdd)[0] / 2
meas tran t_heavy_fall trig v(sae) val=$&half rise=2 targ v(dout) val=$&half td=7n cross=1 > /dev/null
let t_fall_heavy = t_heavy_fall
alterparam cwire = 10f

* report resolution and kickback
let t_sense_rise_ns = t_rise * 1e9
let t_sense_fall_ns = t_fall * 1e9
let t_sense_rise_heavy_ns = t_rise_heavy * 1e9
let t_sense_fall_heavy_ns = t_fall_heavy * 1e9
let kickback_split_mv = split_loss * 1000
let kickback_common_mv = common_drop * 1000
let sense_errors = failures
let c_wire_ff = 10
let c_wire_heavy_ff = 40
print t_sense_rise_ns t_sense_fall_ns kickback_split_mv kickback_common_mv sense_errors
print t_sense_rise_heavy_ns t_sense_fall_heavy_ns c_wire_ff c_wire_heavy_ff

* bisect for the input that flips DOUT
while step < 13
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 10p 11n
  let half = v(vdd)[0] / 2
  let sensed = v(dout)[length(v(dout)) - 1] gt half
  echo "sa: step $&step, input $&middle V, DOUT $&sensed"
  if sensed
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = (low + high) / 2 * 1000
print offset_mv
.endc

.end
