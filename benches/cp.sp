* charge pump: currents, matching, charge at lock, preset and clamp

* SUPPLIES AND LEVELS
vdd vdda 0 {vdd}
vtopsrc vtopsrc 0 1.08
vbotsrc vbotsrc 0 0.84
rtop vtopsrc vtop 2k
rbot vbotsrc vbot 2k
voff vbotoff 0 0.4 ; clamp out of the way
vhi hi 0 {vdd}
vlo lo 0 0

* STATIC DRIVE
rhi hi hi50 50
rlo lo lo50 50

* CURRENTS, vctrl held
* One pump sources and one sinks; the 0 V sources read the current into vctrl.
* The clamp would source current at the bottom of the window, so its level is set low here.
vsweep vs 0 0.96
vmup vs vcup 0
vmdn vs vcdn 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}
iup ibup 0 10u
idn ibdn 0 10u
xup hi50 lo50 lo50 hi50 hi50 lo50 hi50 code0 code1 code2 ibup vtop vbotoff vcup vdda 0 chargepump
xfup vcup 0 loopfilter
xdn lo50 hi50 hi50 lo50 hi50 lo50 hi50 code0 code1 code2 ibdn vtop vbotoff vcdn vdda 0 chargepump
xfdn vcdn 0 loopfilter

* CHARGE AT LOCK
* Three pairs of up and down pulses of 200 ps at half swing, together, every 6 ns from 10 ns.
vup upsrc 0 pwl(0 0 10n 0 10.05n {vdd} 10.2n {vdd} 10.25n 0 16n 0 16.05n {vdd} 16.2n {vdd} 16.25n 0 22n 0 22.05n {vdd} 22.2n {vdd} 22.25n 0)
vupb upbsrc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 10.2n 0 10.25n {vdd} 16n {vdd} 16.05n 0 16.2n 0 16.25n {vdd} 22n {vdd} 22.05n 0 22.2n 0 22.25n {vdd})
vdn dnsrc 0 pwl(0 0 10n 0 10.05n {vdd} 10.2n {vdd} 10.25n 0 16n 0 16.05n {vdd} 16.2n {vdd} 16.25n 0 22n 0 22.05n {vdd} 22.2n {vdd} 22.25n 0)
vdnb dnbsrc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 10.2n 0 10.25n {vdd} 16n {vdd} 16.05n 0 16.2n 0 16.25n {vdd} 22n {vdd} 22.05n 0 22.2n 0 22.25n {vdd})
rup upsrc up 50
rupb upbsrc upb 50
rdn dnsrc dn 50
rdnb dnbsrc dnb 50
iq ibq 0 10u
xq up upb dn dnb hi50 lo50 hi50 lo50 lo50 hi50 ibq vtop vbot vcq vdda 0 chargepump
vmq vcq vfq 0
xfq vfq 0 loopfilter

* PRESET
vpre presetsrc 0 pulse(0 {vdd} 5n 50p 50p 1u 2u)
rpre presetsrc preset 50
ip ibp 0 10u
xp lo50 hi50 lo50 hi50 hi50 preset hi50 lo50 lo50 hi50 ibp vtop vbot vcp vdda 0 chargepump
xfp vcp 0 loopfilter

* CLAMP
* Down held on from 5 ns pulls vctrl onto the clamp.
vhold dnholdsrc 0 pulse(0 {vdd} 5n 50p 50p 1u 2u)
vholdb dnholdbsrc 0 pulse({vdd} 0 5n 50p 50p 1u 2u)
rhold dnholdsrc dnhold 50
rholdb dnholdbsrc dnholdb 50
ik ibk 0 10u
xk lo50 hi50 dnhold dnholdb hi50 lo50 hi50 lo50 lo50 hi50 ibk vtop vbot vck vdda 0 chargepump
xfk vck 0 loopfilter

* DC PATHS
* The free vctrl nodes get 1 Gohm to a level so the sweep has a solution; the leak stays below 0.2 nA.
vkeep keep 0 0.96
rkeepq vcq keep 1g
rkeepp vcp keep 1g
rkeepk vck keep 1g

.ic v(vfq)=0.96 v(vcp)=0.90 v(vck)=0.96
.options method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-17

.control
set num_threads=1

* currents and matching, code 4
dc vsweep 0.2 1.6 0.01
let vctrl = v(vs)
let iup = -i(vmup)
let idn = i(vmdn)
let mismatch = 100*abs(iup - idn)/(0.5*(iup + idn))
let k0 = 76
let icp_up_ua = iup[k0]*1e6
let icp_dn_ua = idn[k0]*1e6
let mismatch_pct = 0
let k = 64
while k le 88
  if mismatch[k] gt mismatch_pct
    let mismatch_pct = mismatch[k]
  end
  let k = k + 1
end
let k = k0
while k gt 0
  if mismatch[k - 1] gt 1
    break
  end
  let k = k - 1
end
let comp_lo_v = vctrl[k]
let k = k0
while k lt length(vctrl) - 1
  if mismatch[k + 1] gt 1
    break
  end
  let k = k + 1
end
let comp_hi_v = vctrl[k]
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "comp_lo_v = $&comp_lo_v"
echo "comp_hi_v = $&comp_hi_v"

* up current at the ends of the code
let supply = v(vdda)[0]
set supply = "$&supply"
alter vcode2 dc = 0
op
let icp_code0_ua = -i(vmup)*1e6
echo "icp_code0_ua = $&icp_code0_ua"
alter vcode0 dc = $supply
alter vcode1 dc = $supply
alter vcode2 dc = $supply
op
let icp_code7_ua = -i(vmup)*1e6
echo "icp_code7_ua = $&icp_code7_ua"

* charge of the third pulse pair against a quiet window of the same length
* preset and clamp in the same run
tran 5p 120n 0 20p
meas tran qquiet integ i(vmq) from=3.5n to=9.5n
meas tran qpulse integ i(vmq) from=21.5n to=27.5n
let net_charge_fc = (qpulse - qquiet)*1e15
echo "net_charge_fc = $&net_charge_fc"
meas tran preset_v avg v(vcp) from=100n to=120n
meas tran clamp_v avg v(vck) from=80n to=120n
meas tran clamp_min_v min v(vck) from=5n to=120n
meas tran clamp_ripple_v pp v(vck) from=80n to=120n
.endc
