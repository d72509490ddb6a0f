Model bench: line delay and charge against vctrl, one falling edge per band and level

* The driver puts the corner's header, the cells and these parameters ahead of this text:
* period_min and period_max (the reference periods to cover, s), margin (share of a period).

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ven en 0 {vdd}
vwake wake 0 0
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias
xdcp dcp dcp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xddet ddet ddet vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xdtrim dtrim dtrim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
vacp dcp ib_cp 0
vadet ddet ib_det 0
vatrim dtrim ib_trim 0
cw_vtop vtop 0 10f
cw_vbot vbot 0 10f

* CONTROL AND BAND
vctrl vctrl 0 1
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* REGULATOR AND LINE
* The 0 V source carries everything that vreg feeds, so its charge per edge sets the line's load.
xreg vctrl vregout en wake band0 band1 band2 ib_reg vdda 0 regulator
vload vregout vreg 0
xline in band0 band1 band2 wake tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vreg vdda 0 delayline

* ONE FALLING EDGE
* The line starts quiet and the edge enters at 0.2 ns, as the first edge of a band-search trial does.
vclock source 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
rsource source in 50

* TAP LEVEL SHIFTERS, PFD INPUTS AND BUFFER LOADS
xshift tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 ls12 vreg vdda 0 tapshifters
xpfd0 ls0 vdda 0 tapshifters_pfdload
xpfd12 ls12 vdda 0 tapshifters_pfdload
cload0 ls0 0 10f
cload1 ls1 0 10f
cload2 ls2 0 10f
cload3 ls3 0 10f
cload4 ls4 0 10f
cload5 ls5 0 10f
cload6 ls6 0 10f
cload7 ls7 0 10f
cload8 ls8 0 10f
cload9 ls9 0 10f
cload10 ls10 0 10f
cload11 ls11 0 10f
cload12 ls12 0 10f

* TOP-LEVEL WIRE LOADS
cw_in in 0 10f
cw_vreg vreg 0 10f
cw_vctrl vctrl 0 10f
cw_ib_reg ib_reg 0 10f
cw_tap0 tap0 0 10f
cw_tap1 tap1 0 10f
cw_tap2 tap2 0 10f
cw_tap3 tap3 0 10f
cw_tap4 tap4 0 10f
cw_tap5 tap5 0 10f
cw_tap6 tap6 0 10f
cw_tap7 tap7 0 10f
cw_tap8 tap8 0 10f
cw_tap9 tap9 0 10f
cw_tap10 tap10 0 10f
cw_tap11 tap11 0 10f
cw_tap12 tap12 0 10f
cw_ls0 ls0 0 10f
cw_ls1 ls1 0 10f
cw_ls2 ls2 0 10f
cw_ls3 ls3 0 10f
cw_ls4 ls4 0 10f
cw_ls5 ls5 0 10f
cw_ls6 ls6 0 10f
cw_ls7 ls7 0 10f
cw_ls8 ls8 0 10f
cw_ls9 ls9 0 10f
cw_ls10 ls10 0 10f
cw_ls11 ls11 0 10f
cw_ls12 ls12 0 10f

* KLU factors this matrix about twice as fast as the default solver; the deck runs no .noise.
* The plain first Newton pass of an operating point overflows the xhigh_po body expression at ff
* (an ngspice error, though gmin stepping then converges), so every operating point starts with
* gmin stepping, which also takes fewer iterations here.
* At ss, band 3 at vbot, gmin stepping otherwise settled on a false state with vreg at -3.2 V.
.nodeset v(vregout)=1.1 v(xreg.fb)=0.88
.options klu noopiter

.control
op
let top = v(vtop)
let bottom = v(vbot)
let supply = v(vdda)
setplot const
let supply = op1.supply
let half = supply/2
let levels = vector(3)
let levels[0] = op1.top
let levels[1] = (op1.top + op1.bottom)/2
let levels[2] = op1.bottom
let shortest = vector(8) - 1
let longest = vector(8) - 1
let measured = vector(8)*0
let lowest = (1 - margin)*period_min
let highest = (1 + margin)*period_max
let top = op1.top
let bottom = op1.bottom
destroy all
echo "LEVELS $&top $&bottom $&supply"

* The band choice needs each band's shortest delay, at vtop, down to the slowest band whose
* shortest delay is below the shortest period, and one band below that. Pass 0 measures those
* from the slowest band down. A band whose delay has no edge before the stop time is slower than
* every period, and prints -1.
* Pass 1 adds the middle and vbot levels for every band in which the loop can lock: one faster than
* b*, the slowest band whose shortest delay is below the period, or b* itself where b* is band 0.
* Pass 2 adds b* where b* - 1 cannot reach the period at vbot.
* Each transient stops once tap12's shifter has fallen, so a point costs only its own delay.
* ngspice reports some of these stops as "Too many iterations without convergence"; the delay is
* the same as that of the full transient (band 7 at vtop, tt).
* A measure is made only where its edge exists, because a failed one prints an error, and any error
* fails the bench.
let done = 0
foreach pass 0 1 2
  foreach band 7 6 5 4 3 2 1 0
    let run = 0
    let faster = $band - 1
    let slower = $band + 1
    let slowest = $band + 2
    if $pass eq 0
      let run = done lt 2
      let first = 0
      let last = 0
      let tstop = 3e-9 + highest
    end
    if $pass eq 1
      if slower le 7
        let run = (shortest[slower] gt 0) and (shortest[slower] lt highest)
        if slowest le 7
          let run = run and ((shortest[slowest] lt 0) or (shortest[slowest] gt lowest))
        end
      end
      if $band eq 0
        let run = run or ((shortest[0] gt 0) and (shortest[0] lt highest) and ((shortest[1] lt 0) or (shortest[1] gt lowest)))
      end
      let first = 1
      let last = 2
      let tstop = 3e-9 + 2*highest
    end
    if $pass eq 2
      if $band ge 1
        if measured[faster] and (longest[faster] gt 0) and not measured[$band]
          let reach = highest
          if slower le 7
            if (shortest[slower] gt 0) and (shortest[slower] lt reach)
              let reach = shortest[slower]
            end
          end
          let run = (longest[faster] lt reach) and (shortest[$band] gt 0) and (shortest[$band] lt highest)
        end
      end
      let first = 1
      let last = 2
      let tstop = 3e-9 + 2*highest
    end
    if run
      let band0_v = ($band - 2*floor($band/2))*supply
      let band1_v = (floor($band/2) - 2*floor($band/4))*supply
      let band2_v = floor($band/4)*supply
      alter vband0 dc = $&band0_v
      alter vband1 dc = $&band1_v
      alter vband2 dc = $&band2_v
      let level = first
      while level le last
        let control = levels[level]
        alter vctrl dc = $&control
        delete all
        stop when v(ls12) < $&half
        tran 10p $&tstop 0 50p
        let tap0_fall = -1
        let t0_fall = -1
        let t12_fall = -1
        let tap_half = mean(v(vreg))/2
        if vecmin(v(tap0)) lt tap_half
          meas tran tap0_fall when v(tap0)=$&tap_half fall=1
        end
        if vecmin(v(ls0)) lt half
          meas tran t0_fall when v(ls0)=$&half fall=1
        end
        if vecmin(v(ls12)) lt half
          meas tran t12_fall when v(ls12)=$&half fall=1
        end
        let delay = -1
        let vreg_mean = -1
        let charge = -1
        let shifter = -1
        if (t0_fall gt 0) and (t12_fall gt t0_fall)
          let delay = t12_fall - t0_fall
          meas tran vreg_mean avg v(vreg) from=$&t0_fall to=$&t12_fall
          meas tran charge integ i(vload) from=$&t0_fall to=$&t12_fall
          if tap0_fall gt 0
            let shifter = t0_fall - tap0_fall
          end
        end
        echo "POINT $band $&level $&control $&vreg_mean $&delay $&charge $&shifter"
        if level eq 0
          let const.shortest[$band] = delay
        end
        if level eq 2
          let const.longest[$band] = delay
          let const.measured[$band] = 1
        end
        destroy all
        let level = level + 1
      end
      if $pass eq 0
        if done eq 1
          let done = 2
        end
        if (done eq 0) and (shortest[$band] gt 0) and (shortest[$band] lt lowest)
          let done = 1
        end
      end
    end
  end
end
rusage all
.endc
.end
