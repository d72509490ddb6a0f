line bench: regulator and delay line over bands and control range

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
ven en 0 {vdd}
vwake wake 0 0
iib ibias 0 10u
vctrl vctrl 0 0.84
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* REGULATOR AND LINE
xreg vctrl vreg en wake band0 band1 band2 ibias vdda 0 regulator
xline in band0 band1 band2 wake tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vreg vdda 0 delayline

* REFERENCE CLOCK
vclock source 0 pulse(0 {vdd} 0.3n 100p 100p 2.9n 6n)
rsource source in 50

* TAP LEVEL SHIFTERS, LOADS AND WIRES
.include $ROOT/benches/line_taps.sp

* TOP-LEVEL WIRE LOADS
cw_in in 0 10f
cw_vreg vreg 0 10f
cw_vctrl vctrl 0 10f
cw_ibias ibias 0 10f

.options method=trap

* Each run measures the second rising and falling edges, so that the regulator has settled from
* the quiet DC start, and the band sets the stop time so the slowest band still brings them to tap12.
.control
* Rebuild the circuit once before the sweep: as first loaded, it ran every transient about
* 1.5 times slower, with the same results.
reset
let supply = @vdda[dc]
let half = supply/2
let fall_ns = vector(24)*0 - 1
let rise_ns = vector(24)*0 - 1
let vreg_v = vector(24)*0

* SWEEP
* Sources are altered, not parameters, so that the netlist is not expanded again at every point;
* each tran still starts from a new operating point.
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      foreach vc 0.84 0.96 1.08
        alter vband0 dc = $b0*supply
        alter vband1 dc = $b1*supply
        alter vband2 dc = $b2*supply
        alter vctrl dc = $vc
        let band = 4*$b2 + 2*$b1 + $b0
        let point = 3*band + floor(($vc - 0.84)/0.12 + 0.5)
        let tstop = (22 + 1.7*band)*1e-9
        tran 10p $&tstop 0 25p

* A failed meas keeps the value its vector had. Edges start at zero and a delay is written only
* when both its edges were found; a missing edge leaves -1 ns, failing the delay and overlap rows.
        let t0_rise = 0
        let t12_rise = 0
        let t0_fall = 0
        let t12_fall = 0
        meas tran t0_rise when v(ls0)=half rise=2
        meas tran t12_rise when v(ls12)=half rise=2
        meas tran t0_fall when v(ls0)=half fall=2
        meas tran t12_fall when v(ls12)=half fall=2
        if t0_fall gt 0 and t12_fall gt 0
          let const.fall_ns[point] = (t12_fall - t0_fall)*1e9
        end
        if t0_rise gt 0 and t12_rise gt 0
          let const.rise_ns[point] = (t12_rise - t0_rise)*1e9
        end
        let const.vreg_v[point] = mean(v(vreg))
        destroy
      end
    end
  end
end
setplot const

* FIGURES
let min_delay_ns = fall_ns[2]
let max_delay_ns = fall_ns[21]
let band_ratio = 0
let band_overlap_pct = 1e3
let rf_diff_ps = 0
foreach b 0 1 2 3 4 5 6 7
  let first = 3*$b
  let ratio = fall_ns[first]/fall_ns[first + 2]
  if ratio > band_ratio
    let band_ratio = ratio
  end
  if $b < 7
    let overlap = 100*(fall_ns[first]/fall_ns[first + 5] - 1)
    if overlap < band_overlap_pct
      let band_overlap_pct = overlap
    end
  end

* s over the half range that holds 6 ns, else over the whole range
  let lower = first
  let upper = first + 2
  foreach i 0 1
    if fall_ns[first + $i] >= 6 and fall_ns[first + $i + 1] <= 6
      let lower = first + $i
      let upper = first + $i + 1
    end
  end
  let s = ln(fall_ns[lower]/fall_ns[upper])/(vreg_v[upper] - vreg_v[lower])
  echo "s_band$b = $&s"
  foreach i 0 1 2
    let difference = 1e3*abs(rise_ns[first + $i] - fall_ns[first + $i])/12
    if difference > rf_diff_ps
      let rf_diff_ps = difference
    end
  end
end
echo "min_delay_ns = $&min_delay_ns"
echo "max_delay_ns = $&max_delay_ns"
echo "band_overlap_pct = $&band_overlap_pct"
echo "band_ratio = $&band_ratio"
echo "rf_diff_ps = $&rf_diff_ps"
print fall_ns rise_ns vreg_v
.endc
.end
