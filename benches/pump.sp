Charge pump: up and down matching over the control range, preset time from vbot, clamp at vbot

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdda 1

* BIAS
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias
xreg ib_reg ib_reg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xdet ib_det ib_det vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim ib_trim ib_trim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13

* STATIC LEVELS
ren en vdda 1k
rrefok refok vdda 1k
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
rcode0 code0 icp0 1k
rcode1 code1 icp1 1k
rcode2 code2 icp2 1k

* DRIVER
* Each input comes through two inverters of the PFD's output size from its own 50 ps source.
* In the transient the preset runs from vbot at 0.1 ns for 40 ns, and down is then held on from
* 43 ns, so vctrl falls onto the clamp. The DC values are the idle state, which the matching
* sweeps alter.
vupsrc upsrc 0 dc 0 pwl(0 0)
vupbsrc upbsrc 0 dc {vdd} pwl(0 {vdd})
vdnsrc dnsrc 0 dc 0 pwl(0 0 43n 0 43.05n {vdd})
vdnbsrc dnbsrc 0 dc {vdd} pwl(0 {vdd} 43n {vdd} 43.05n 0)
vpresetsrc presetsrc 0 dc 0 pwl(0 0 0.1n 0 0.15n {vdd} 40.1n {vdd} 40.15n 0)
xdup upsrc up_mid up vdda 0 pumpdriver
xdupb upbsrc upb_mid upb vdda 0 pumpdriver
xddn dnsrc dn_mid dn vdda 0 pumpdriver
xddnb dnbsrc dnb_mid dnb vdda 0 pumpdriver
xdpre presetsrc preset_mid preset vdda 0 pumpdriver

.subckt pumpdriver in mid out vdda vssa
xp1 mid in vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_mid mid vssa 1f
cw_out out vssa 1f
.ends

* PUMP AND FILTER
xcp up upb dn dnb en preset refok icp0 icp1 icp2 ib_cp vtop vbot vctrl vdda 0 chargepump
xfilt vctrl 0 loopfilter

* HOLD
* vctrl is held through 1 mohm for the matching sweeps and let go for the transient, which
* starts it at the corner's own vbot. Left on the clamp, it would start 6 mV higher, at the
* comparator's trip point, and that shortens the preset by about 1 ns at tt.
.param vctrl_start=0.84
vhold hold 0 {14*vdd/30}
rhold hold vctrl 1m
.ic v(vctrl)={vctrl_start}

* WIRE LOAD
cw_vtop vtop 0 10f
cw_vbot vbot 0 10f
cw_vctrl vctrl 0 10f
cw_ib_cp ib_cp 0 10f

* At ss the operating point otherwise lands on a false solution of the string's xhigh_po models.
.nodeset v(vtop)={18*vdd/30} v(vbot)={14*vdd/30}
.options klu reltol=1e-4

.control
set num_threads=1
set numdgt=8

* LEVELS
op
let vbot_v = v(vbot)
let vtop_v = v(vtop)
let supply_v = v(vdda)
echo "vbot_v = $&vbot_v"
echo "vtop_v = $&vtop_v"

* MATCHING
* Currents into vctrl with up on, with down on and with both off, at nine levels from vbot to
* vtop. Up and down are each taken against the idle current, which holds the leaks and, at the
* lowest level, the clamp, which is on there.
let step_v = (vtop_v - vbot_v)/8
let matching_pct = 1e3
let matching_loop_pct = 1e3
set supply = "$&supply_v"
set start = "$&vbot_v"
set stop = "$&vtop_v"
set step = "$&step_v"

* the loop's code at this corner, from the supply: 1 at ff, 2 at tt and ss
let loop_code = 2
if supply_v gt 1.85
  let loop_code = 1
end
set levelplot = $curplot

foreach code 0 1 2 3
  alter vcode0 dc = 0
  alter vcode1 dc = 0
  if $code eq 1
    alter vcode0 dc = $supply
  end
  if $code eq 2
    alter vcode1 dc = $supply
  end
  if $code eq 3
    alter vcode0 dc = $supply
    alter vcode1 dc = $supply
  end

  alter vupsrc dc = 0
  alter vupbsrc dc = $supply
  alter vdnsrc dc = 0
  alter vdnbsrc dc = $supply
  dc vhold $start $stop $step
  set idleplot = $curplot

  alter vupsrc dc = $supply
  alter vupbsrc dc = 0
  dc vhold $start $stop $step
  set upplot = $curplot

  alter vupsrc dc = 0
  alter vupbsrc dc = $supply
  alter vdnsrc dc = $supply
  alter vdnbsrc dc = 0
  dc vhold $start $stop $step
  set dnplot = $curplot

  * a reversed or missing current fails the row
  let iup = {$upplot}.vhold#branch - {$idleplot}.vhold#branch
  let idn = {$idleplot}.vhold#branch - {$dnplot}.vhold#branch
  let mismatch = 100*abs(iup - idn)/(0.5*(iup + idn))
  let worst = vecmax(mismatch)
  if vecmin(iup) le 1u
    let worst = 1e3
  end
  if vecmin(idn) le 1u
    let worst = 1e3
  end
  let icp_ua = 0.5*(iup[4] + idn[4])*1e6
  let iup_mid = iup[4]*1e6
  let idn_mid = idn[4]*1e6
  echo "code $code: up $&iup_mid uA, down $&idn_mid uA at mid-range, worst mismatch $&worst %"

  setplot $levelplot
  let worst = {$dnplot}.worst
  let icp_ua = {$dnplot}.icp_ua
  if worst gt matching_pct
    let matching_pct = worst
  end
  if $code eq 0
    let matching_pct = worst
    let icp_code0_ua = icp_ua
  end
  if $code eq 3
    let icp_code3_ua = icp_ua
  end
  if $code eq loop_code
    let matching_loop_pct = worst
    let icp_loop_ua = icp_ua
  end
end
echo "matching_pct = $&matching_pct"
echo "matching_loop_pct = $&matching_loop_pct"
echo "icp_loop_ua = $&icp_loop_ua"
echo "icp_code0_ua = $&icp_code0_ua"
echo "icp_code3_ua = $&icp_code3_ua"

* PRESET AND CLAMP
* reset puts the sources back to their idle values and takes the new start level.
* The clamp runs at code 3, the largest of the code table, where its ripple is largest.
alterparam vctrl_start = $start
reset
alter vcode0 dc = $supply
alter vcode1 dc = $supply
alter rhold 1e12
tran 10p 125n 0 50p

* preset: the last moment of the preset at which vctrl lies more than 1 mV from vtop as it was
* before the preset; a preset that never comes within 1 mV reads the whole 40 ns
let half = $supply/2
meas tran preset_start when v(preset)=$&half rise=1
meas tran vtop_before find v(vtop) at=0.05n
let error = abs(v(vctrl) - vtop_before)
let during = (time ge preset_start)*(time le 40.1n)
let last_out = vecmax(time*during*(error gt 1m))
let preset_ns = (last_out - preset_start)*1e9
if last_out lt preset_start
  let preset_ns = 1e3
end
* the same against vtop as it moves, as the preset deck outside CI reads it
let error_moving = abs(v(vctrl) - v(vtop))
let last_moving = vecmax(time*during*(error_moving gt 1m))
let preset_tracking_ns = (last_moving - preset_start)*1e9
if last_moving lt preset_start
  let preset_tracking_ns = 1e3
end
meas tran vctrl_at_preset find v(vctrl) at=$&preset_start
meas tran vbot_at_preset find v(vbot) at=$&preset_start
let preset_start_mv = (vctrl_at_preset - vbot_at_preset)*1e3
meas tran preset_level avg v(vctrl) from=35n to=40n
let preset_level_mv = (preset_level - vtop_before)*1e3
let vtop_kick_mv = 1e3*vecmax(during*abs(v(vtop) - vtop_before))

* clamp: vctrl against vbot from its first fall through vbot to the end of the hold
meas tran clamp_start when v(vctrl)=v(vbot) fall=1 td=43n
let offset = v(vctrl) - v(vbot)
let holding = time ge clamp_start
let clamp_low_mv = -1e3*vecmin(offset*holding)
let clamp_high_mv = 1e3*vecmax(offset*holding)
let clamp_error_mv = clamp_low_mv
if clamp_high_mv gt clamp_error_mv
  let clamp_error_mv = clamp_high_mv
end
meas tran clamp_mean avg offset from=85n to=125n
let clamp_mean_mv = clamp_mean*1e3

echo "preset_ns = $&preset_ns"
echo "preset_tracking_ns = $&preset_tracking_ns"
echo "preset_start_mv = $&preset_start_mv"
echo "preset_level_mv = $&preset_level_mv"
echo "vtop_kick_mv = $&vtop_kick_mv"
echo "clamp_error_mv = $&clamp_error_mv"
echo "clamp_low_mv = $&clamp_low_mv"
echo "clamp_high_mv = $&clamp_high_mv"
echo "clamp_mean_mv = $&clamp_mean_mv"
.endc
.end
