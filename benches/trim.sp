Output buffer trim sweep over all 64 codes
.include $ROOT/benches/finger.sp

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vssa vssa 0 0
ibias ibias vssa 10u

* CLOCK
vclock source vssa pulse(0 {vdd} 0.5n 80p 80p 2.92n 6n)
rsource source in 50

* TRIM CODE
* Code n is held in cycle n+4 after four settling cycles at code 0. Each bit switches 2 ns into the cycle, while in is high and the trim node is settled low.
vtrim0 trim0 vssa pulse(0 {vdd} 32n 100p 100p 5.9n 12n)
vtrim1 trim1 vssa pulse(0 {vdd} 38n 100p 100p 11.9n 24n)
vtrim2 trim2 vssa pulse(0 {vdd} 50n 100p 100p 23.9n 48n)
vtrim3 trim3 vssa pulse(0 {vdd} 74n 100p 100p 47.9n 96n)
vtrim4 trim4 vssa pulse(0 {vdd} 122n 100p 100p 95.9n 192n)
vtrim5 trim5 vssa pulse(0 {vdd} 218n 100p 100p 191.9n 384n)

* BUFFER AND FINGER
xbuffer in trim0 trim1 trim2 trim3 trim4 trim5 ibias out vdda vssa outbuf
xf out vssa finger

.options method=trap
.control
tran 0.5p 412n 0 5p
let supply = v(vdda)[0]
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9

* A failed measure keeps its old value, so each one starts from -1 s and a missing edge shows in every figure.
let delay = vector(64)
let code = 0
while code < 64
  let edge = code + 5
  let falling = -1
  meas tran falling trig v(in) val=$&half fall=$&edge targ v(out) val=$&half fall=$&edge
  let delay[code] = falling
  let code = code + 1
end

let step = (delay[63] - delay[0]) / 63
let lower = delay[32] - delay[0]
let upper = delay[63] - delay[32]
let range = lower
if upper < lower
  let range = upper
end
let error = vector(63)
let code = 0
while code < 63
  let error[code] = abs(delay[code + 1] - delay[code] - step)
  let code = code + 1
end
let worst = vecmax(error)

meas tran fall10 when v(out)=$&low fall=37
meas tran fall90 when v(out)=$&high fall=37
let fall = fall10 - fall90

let step_ps = step * 1e12
let range_ps = range * 1e12
let dnl_ps = worst * 1e12
let fall_ps = fall * 1e12
let delay_ps = delay[32] * 1e12
echo "step_ps = $&step_ps"
echo "range_ps = $&range_ps"
echo "dnl_ps = $&dnl_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
.endc
.end
