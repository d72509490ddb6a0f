Skew detector and comparator through the output buffers, with the integrator read after each segment
.include $ROOT/benches/finger.sp

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vssa vssa 0 0
xbias vdda ib_cp ib_reg ib_det ib_trim vtop vbot vdda vssa bias
xloadcp ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pump's bias input
xloadreg ib_reg ib_reg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regulator's bias input

* BUFFER INPUTS
* Level-shifter edges at exactly T/12 of a 200 MHz reference, the top of the input range, from phase 1
* falling at 1 ns. The reading is not linear in the interval difference beyond a few ps (about 0.2 mV/ps
* for a longer reference, half that for a shorter one), so the intervals differ by mismatch alone and the
* gain comes from buffer 2 at codes 24 and 40, on either side of midcode.
vin1 source1 vssa pulse({vdd} 0 1.00000n 80p 80p 2.42n 5n)
vin2 source2 vssa pulse({vdd} 0 1.41667n 80p 80p 2.42n 5n)
vin3 source3 vssa pulse({vdd} 0 1.83333n 80p 80p 2.42n 5n)
vin4 source4 vssa pulse({vdd} 0 2.25000n 80p 80p 2.42n 5n)
vin5 source5 vssa pulse({vdd} 0 2.66667n 80p 80p 2.42n 5n)
vin6 source6 vssa pulse({vdd} 0 3.08333n 80p 80p 2.42n 5n)
vin7 source7 vssa pulse({vdd} 0 3.50000n 80p 80p 2.42n 5n)
vin8 source8 vssa pulse({vdd} 0 3.91667n 80p 80p 2.42n 5n)
vin9 source9 vssa pulse({vdd} 0 4.33333n 80p 80p 2.42n 5n)
vin10 source10 vssa pulse({vdd} 0 4.75000n 80p 80p 2.42n 5n)
vin11 source11 vssa pulse({vdd} 0 5.16667n 80p 80p 2.42n 5n)
vin12 source12 vssa pulse({vdd} 0 5.58333n 80p 80p 2.42n 5n)
rin1 source1 in1 50
rin2 source2 in2 50
rin3 source3 in3 50
rin4 source4 in4 50
rin5 source5 in5 50
rin6 source6 in6 50
rin7 source7 in7 50
rin8 source8 in8 50
rin9 source9 in9 50
rin10 source10 in10 50
rin11 source11 in11 50
rin12 source12 in12 50

* BUFFERS AND FINGERS
* Every trim at midcode except buffer 2, whose code moves to 24 and 40 for the gain segments.
xbuffer1 in1 vssa vssa vssa vssa vssa vdda ib_trim ph1 vdda vssa outbuf
xbuffer2 in2 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 ib_trim ph2 vdda vssa outbuf
xbuffer3 in3 vssa vssa vssa vssa vssa vdda ib_trim ph3 vdda vssa outbuf
xbuffer4 in4 vssa vssa vssa vssa vssa vdda ib_trim ph4 vdda vssa outbuf
xbuffer5 in5 vssa vssa vssa vssa vssa vdda ib_trim ph5 vdda vssa outbuf
xbuffer6 in6 vssa vssa vssa vssa vssa vdda ib_trim ph6 vdda vssa outbuf
xbuffer7 in7 vssa vssa vssa vssa vssa vdda ib_trim ph7 vdda vssa outbuf
xbuffer8 in8 vssa vssa vssa vssa vssa vdda ib_trim ph8 vdda vssa outbuf
xbuffer9 in9 vssa vssa vssa vssa vssa vdda ib_trim ph9 vdda vssa outbuf
xbuffer10 in10 vssa vssa vssa vssa vssa vdda ib_trim ph10 vdda vssa outbuf
xbuffer11 in11 vssa vssa vssa vssa vssa vdda ib_trim ph11 vdda vssa outbuf
xbuffer12 in12 vssa vssa vssa vssa vssa vdda ib_trim ph12 vdda vssa outbuf
xf1 ph1 vssa finger
xf2 ph2 vssa finger
xf3 ph3 vssa finger
xf4 ph4 vssa finger
xf5 ph5 vssa finger
xf6 ph6 vssa finger
xf7 ph7 vssa finger
xf8 ph8 vssa finger
xf9 ph9 vssa finger
xf10 ph10 vssa finger
xf11 ph11 vssa finger
xf12 ph12 vssa finger
vt2_0 t2_0 vssa dc 0
vt2_1 t2_1 vssa dc 0
vt2_2 t2_2 vssa dc 0
vt2_3 t2_3 vssa dc 0
vt2_4 t2_4 vssa dc 0
vt2_5 t2_5 vssa dc {vdd}

* LOGIC STAND-IN
* Levels set by the control section between stops, each through 1 kOhm into 5 fF like a logic output.
vmsel0 drive_msel0 vssa dc 0
vmsel1 drive_msel1 vssa dc 0
vmsel2 drive_msel2 vssa dc 0
vmsel3 drive_msel3 vssa dc 0
vrsel0 drive_rsel0 vssa dc 0
vrsel1 drive_rsel1 vssa dc 0
vrsel2 drive_rsel2 vssa dc 0
vrsel3 drive_rsel3 vssa dc 0
vzero drive_zero vssa dc 0
vrun drive_run vssa dc 0
vrst drive_rst vssa dc {vdd}
vcmpclk drive_cmpclk vssa dc 0
vos0 drive_os0 vssa dc 0
vos1 drive_os1 vssa dc 0
vos2 drive_os2 vssa dc 0
vos3 drive_os3 vssa dc 0
vos4 drive_os4 vssa dc 0
vos5 drive_os5 vssa dc {vdd}
rmsel0 drive_msel0 msel0 1k
rmsel1 drive_msel1 msel1 1k
rmsel2 drive_msel2 msel2 1k
rmsel3 drive_msel3 msel3 1k
rrsel0 drive_rsel0 rsel0 1k
rrsel1 drive_rsel1 rsel1 1k
rrsel2 drive_rsel2 rsel2 1k
rrsel3 drive_rsel3 rsel3 1k
rzero drive_zero zero 1k
rrun drive_run run 1k
rrst drive_rst rst 1k
rcmpclk drive_cmpclk cmpclk 1k
ros0 drive_os0 os0 1k
ros1 drive_os1 os1 1k
ros2 drive_os2 os2 1k
ros3 drive_os3 os3 1k
ros4 drive_os4 os4 1k
ros5 drive_os5 os5 1k
cmsel0 msel0 vssa 5f
cmsel1 msel1 vssa 5f
cmsel2 msel2 vssa 5f
cmsel3 msel3 vssa 5f
crsel0 rsel0 vssa 5f
crsel1 rsel1 vssa 5f
crsel2 rsel2 vssa 5f
crsel3 rsel3 vssa 5f
czero zero vssa 5f
crun run vssa 5f
crst rst vssa 5f
ccmpclk cmpclk vssa 5f
cos0 os0 vssa 5f
cos1 os1 vssa 5f
cos2 os2 vssa 5f
cos3 os3 vssa 5f
cos4 os4 vssa 5f
cos5 os5 vssa 5f

* DETECTOR AND COMPARATOR
xdetector ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 msel0 msel1 msel2 msel3 rsel0 rsel1 rsel2 rsel3 zero run rst
+ ib_det intp intn vdda vssa skewdet
xcomparator cmpclk intp intn os0 os1 os2 os3 os4 os5 outp outn vdda vssa strongarm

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
cw_ib_cp ib_cp vssa 10f
cw_ib_reg ib_reg vssa 10f
cw_ib_det ib_det vssa 10f
cw_ib_trim ib_trim vssa 10f
cw_vtop vtop vssa 10f
cw_vbot vbot vssa 10f
cw_intp intp vssa 10f
cw_intn intn vssa 10f
cw_outp outp vssa 10f
cw_outn outn vssa 10f

* Trap loses its step when a decision sits at the comparator's metastable point, so the deck runs gear.
* KLU and device bypass take about 40 % off the run.
* At the default reltol a reading lands up to a few mV from the tight answer and the fitted gain can come
* out negative. At 1e-4 the pair offsets without mismatch read 0.43 ps rms against 0.26 ps at 3e-5, but
* 3e-5 takes about 1,550 s a run, past the 25 minutes a bench may take, so the deck runs at 1e-4.
* The plain first Newton pass then overflows a resistor model's expression, which ngspice reports as an
* error, so the operating point skips that pass. Gmin stepping ended on a false state in one ff sample (about
* 1 A from the supply, the bias block's start node up), so the deck goes to source stepping instead.
.options method=gear klu bypass=1 reltol=1e-4 noopiter gminsteps=0
.control
set num_threads=1
let supply = @vdda[dc]
let half = supply / 2
let period = 5e-9
let skew = 0.32e-9
let next = 0.5e-9
stop when time = $&next
save intp intn outp ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12
tran 50p 299.1n

* SEQUENCE
* One row a segment: kind (0 null, 1 measure, 2 gain at code 24, 3 gain at code 40), measured pair,
* reference pair, and what comes first (1 reset, 2 code search and reset, 3 decision and reset).
compose kinds values 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 2 3
compose measured values 0 0 0 0 0 0 0 0 0 0 0 6 6 6 6 6 6 6 6 6 0 0
compose references values 0 0 2 3 4 5 6 7 8 9 10 8 9 10 11 0 1 2 3 4 6 6
compose before values 1 0 2 0 0 0 0 0 0 0 0 3 0 0 0 0 0 0 0 0 1 1
let starts = kinds * 0
let index = 0
while index lt length(kinds)
  let kind = kinds[index]
  let k = measured[index]
  let j = references[index]
  let last = length(time) - 1
  let now = time[last]

  * Segment start: half a period after phase k+2 falls at the pins, where no pulse of pair k can be
  let base = 1e-9 + (k + 1) * period / 12 + skew + period / 2
  let start = base + period * (floor((now - base) / period) + 1)

  * Code search on the held null, as the logic runs it: a bit stays set while the comparator reads above its
  * trip, which rises with the code. The clock stays low 5.5 ns between decisions, because with 0.5 ns the
  * drains were not precharged and each decision came out the opposite of the last one.
  if before[index] eq 2
    let code = 0
    let weight = 32
    let moment = now
    while weight ge 1
      let trial = code + weight
      let bit = 0
      while bit lt 6
        let level = supply * (floor(trial / 2^bit) - 2 * floor(trial / 2^(bit + 1)))
        alter vos$&bit dc = $&level
        let bit = bit + 1
      end
      let next = moment + 0.3e-9
      stop when time = $&next
      resume
      alter vcmpclk dc = $&supply
      let next = moment + 2.3e-9
      stop when time = $&next
      resume
      let last = length(time) - 1
      if v(outp)[last] gt half
        let code = trial
      end
      alter vcmpclk dc = 0
      let moment = moment + 7.5e-9
      let weight = weight / 2
    end
    let bit = 0
    while bit lt 6
      let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
      alter vos$&bit dc = $&level
      let bit = bit + 1
    end
    echo "null_code = $&code"
    let now = moment
  end

  * One decision at the null code on pair 0 against its nine references
  if before[index] eq 3
    let next = now + 0.3e-9
    stop when time = $&next
    resume
    alter vcmpclk dc = $&supply
    let next = now + 2.6e-9
    stop when time = $&next
    resume
    let last = length(time) - 1
    let decision = v(outp)[last] gt half
    echo "decision_pair0 = $&decision"
    alter vcmpclk dc = 0
    let now = next
  end

  * Reset, selects and buffer 2's code while the integrator is shorted, released a nanosecond before the start
  if before[index] gt 0
    alter vrst dc = $&supply
    let nulling = supply * (kind eq 0)
    alter vzero dc = $&nulling
    let bit = 0
    while bit lt 4
      let level = supply * (floor(k / 2^bit) - 2 * floor(k / 2^(bit + 1)))
      alter vmsel$&bit dc = $&level
      let bit = bit + 1
    end
    let bit3 = supply * (kind gt 1)
    let bit4 = supply * (kind eq 2)
    let bit5 = supply * (kind ne 2)
    alter vt2_3 dc = $&bit3
    alter vt2_4 dc = $&bit4
    alter vt2_5 dc = $&bit5
    let start = base + period * (floor((now + 2e-9 - base) / period) + 1)
    let next = start - 1e-9
    stop when time = $&next
    resume
    alter vrst dc = 0
  end

  * Window: run raised a quarter period after the start and dropped one window later, since the detector
  * retimes it at phase k+1 falling; the null's windows are two periods long.
  let open = 1 + (kind eq 0)
  let starts[index] = start
  let next = start
  stop when time = $&next
  resume
  let last = length(time) - 1
  let before_mv = (v(intp)[last] - v(intn)[last]) * 1e3
  let bit = 0
  while bit lt 4
    let level = supply * (floor(j / 2^bit) - 2 * floor(j / 2^(bit + 1)))
    alter vrsel$&bit dc = $&level
    let bit = bit + 1
  end
  let next = start + period / 4
  stop when time = $&next
  resume
  alter vrun dc = $&supply
  let next = start + (open + 0.25) * period
  stop when time = $&next
  resume
  alter vrun dc = 0
  let next = start + (open + 1) * period - 0.2e-9
  stop when time = $&next
  resume
  let last = length(time) - 1
  let after_mv = (v(intp)[last] - v(intn)[last]) * 1e3
  if kind eq 0
    echo "segment null $&k $&j $&before_mv $&after_mv"
  end
  if kind eq 1
    echo "segment measure $&k $&j $&before_mv $&after_mv"
  end
  if kind eq 2
    echo "segment gain0 $&k $&j $&before_mv $&after_mv"
  end
  if kind eq 3
    echo "segment gain $&k $&j $&before_mv $&after_mv"
  end
  let index = index + 1
end
let finish = next * 1e9
echo "schedule_end_ns = $&finish"
delete all
resume

* INTERVALS AT THE PINS
* The pins move by up to about 1 ps with what the detector does in a period, so every segment takes the
* intervals of its own integrated pulses: each phase's first fall after half an interval past the window's
* opening edge (phase k+2 falling), and its second fall in the null's two-period window. Each interval is
* measured as one trig and targ pair, because a single time keeps only seven digits (0.1 ps past 100 ns).
* A failed measure keeps its old value, so each interval starts at -1 s and a missing one fails the post.
let index = 0
while index lt length(kinds)
  let kind = kinds[index]
  let k = measured[index]
  let j = references[index]
  let start = starts[index]
  let opening = -1
  let phase = k - 12 * floor((k + 1) / 12) + 2
  meas tran opening when v(ph$&phase)=$&half fall=1 td=$&start
  let from = opening + period / 24
  let pair = k
  let count = 1 + (kind eq 0)
  let repeat = 0
  while repeat lt 2
    let width = -1
    let starting = pair - 12 * floor(pair / 12) + 1
    let ending = pair - 12 * floor((pair + 1) / 12) + 2
    meas tran width trig v(ph$&starting) val=$&half fall=$&count td=$&from targ v(ph$&ending) val=$&half fall=$&count td=$&from
    let width = width * 1e12
    if repeat eq 0
      let measured_ps = width
    else
      let reference_ps = width
    end
    let pair = j
    if kind eq 0
      let count = 1
    end
    let repeat = repeat + 1
  end
  echo "pulses $&index $&measured_ps $&reference_ps"
  let index = index + 1
end
rusage
.endc
.end
