* PFD: start-up decision, reset width, lock window and gain

* SUPPLIES AND CONTROL
vdd vdd 0 {vdd}
vss vss 0 0
vstart start 0 pwl(0 0 0.5n 0 0.6n {vdd})

* LEVEL SHIFTER OUTPUTS
* Period 6 ns, first t0 edge at 1.5 ns; the control loop moves the t12 source for each case.
vt0 t0source 0 pulse(0 {vdd} 1.5n 100p 100p 2.9n 6n)
vt12 t12source 0 pulse(0 {vdd} 7.5n 100p 100p 2.9n 6n)
rt0 t0source t0 50
rt12 t12source t12 50

xpfd t0 t12 start up upb dn dnb early lockok vdd vss pfd

* PUMP SWITCH AND LOGIC LOADS
cup up vss 8f
cupb upb vss 8f
cdn dn vss 8f
cdnb dnb vss 8f
cearly early vss 5f
clockok lockok vss 5f

.options method=trap
.tran 5p 18n 0 5p

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply/2

* START-UP DECISION
* The line is empty when start rises, so t12 first toggles one line delay after the first t0 edge.
let early_fast = 1
let early_slow = 0
let first_up_max = 0
foreach ratio 0.8 0.95 1.05 1.2 1.6
  let delay = 1.5e-9 + $ratio*6e-9
  alter @vt12[pulse] = [ 0 $&supply $&delay 100p 100p 2.9n 6n ]
  tran 5p 18n 0 5p
  meas tran early_end find v(early) at=17.8n
  meas tran up_first max v(up) from=4n to=9n
  let up_first = up_first/const.supply
  let const.first_up_max = (const.first_up_max + up_first + abs(const.first_up_max - up_first))/2
  if $ratio lt 1
    let const.early_fast = const.early_fast * (early_end gt const.half)
  else
    let const.early_slow = const.early_slow + (early_end gt const.half)
  end
  setplot const
  destroy all
end
let early_slow = early_slow gt 0
echo "early_fast = $&early_fast"
echo "early_slow = $&early_slow"
echo "first_up_max = $&first_up_max"

* STEADY PHASE ERRORS
* Error is the t12 edge less the t0 edge it is compared with; a positive error sets up first.
let lockok_in = 1
let lockok_out = 0
let gain_ok = 1
let reset_ps = 0
let net_zero_ps = 0
let gain_lag_ps = 0
let gain_lead_ps = 0
foreach error 0 30e-12 -30e-12 150e-12 -150e-12 100e-12 -100e-12
  let delay = 1.5e-9 + 6e-9 + $error
  alter @vt12[pulse] = [ 0 $&supply $&delay 100p 100p 2.9n 6n ]
  tran 5p 18n 0 5p
  meas tran lock_end find v(lockok) at=17.8n
  meas tran up_area integ v(up) from=7.5n to=18n
  meas tran dn_area integ v(dn) from=7.5n to=18n
  let net_ps = (up_area - dn_area)/const.supply/2*1e12
  let error_ps = $error*1e12
  if abs(error_ps) lt 1
    let const.net_zero_ps = net_ps
    meas tran up_rise when v(up)=$&half rise=2
    meas tran dn_rise when v(dn)=$&half rise=2
    meas tran up_fall when v(up)=$&half fall=2
    meas tran dn_fall when v(dn)=$&half fall=2
    let last_rise = (up_rise + dn_rise + abs(up_rise - dn_rise))/2
    let first_fall = (up_fall + dn_fall - abs(up_fall - dn_fall))/2
    let const.reset_ps = (first_fall - last_rise)*1e12
  end
  if abs(error_ps) lt 40
    let const.lockok_in = const.lockok_in * (lock_end gt const.half)
  end
  if abs(error_ps) gt 140
    let const.lockok_out = const.lockok_out + (lock_end gt const.half)
  end
  if abs(abs(error_ps) - 100) lt 1
    let const.gain_ok = const.gain_ok * (abs(net_ps - error_ps) lt 10)
    if error_ps gt 0
      let const.gain_lag_ps = net_ps
    else
      let const.gain_lead_ps = net_ps
    end
  end
  setplot const
  destroy all
end
let lockok_out = lockok_out gt 0
echo "reset_ps = $&reset_ps"
echo "lockok_in = $&lockok_in"
echo "lockok_out = $&lockok_out"
echo "net_zero_ps = $&net_zero_ps"
echo "gain_lag_ps = $&gain_lag_ps"
echo "gain_lead_ps = $&gain_lead_ps"
echo "gain_ok = $&gain_ok"
.endc
