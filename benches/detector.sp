Skew detector first proof with two output buffers
.include $ROOT/benches/finger.sp

* SUPPLIES AND BIASES
vdda vdda 0 {vdd}
vssa vssa 0 0
ibuffer1 ibias1 vssa 10u
ibuffer2 ibias2 vssa 10u
idetector ibiasd vssa 10u

* BUFFER INPUTS
* The input of buffer 2 falls 480 ps after that of buffer 1, so the finger interval reaches T/12 near code 40.
vin1 source1 vssa pulse({vdd} 0 0.5n 80p 80p 2.92n 6n)
rin1 source1 in1 50
vin2 source2 vssa pulse({vdd} 0 0.98n 80p 80p 2.92n 6n)
rin2 source2 in2 50

* BUFFERS AND FINGERS
xbuffer1 in1 trim10 trim11 trim12 trim13 trim14 trim15 ibias1 ph1 vdda vssa outbuf
xbuffer2 in2 trim20 trim21 trim22 trim23 trim24 trim25 ibias2 ph2 vdda vssa outbuf
xf1 ph1 vssa finger
xf2 ph2 vssa finger

* TRIM CODES
* Each bit is a resistor pair to the rails, so the control section sets a code without knowing the supply.
rup10 trim10 vdda 1g
rdn10 trim10 vssa 1
rup11 trim11 vdda 1g
rdn11 trim11 vssa 1
rup12 trim12 vdda 1g
rdn12 trim12 vssa 1
rup13 trim13 vdda 1g
rdn13 trim13 vssa 1
rup14 trim14 vdda 1g
rdn14 trim14 vssa 1
rup15 trim15 vdda 1
rdn15 trim15 vssa 1g
rup20 trim20 vdda 1g
rdn20 trim20 vssa 1
rup21 trim21 vdda 1g
rdn21 trim21 vssa 1
rup22 trim22 vdda 1g
rdn22 trim22 vssa 1
rup23 trim23 vdda 1g
rdn23 trim23 vssa 1
rup24 trim24 vdda 1g
rdn24 trim24 vssa 1
rup25 trim25 vdda 1
rdn25 trim25 vssa 1g

* PHASES 3 TO 12
* Their edges sit at exact 500 ps spacing after phase 1 at the finger pins (buffer delay about 0.32 ns at tt).
vph3 s3 vssa pulse({vdd} 0 1.82n 80p 80p 2.92n 6n)
vph4 s4 vssa pulse({vdd} 0 2.32n 80p 80p 2.92n 6n)
vph5 s5 vssa pulse({vdd} 0 2.82n 80p 80p 2.92n 6n)
vph6 s6 vssa pulse({vdd} 0 3.32n 80p 80p 2.92n 6n)
vph7 s7 vssa pulse({vdd} 0 3.82n 80p 80p 2.92n 6n)
vph8 s8 vssa pulse({vdd} 0 4.32n 80p 80p 2.92n 6n)
vph9 s9 vssa pulse({vdd} 0 4.82n 80p 80p 2.92n 6n)
vph10 s10 vssa pulse({vdd} 0 5.32n 80p 80p 2.92n 6n)
vph11 s11 vssa pulse({vdd} 0 5.82n 80p 80p 2.92n 6n)
vph12 s12 vssa pulse({vdd} 0 6.32n 80p 80p 2.92n 6n)
rph3 s3 ph3 50
rph4 s4 ph4 50
rph5 s5 ph5 50
rph6 s6 ph6 50
rph7 s7 ph7 50
rph8 s8 ph8 50
rph9 s9 ph9 50
rph10 s10 ph10 50
rph11 s11 ph11 50
rph12 s12 ph12 50

* LOGIC STAND-IN
* Pair 0 (phase 1 to phase 2). Reset for 10 ns, then run for 24 periods, then one comparator decision.
vsel0 sel0 vssa 0
vsel1 sel1 vssa 0
vsel2 sel2 vssa 0
vsel3 sel3 vssa 0
rzeroup zero vdda 1
rzerodn zero vssa 1g
vrst rst vssa pwl(0 {vdd} 10n {vdd} 10.1n 0)
vrun run vssa pwl(0 0 13n 0 13.1n {vdd} 157n {vdd} 157.1n 0)
vclk source_clk vssa pwl(0 0 168n 0 168.1n {vdd})
rclk source_clk clk 50

* DETECTOR AND COMPARATOR
xdetector ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 sel0 sel1 sel2 sel3 zero run rst ibiasd intp intn vdda vssa skewdet
xcomparator clk intp intn os0 os1 os2 os3 os4 outp outn vdda vssa strongarm
rosup0 os0 vdda 1g
rosdn0 os0 vssa 1
rosup1 os1 vdda 1g
rosdn1 os1 vssa 1
rosup2 os2 vdda 1g
rosdn2 os2 vssa 1
rosup3 os3 vdda 1g
rosdn3 os3 vssa 1
rosup4 os4 vdda 1
rosdn4 os4 vssa 1g

* COMPARATOR TRIM STEP
* Two copies at codes 0 and 31 decide a differential ramp of -40 to +40 mV, 2 mV a decision, during the
* offset null run.
vcalclk source_calclk vssa pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
rcalclk source_calclk calclk 50
vcalp source_calp vssa pwl(0 {0.9 - 0.021} 162n {0.9 + 0.019})
vcaln source_caln vssa pwl(0 {0.9 + 0.021} 162n {0.9 - 0.019})
rcalp source_calp calp 1k
rcaln source_caln caln 1k
ccalp calp vssa 100f
ccaln caln vssa 100f
xlow calclk calp caln vssa vssa vssa vssa vssa lowp lown vdda vssa strongarm
xhigh calclk calp caln vdda vdda vdda vdda vdda highp highn vdda vssa strongarm

* WIRES BETWEEN BLOCKS
cw_ph1 ph1 vssa 10f
cw_ph2 ph2 vssa 10f
cw_ph3 ph3 vssa 10f
cw_ph4 ph4 vssa 10f
cw_ph5 ph5 vssa 10f
cw_ph6 ph6 vssa 10f
cw_ph7 ph7 vssa 10f
cw_ph8 ph8 vssa 10f
cw_ph9 ph9 vssa 10f
cw_ph10 ph10 vssa 10f
cw_ph11 ph11 vssa 10f
cw_ph12 ph12 vssa 10f
cw_intp intp vssa 10f
cw_intn intn vssa 10f
cw_outp outp vssa 10f
cw_outn outn vssa 10f
cw_lowp lowp vssa 10f
cw_lown lown vssa 10f
cw_highp highp vssa 10f
cw_highn highn vssa 10f

* The comparator can sit near its metastable point in a decision, where trap loses its step.
.options method=gear klu
.control
set num_threads=1
save v(ph1) v(ph2) v(intp) v(intn) v(outp) v(vdda) v(lowp) v(highp)

* OFFSET NULL
* Both halves reference pulses, with the code for buffer 2 at 40. Figures that must outlive a transient are
* elements of vectors made before the first one, because destroy all removes the rest.
let kept = vector(4)
let codes = vector(6)
let intervals = vector(6)
let levels = vector(6)
let decisions = vector(6)
let code = 40
let bit = 0
while bit lt 6
  let weight = 2^bit
  let on = floor(code / weight) - 2 * floor(code / (2 * weight))
  if on gt 0
    alter rup2$&bit = 1
    alter rdn2$&bit = 1e9
  else
    alter rup2$&bit = 1e9
    alter rdn2$&bit = 1
  end
  let bit = bit + 1
end
tran 10p 172n 0 25p
let half = v(vdda)[0] / 2
let integrator = v(intp) - v(intn)
meas tran zero_difference find integrator at=167n
let zero_level = zero_difference * 1e3

* Trip points of the two trim copies: the first decision high marks the crossing.
let tripl = 0
let triph = 0
let foundl = 0
let foundh = 0
let k = 0
while k lt 40
  let decided = 2e-9 + k * 4e-9
  let when = decided + 1.9e-9
  meas tran low find v(lowp) at=$&when
  meas tran high find v(highp) at=$&when
  let ramp = -42 + 80 * decided / 162e-9
  if foundl eq 0
    if low gt half
      let tripl = ramp - 1
      let foundl = 1
    end
  end
  if foundh eq 0
    if high gt half
      let triph = ramp - 1
      let foundh = 1
    end
  end
  let k = k + 1
end
let step = (triph - tripl) / 31
if step le 0
  let step = 1
end
let trip16 = tripl + 16 * step
let null = 16 + floor((zero_level - trip16) / step + 0.5)
if null lt 0
  let null = 0
end
if null gt 31
  let null = 31
end
let trip_null = trip16 + (null - 16) * step
echo "trim_step_mv = $&step"
echo "trip_code0_mv = $&tripl"
echo "trip_code31_mv = $&triph"
echo "zero_integrator_mv = $&zero_level"
echo "null_code = $&null"
let kept[0] = null
let kept[1] = trip_null
let kept[2] = zero_level
destroy all
let null = kept[0]

* Comparator at the null code, measured pair from here on.
let bit = 0
while bit lt 5
  let weight = 2^bit
  let on = floor(null / weight) - 2 * floor(null / (2 * weight))
  if on gt 0
    alter rosup$&bit = 1
    alter rosdn$&bit = 1e9
  else
    alter rosup$&bit = 1e9
    alter rosdn$&bit = 1
  end
  let bit = bit + 1
end
alter rzeroup = 1e9
alter rzerodn = 1

* SCAN
* Codes 40 and 36 give the gain and the code step; the runs after them bracket the predicted flip.
let count = 0
let code = 40
let flip = -1
while count lt 6
  let bit = 0
  while bit lt 6
    let weight = 2^bit
    let on = floor(code / weight) - 2 * floor(code / (2 * weight))
    if on gt 0
      alter rup2$&bit = 1
      alter rdn2$&bit = 1e9
    else
      alter rup2$&bit = 1e9
      alter rdn2$&bit = 1
    end
    let bit = bit + 1
  end
  tran 10p 172n 0 25p
  let half = v(vdda)[0] / 2
  meas tran edge1 when v(ph1)=$&half fall=20
  meas tran edge2 when v(ph2)=$&half fall=20
  let integrator = v(intp) - v(intn)
  meas tran difference find integrator at=167n
  meas tran decision find v(outp) at=171n
  let codes[count] = code
  let intervals[count] = (edge2 - edge1) * 1e12
  let levels[count] = difference * 1e3
  let high = decision gt half
  let decisions[count] = high
  let interval = intervals[count]
  let level = levels[count]
  set name = "$&code"
  echo "decision_{$name} = $&high"
  echo "interval_{$name}_ps = $&interval"
  echo "integrator_{$name}_mv = $&level"
  destroy all
  let count = count + 1
  if count eq 1
    let code = 36
  else
    if count eq 2
      let slope = (levels[0] - levels[1]) / 4
      let predicted = 40 + (kept[1] - levels[0]) / slope
      let code = floor(predicted)
      if code lt 0
        let code = 0
      end
      if code gt 62
        let code = 62
      end
    else
      let last = count - 1
      let i = 0
      while i lt last
        if decisions[i] ne decisions[last]
          if abs(codes[i] - codes[last]) eq 1
            let flip = (codes[i] + codes[last]) / 2
          end
        end
        let i = i + 1
      end
      if flip ge 0
        break
      end
      if decisions[last] gt 0
        let code = codes[last] - 1
      else
        let code = codes[last] + 1
      end
    end
  end
end

* FIGURES
let period_ps = 6000
let target = period_ps / 12
let gain = (levels[0] - levels[1]) / (intervals[0] - intervals[1])
let equal = 40 + (target - intervals[0]) * 4 / (intervals[0] - intervals[1])
let steps = abs(flip - equal)
if flip lt 0
  let steps = 99
end
let measure_bias = (levels[0] - (intervals[0] - target) * gain) / gain
let offset = kept[2] / gain
let residual = (kept[2] - kept[1]) / gain
echo "flip_code = $&flip"
echo "equal_code = $&equal"
echo "proof_steps = $&steps"
echo "gain_mv_per_ps = $&gain"
echo "offset_ps = $&offset"
echo "measure_bias_ps = $&measure_bias"
echo "null_residual_ps = $&residual"
echo "decisions_run = $&count"
rusage
.endc
.end
