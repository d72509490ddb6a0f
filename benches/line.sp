Line bench: regulator and delay line in every band at the corner's own vtop and vbot

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ven en 0 {vdd}
vwake wake 0 0
* The line's wake is held high, which keeps its band rail on vdda through the start-up bypass. Each
* band change draws the band lines' gate charge from that rail, 28 mV for band 0 to 7 at tt, which
* on the 1 MOhm filter alone would take about 8 us to recover and left the upper bands up to 2.4 %
* fast in a run that changes bands while the line runs. The bench has no ripple, so the rail sits
* at the same level either way.
vwake_line wake_line 0 {vdd}
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias
xdcp dcp dcp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xddet ddet ddet vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xdtrim dtrim dtrim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
vacp dcp ib_cp 0
vadet ddet ib_det 0
vatrim dtrim ib_trim 0

* CONTROL AND BAND
vctrl vctrl 0 1
* The band bits step while the line runs, as they do in the band search, through a logic
* driver's resistance.
vband0 band0_drive 0 0
vband1 band1_drive 0 0
vband2 band2_drive 0 0
rband0 band0_drive band0 2k
rband1 band1_drive band1 2k
rband2 band2_drive band2 2k

* REGULATOR AND LINE
* The 0 V source carries everything that vreg feeds: line, shifter inputs and the receiver's gated path.
xreg vctrl vregout en wake band0 band1 band2 ib_reg vdda 0 regulator
vload vregout vreg 0
xline ckg band0 band1 band2 wake_line tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vreg vdda 0 delayline

* REFERENCE AND RECEIVER
* The line takes its edges from the receiver's gated path on vreg, with gate held open.
vclock clock 0 pulse(0 {vdd} 0.3n 200p 200p 2.3n 5n)
rclock clock ref_in 50
rgate gate vdda 1k
xrx ref_in gate ck ckg refok vreg vdda 0 refrx
xdiv ck clk_logic vdda 0 tspcdiv2
cclk clk_logic 0 50f
crefok refok 0 5f

* TAP LEVEL SHIFTERS, LOADS AND WIRES
.include $ROOT/benches/line_taps.sp

* TOP-LEVEL WIRE LOADS
cw_ckg ckg 0 10f
cw_ref_in ref_in 0 10f
cw_vreg vreg 0 10f
cw_vctrl vctrl 0 10f
cw_ib_reg ib_reg 0 10f
cw_vtop vtop 0 10f
cw_vbot vbot 0 10f
cw_band0 band0 0 10f
cw_band1 band1 0 10f
cw_band2 band2 0 10f

* KLU takes about a fifth less CPU than the default solver on this deck, which runs no .noise.
* Gmin stepping from the start avoids the xhigh_po overflow of a plain first Newton pass at ff and
* the false state with vreg at -3.2 V that it found at ss (model notes).
.nodeset v(vregout)=1.1 v(xreg.fb)=0.88
.options klu noopiter

* One transient runs the eight bands at vtop with a 200 MHz clock, where the shortest delays and the
* largest currents are, and a second one at vbot with 125 MHz, the slowest reference, because at
* 200 MHz the slowest bands hold so many edges that the low pulse dies at ss. The run stops at
* each step to read what it has so far, and the band bits are altered while it is stopped, so the
* line is filled and the regulator recovers from the line's start once a level, not once a point.
* After each band change the next rising and falling edges at tap0 are read through to tap12.
* The pair counts only when vreg over the two periods before it, over its passage and over the
* last period agree within the drift limit, and otherwise the pair half a period behind it is read.
* The second period before the pair catches the slow tail of the regulator's recovery after the
* line starts, which changes by less than the limit over one period.
.control
save vdda vtop vbot vreg ls0 ls12 vload#branch
op
let supply = v(vdda)
let top = v(vtop)
let bottom = v(vbot)
setplot const
let supply = op1.supply
let half = supply/2
let top = op1.top
let bottom = op1.bottom
destroy all
echo "vtop_v = $&top"
echo "vbot_v = $&bottom"

let drift_limit = 1e-3
let rise_ns = vector(16) - 1
let fall_ns = vector(16) - 1
let vreg_v = vector(16)*0
let drift_mv = vector(16)*0 + 1e3
let current_ua = vector(16)*0
let tries = vector(16)*0
let read_ns = vector(16)*0
let lines_ns = vector(16)*0
let clock = vector(7)
let clock[1] = supply
let clock[2] = 0.3e-9
let clock[3] = 200e-12
let clock[4] = 200e-12

foreach level 0 1
  if $level eq 0
    let control = top
    let period = 5e-9
    let expected = 3e-9
  else
    let control = bottom
    let period = 8e-9
    let expected = 5e-9
  end
  alter vctrl dc = $&control
  let clock[5] = period/2 - 200e-12
  let clock[6] = period
  alter @vclock[pulse] = clock
  alter vband0 dc = 0
  alter vband1 dc = 0
  alter vband2 dc = 0

* The line fills after the receiver, two input stages, its twelve and the two trailing ones.
  let first = 1e-9 + 1.5*expected
  delete all
  save vreg ls0 ls12 vload#branch xline.bandq0 xline.bandq1 xline.bandq2 xline.bandb0 xline.bandb1 xline.bandb2 xline.vband
  stop when time > $&first
  tran 10p 2u 0 50p
  let now = time[length(time) - 1]
  let changed = 0
  let steps = 0
  let have_read = 0

  foreach band 0 1 2 3 4 5 6 7
    let point = 2*$band + $level
    if $level eq 0
      if $band gt 0
        let expected = 1.13*fall_ns[point - 2]*1e-9
      end
    else
      let expected = 1.5*fall_ns[point - 1]*1e-9
      if $band gt 0
        let expected = fall_ns[point - 2]*fall_ns[point - 1]/fall_ns[point - 3]*1e-9
      end
    end
    if expected le 0
      let expected = 3e-9
    end
    let rise_expected = expected
    let fall_expected = expected
    let band0_v = ($band - 2*floor($band/2))*supply
    let band1_v = (floor($band/2) - 2*floor($band/4))*supply
    let band2_v = floor($band/4)*supply
    if $band gt 0
      alter vband0 dc = $&band0_v
      alter vband1 dc = $&band1_v
      alter vband2 dc = $&band2_v
      let changed = now
    end
    let read_from = changed + period/2
    if $band eq 0
      let read_from = now + period
    end

* FIRST EDGE PAIR AT TAP0
* Every stop sets a breakpoint, after which the integrator restarts from a short step, so the run
* stops only where it must: once the clock's phase is known, the first pair after the read start
* is counted from the last pair read instead of from a run up to it.
    if have_read
      let rise_count = rise_count_read + ceil((read_from - rise_read)/period)
      let fall_count = fall_count_read + ceil((read_from - fall_read)/period)
    else
      if now lt read_from
        delete all
        stop when time > $&read_from
        resume
        let steps = steps + 1
        let now = time[length(time) - 1]
      end
      let samples = length(time)
      let last = samples - 1
      let previous = samples - 2
      let later = time[1,$&last]
      let before_start = later le read_from
      let up0 = v(ls0) gt half
      let up0_now = up0[1,$&last]
      let up0_then = up0[0,$&previous]
      let rise_count = 1 + mean((up0_now gt up0_then)*before_start)*(samples - 1)
      let fall_count = 1 + mean((up0_now lt up0_then)*before_start)*(samples - 1)
    end

* A pair that fails the drift limit or enters before the band lines have settled is followed by
* the pair half a period behind it, so a retry costs half a period and not the wait for a fresh
* pair to cross the line.
    let done = 0
    while (done eq 0) and (tries[point] lt 40) and (steps lt 600)
      let const.tries[point] = tries[point] + 1

* ENTRY AT TAP0
* After the first pair of a level the clock's period predicts when a pair enters.
      if have_read
        let entry_rise = rise_read + (rise_count - rise_count_read)*period
        let entry_fall = fall_read + (fall_count - fall_count_read)*period
      else
        let entered = 0
        let wait = read_from + period
        while (entered eq 0) and (steps lt 600)
          delete all
          stop when time > $&wait
          resume
          let steps = steps + 1
          let samples = length(time)
          let last = samples - 1
          let previous = samples - 2
          let up0 = v(ls0) gt half
          let up0_now = up0[1,$&last]
          let up0_then = up0[0,$&previous]
          let rises0 = mean(up0_now gt up0_then)*(samples - 1)
          let falls0 = mean(up0_now lt up0_then)*(samples - 1)
          let entered = (rises0 ge rise_count) and (falls0 ge fall_count)
          let now = time[length(time) - 1]
          let wait = now + 0.25e-9
        end
        meas tran entry_rise when v(ls0)=$&half rise=$&rise_count
        meas tran entry_fall when v(ls0)=$&half fall=$&fall_count
      end

* RUN UNTIL BOTH HAVE LEFT TAP12
      let wait = entry_rise + rise_expected
      if entry_fall + fall_expected gt wait
        let wait = entry_fall + fall_expected
      end
      let arrived = 0
      while (arrived eq 0) and (steps lt 600)
        if now lt wait
          delete all
          stop when time > $&wait
          resume
          let steps = steps + 1
        end
        let samples = length(time)
        let last = samples - 1
        let previous = samples - 2
        let up12 = v(ls12) gt half
        let up12_now = up12[1,$&last]
        let up12_then = up12[0,$&previous]
        let rises12 = mean(up12_now gt up12_then)*(samples - 1)
        let falls12 = mean(up12_now lt up12_then)*(samples - 1)
        let arrived = (rises12 ge rise_count) and (falls12 ge fall_count)
        let now = time[length(time) - 1]
        let wait = now + 0.2e-9
      end

* READ
      if arrived
        meas tran t0_rise when v(ls0)=$&half rise=$&rise_count
        meas tran t0_fall when v(ls0)=$&half fall=$&fall_count
        let have_read = 1
        let rise_read = t0_rise
        let fall_read = t0_fall
        let rise_count_read = rise_count
        let fall_count_read = fall_count
        meas tran t12_rise when v(ls12)=$&half rise=$&rise_count
        meas tran t12_fall when v(ls12)=$&half fall=$&fall_count
        let rise_expected = t12_rise - t0_rise + 20e-12
        let fall_expected = t12_fall - t0_fall + 20e-12
        let entered = t0_rise
        if t0_fall lt t0_rise
          let entered = t0_fall
        end

* BAND LINES AT ENTRY
* The band lines swing through minimum inverters and take up to 8 ns at tt and 10 ns at ss, more
* than half a period, so a pair counts only if the six lines together are within 2 % of the band
* rail when it enters. The check follows vband and not vdda, because the rail droops by about
* 40 mV at a change and returns through the start-up bypass over tens of nanoseconds.
        meas tran rail find v(xline.vband) at=$&entered
        meas tran line_q0 find v(xline.bandq0) at=$&entered
        meas tran line_b0 find v(xline.bandb0) at=$&entered
        meas tran line_q1 find v(xline.bandq1) at=$&entered
        meas tran line_b1 find v(xline.bandb1) at=$&entered
        meas tran line_q2 find v(xline.bandq2) at=$&entered
        meas tran line_b2 find v(xline.bandb2) at=$&entered
        let high0 = band0_v/supply
        let high1 = band1_v/supply
        let high2 = band2_v/supply
        let line_error = abs(line_q0 - high0*rail) + abs(line_b0 - (1 - high0)*rail)
        let line_error = line_error + abs(line_q1 - high1*rail) + abs(line_b1 - (1 - high1)*rail)
        let line_error = line_error + abs(line_q2 - high2*rail) + abs(line_b2 - (1 - high2)*rail)

* VREG DRIFT
        let early_from = entered - 2*period
        let settled_from = entered - period
        let last_from = now - period
        meas tran vreg_early avg v(vreg) from=$&early_from to=$&settled_from
        meas tran vreg_before avg v(vreg) from=$&settled_from to=$&entered
        meas tran vreg_read avg v(vreg) from=$&entered to=$&now
        meas tran vreg_last avg v(vreg) from=$&last_from to=$&now
        meas tran load_current avg i(vload) from=$&last_from to=$&now
        let drift = abs(vreg_last - vreg_before)
        if abs(vreg_read - vreg_before) gt drift
          let drift = abs(vreg_read - vreg_before)
        end
        if abs(vreg_last - vreg_early) gt drift
          let drift = abs(vreg_last - vreg_early)
        end
        let const.drift_mv[point] = 1e3*drift
        if (drift le drift_limit) and (line_error lt 0.02*rail)
          let done = 1
          let const.lines_ns[point] = (entered - changed)*1e9
          let const.rise_ns[point] = (t12_rise - t0_rise)*1e9
          let const.fall_ns[point] = (t12_fall - t0_fall)*1e9
          let const.vreg_v[point] = vreg_read
          let const.current_ua[point] = 1e6*load_current
          let const.read_ns[point] = now*1e9
        end
      end

* NEXT PAIR
* The earlier edge is dropped and the next edge of its kind taken, so the pair moves on by half a
* period.
      if arrived
        if t0_rise lt t0_fall
          let rise_count = rise_count + 1
        else
          let fall_count = fall_count + 1
        end
      end
    end
  end
  destroy all
end
setplot const

* FIGURES
* Any point that was not read, or read before vreg settled, leaves values that fail every row.
let valid = 1
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if (rise_ns[$point] le 0) or (fall_ns[$point] le 0) or (drift_mv[$point] gt 1e3*drift_limit)
    let valid = 0
    let rise = rise_ns[$point]
    let fall = fall_ns[$point]
    let drift = drift_mv[$point]
    echo "point $point not read: rise $&rise ns, fall $&fall ns, drift $&drift mV"
  end
end

* Delays are falling edges, the edge that the PFD and the fingers use.
let min_delay_ns = fall_ns[0]
let max_delay_ns = fall_ns[15]
let band_ratio = 0
let band_overlap_pct = 1e3
let rf_diff_ps = 0
let drift_max_mv = vecmax(drift_mv)
foreach band 0 1 2 3 4 5 6 7
  let shortest = fall_ns[2*$band]
  let longest = fall_ns[2*$band + 1]
  let ratio = longest/shortest
  if ratio gt band_ratio
    let band_ratio = ratio
  end
  if $band lt 7
    let overlap = 100*(longest/fall_ns[2*$band + 2] - 1)
    if overlap lt band_overlap_pct
      let band_overlap_pct = overlap
    end
  end
  let s = ln(longest/shortest)/(vreg_v[2*$band] - vreg_v[2*$band + 1])
  echo "s_band$band = $&s"
  let current = current_ua[2*$band]
  echo "band_current_ua_b$band = $&current"
  foreach level 0 1
    let difference = 1e3*abs(rise_ns[2*$band + $level] - fall_ns[2*$band + $level])/12
    if difference gt rf_diff_ps
      let rf_diff_ps = difference
    end
  end
end
if valid eq 0
  let min_delay_ns = 1e3
  let max_delay_ns = 0
  let band_overlap_pct = -1e3
  let band_ratio = 1e3
end
echo "min_delay_ns = $&min_delay_ns"
echo "max_delay_ns = $&max_delay_ns"
echo "band_overlap_pct = $&band_overlap_pct"
echo "band_ratio = $&band_ratio"
echo "rf_diff_ps = $&rf_diff_ps"
echo "vreg_drift_mv = $&drift_max_mv"
print rise_ns fall_ns vreg_v current_ua drift_mv tries read_ns lines_ns
rusage totcputime
.endc
.end
