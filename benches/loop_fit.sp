Loop settling run, first part: total delay of the transistor line against vreg at the preset band

* SUPPLIES, BIAS AND CONTROL
vdda vdda 0 {vdd}
ven en 0 {vdd}
vwake wake 0 0
vctrl vctrl 0 {vfit1}
.param bit0={band_code - 2*floor(band_code/2)}
.param bit1={floor(band_code/2) - 2*floor(band_code/4)}
.param bit2={floor(band_code/4)}
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias

* REGULATOR AND LINE
* vsense reads the line's supply current for the behavioural load of the settling run.
xreg vctrl vreg_out en wake band0 band1 band2 ib_reg vdda 0 regulator
vsense vreg_out vreg 0
xline in band0 band1 band2 wake tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vreg vdda 0 delayline

* REFERENCE
vclock source 0 pulse(0 {vdd} 0.3n 200p 200p {tref/2-200p} {tref})
rsource source in 50

* LEVEL SHIFTERS, LOADS AND WIRES
* As in the line bench; ls0 and ls12 carry equal loads, as t0 and t12 do in the IP, so the
* shifters' delays cancel in their difference.
.include $ROOT/benches/line_taps.sp
cw_in in 0 10f
cw_vreg vreg 0 10f
cw_vctrl vctrl 0 10f

* At ff the plain first Newton pass overflows the divider resistor's model expression, which
* ngspice reports as an error, so the operating point goes straight to gmin stepping. At the
* default reltol the delay read 6 ps long at tt, which would start the transistor run that far
* from its lock.
.options klu reltol=1e-4 noopiter
.csparam tref={tref}
.csparam vfit1={vfit1}
.csparam vfit2={vfit2}

* SWEEP
* The fifth falling edge is read, 25 ns after the line starts: by then the delay moves by under
* 0.5 ps from one edge to the next as vreg settles. The run stops about 1.5 ns after the last
* reading at the longest delay.
.control
set numdgt=12
let supply = @vdda[dc]
let half = supply/2
let points = 2
let vfit = vector(points)
let vfit[0] = vfit1
let vfit[1] = vfit2
let tstop = 5*tref + 6.5e-9
let index = 0
while index < points
  let vc = vfit[index]
  alter vctrl dc = $&vc
  tran 50p $&tstop
  if index = 0
    wrdata linecurrent.dat i(vsense)
  end
  let t0_fall = 0
  let t12_fall = 0
  meas tran t0_fall when v(ls0)=half fall=5
  meas tran t12_fall when v(ls12)=half fall=5
  let from = t0_fall
  let to = t0_fall + tref
  meas tran vreg_mean avg v(vreg) from=$&from to=$&to
  meas tran iline_mean avg i(vsense) from=$&from to=$&to
  let delay_ns = -1
  if t0_fall gt 0 and t12_fall gt 0
    let delay_ns = (t12_fall - t0_fall)*1e9
  end
  let iline_ua = iline_mean*1e6
  echo "fit_point = $&index $&vc $&delay_ns $&vreg_mean $&iline_ua"

* tap0 at half vreg to its shifter's output, for the model's delay from tap0 to the pump charge
  let tap0_fall = 0
  let tap_half = vreg_mean/2
  meas tran tap0_fall when v(tap0)=$&tap_half fall=5
  let shifter_ps = -1
  if tap0_fall gt 0 and t0_fall gt tap0_fall
    let shifter_ps = (t0_fall - tap0_fall)*1e12
  end
  echo "fit_shifter = $&index $&shifter_ps"
  destroy
  setplot const
  let index = index + 1
end
rusage all
.endc
.end
