PFD and charge pump together: static phase error that their net charge asks of the loop
.include $ROOT/benches/finger.sp

.param tref=6n
* Band, pump code and lock level of the loop at the corner (loop bench, settling run)
.param band_code={vdd < 1.75 ? 1 : (vdd > 1.85 ? 6 : 3)}
.param pump_code={vdd > 1.85 ? 1 : 2}
.param vlock={vdd < 1.75 ? 0.882 : (vdd > 1.85 ? 0.963 : 0.911)}
* Phase step of t12 for the gain, and the cycles read at zero error and after the step
.param dphase=250p ; no less than the 200 ps edge, which the series pulse must cover
.param zero_from={1n + 3*tref}
.param step_at={1n + 9*tref}
.param step_to={1n + 13*tref}

* SUPPLY, BIAS AND LEVELS
vdda vdda 0 {vdd}
ren en vdda 1
rwake wake 0 1
.param bit0={band_code - 2*floor(band_code/2)}
.param bit1={floor(band_code/2) - 2*floor(band_code/4)}
.param bit2={floor(band_code/4)}
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
vbandb0 bandb0 0 {(1 - bit0)*vdd}
vbandb1 bandb1 0 {(1 - bit1)*vdd}
vbandb2 bandb2 0 {(1 - bit2)*vdd}
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias
xreg vctrl vreg en wake band0 band1 band2 ib_reg vdda 0 regulator

* LINE EDGES
* Each tap is the second of two line stages on vreg, so the shifters see the line's own edge.
* The t12 source carries a second pulse in series that holds its falling edge dphase late from
* step_at on: the charge slope across that step is the PFD and pump gain.
vt0 t0src 0 pulse(0 {vdd} 1n 200p 200p {tref/2-200p} {tref})
vt12 t12mid 0 pulse(0 {vdd} 1n 200p 200p {tref/2-200p} {tref})
vt12step t12src t12mid pulse(0 {vdd} {step_at+tref/2} 200p 200p {dphase-200p} {tref})
rt0 t0src in0 50
rt12 t12src in12 50
xlead0 in0 lead0 band0 band1 band2 bandb0 bandb1 bandb2 vdda vreg vdda 0 delaystage
xtap0 lead0 tap0 band0 band1 band2 bandb0 bandb1 bandb2 vdda vreg vdda 0 delaystage
xlead12 in12 lead12 band0 band1 band2 bandb0 bandb1 bandb2 vdda vreg vdda 0 delaystage
xtap12 lead12 tap12 band0 band1 band2 bandb0 bandb1 bandb2 vdda vreg vdda 0 delaystage

* END SHIFTERS AND THEIR LOADS
xls0 tap0 t0 vreg vdda 0 levelshift
xls12 tap12 t12 vreg vdda 0 levelshift
xbuf0 t0 0 0 0 0 0 vdda ib_trim dummy_out vdda 0 outbuf
xbuf12 t12 0 0 0 0 0 vdda ib_trim ph12 vdda 0 outbuf
cw_dummy_out dummy_out 0 30f
xf12 ph12 0 finger
vstart startsrc 0 pwl(0 0 0.5n 0 0.6n {vdd})
rstart startsrc start 1k

* LOGIC LEVELS
rpreset preset 0 1
rrefok refok vdda 1
.param pbit0={pump_code - 2*floor(pump_code/2)}
.param pbit1={floor(pump_code/2) - 2*floor(pump_code/4)}
.param pbit2={floor(pump_code/4)}
vicp0 icp0 0 {pbit0*vdd}
vicp1 icp1 0 {pbit1*vdd}
vicp2 icp2 0 {pbit2*vdd}

* PFD, PUMP AND FILTER
xpfd t0 t12 start up upb dn dnb early lockok vdda 0 pfd
xcp up upb dn dnb en preset refok icp0 icp1 icp2 ib_cp vtop vbot vctrl vdda 0 chargepump
vfilter vctrl filter 0
xfilt filter 0 loopfilter

* WIRE LOADS
cw_ib_cp ib_cp 0 10f
cw_ib_reg ib_reg 0 10f
cw_ib_trim ib_trim 0 10f
cw_vtop vtop 0 10f
cw_vbot vbot 0 10f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_vctrl vctrl 0 10f
cw_vreg vreg 0 10f
cw_lead0 lead0 0 10f
cw_lead12 lead12 0 10f
cw_tap0 tap0 0 10f
cw_tap12 tap12 0 10f
cw_t0 t0 0 10f
cw_t12 t12 0 10f
cearly early 0 5f
clockok lockok 0 5f

.ic v(vctrl)={vlock}
* 1 mV of vctrl is about 13 ps of line delay, so Newton must stop well inside it
.options klu reltol=1e-4
.csparam dphase={dphase}
.csparam zero_from={zero_from}
.csparam step_at={step_at}
.csparam step_to={step_to}
.csparam tref={tref}
.tran 25p {step_to}

* The filter's charge a cycle at zero error, over its change a cycle per second of error, is the
* error at which the net charge vanishes, which the loop holds as static phase error (positive:
* t12 late, as the loop bench counts it).
.control
run
meas tran charge_zero integ i(vfilter) from=$&zero_from to=$&step_at
meas tran charge_step integ i(vfilter) from=$&step_at to=$&step_to
let zero_cycles = floor((step_at - zero_from)/tref + 0.5)
let step_cycles = floor((step_to - step_at)/tref + 0.5)
let per_cycle_zero = charge_zero/zero_cycles
let per_cycle_step = charge_step/step_cycles
let gain = (per_cycle_step - per_cycle_zero)/dphase
let pump_ua = gain*1e6
let offset_signed_ps = -per_cycle_zero/gain*1e12
let offset_ps = abs(offset_signed_ps)
* A gain far from the code's current means a lost edge or a failed measure, and must fail the row.
if (pump_ua < 20) | (pump_ua > 200)
  let offset_ps = 1000
end
let charge_zero_fc = per_cycle_zero*1e15
echo "charge_zero_fc = $&charge_zero_fc"
echo "pump_ua = $&pump_ua"
echo "offset_signed_ps = $&offset_signed_ps"
echo "offset_ps = $&offset_ps"
rusage all
.endc
.end
