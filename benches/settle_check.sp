Loop settling run, second part: delay of the behavioural line at the fit's middle and upper vreg
.include $ROOT/benches/settle_line.sp

vreg vreg 0 {vmid}
vclock source 0 pulse(0 {vdd} 0.3n 200p 200p {tref/2-200p} {tref})
rsource source in 50
xline in tap0 tap12 vreg 0 settle_line lnd0={lnd0} lnd1={lnd1} vmid={vmid}
xls0 tap0 t0 vreg vdda 0 levelshift
xls12 tap12 t12 vreg vdda 0 levelshift
vdda vdda 0 {vdd}
xpfd0 t0 vdda 0 tapshifters_pfdload
xpfd12 t12 vdda 0 tapshifters_pfdload
cload0 t0 0 20f ; buffer and wire
cload12 t12 0 20f

.options klu reltol=1e-4
.csparam tref={tref}
.csparam vmid={vmid}
.csparam vupper={vupper}
.control
set numdgt=12
let half = @vdda[dc]/2
let levels = vector(2)
let levels[0] = vmid
let levels[1] = vupper
let tstop = 12*tref
let point = 0
while point < 2
  let level = levels[point]
  alter vreg dc = $&level
  tran 50p $&tstop

* every falling edge after the first two, so that time-step noise shows as spread
  let delay_ns = vector(9)
  let index = 0
  while index < 9
    let edge = index + 3
    meas tran t0_fall when v(t0)=half fall=$&edge
    meas tran t12_fall when v(t12)=half fall=$&edge
    let delay_ns[index] = (t12_fall - t0_fall)*1e9
    let index = index + 1
  end
  let spread_ps = (maximum(delay_ns) - minimum(delay_ns))*1e3
  let mean_ns = mean(delay_ns)
  echo "check_delay = $&point $&mean_ns $&spread_ps"
  destroy
  setplot const
  let point = point + 1
end
.endc
.end
