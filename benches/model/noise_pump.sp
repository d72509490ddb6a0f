Model bench: charge pump noise into vctrl at lock, and the up and down on-time at zero phase error

* The driver puts the corner's header, the cells and these parameters ahead of this text:
* control (vctrl at the lock point, V), code0 to code2 (the lock band's pump code bits), period (s),
* and the scalars tstop (s), low, high (the noise sweep, Hz) and points (a decade).

.param ramp=80p

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias
xdreg dreg dreg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xdtrim dtrim dtrim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
vareg dreg ib_reg 0
vatrim dtrim ib_trim 0
cw_ib_cp ib_cp 0 10f
cw_ib_det ib_det 0 10f
cw_vtop vtop 0 10f
cw_vbot vbot 0 10f

* LOGIC LEVELS
vpreset preset 0 0
vrefok refok 0 {vdd}
vcode0 icp0 0 {code0*vdd}
vcode1 icp1 0 {code1*vdd}
vcode2 icp2 0 {code2*vdd}

* PUMP FOR THE NOISE RUNS
* up and dn are driven through 50 ohm, both on for the first sweep and both off for the second.
* vpump holds vctrl at the lock level, and hpump reads its current, the pump's noise into vctrl.
vup upsrc 0 {vdd}
vupb upbsrc 0 0
vdn dnsrc 0 {vdd}
vdnb dnbsrc 0 0
rup upsrc up 50
rupb upbsrc upb 50
rdn dnsrc dn 50
rdnb dnbsrc dnb 50
xcp up upb dn dnb en preset refok icp0 icp1 icp2 ib_cp vtop vbot vctrl vdda 0 chargepump
vpump vctrl 0 dc {control} ac 1
hpump h_pump 0 vpump 1
cw_vctrl vctrl 0 10f

* PFD AND PUMP AT ZERO ERROR
* t0 and t12 fall together at 1 ns and each period after it. A second pump, biased from the equal
* ib_det output, loads the PFD as in the loop, so that the noise pump keeps ib_cp to itself.
vt0 t0src 0 pulse({vdd} 0 {1n - ramp/2} {ramp} {ramp} {period/2 - ramp} {period})
rt0 t0src t0 50
rt12 t0src t12 50
vstart startsrc 0 pwl(0 0 0.4n 0 0.5n {vdd})
rstart startsrc start 1k
xpfd t0 t12 start pup pupb pdn pdnb early lockok vdda 0 pfd
xcpt pup pupb pdn pdnb en preset refok icp0 icp1 icp2 ib_det vtop vbot vctrlt vdda 0 chargepump
vctrlt vctrlt 0 {control}
cw_t0 t0 0 10f
cw_t12 t12 0 10f
cw_pup pup 0 10f
cw_pupb pupb 0 10f
cw_pdn pdn 0 10f
cw_pdnb pdnb 0 10f
cw_vctrlt vctrlt 0 10f
cearly early 0 5f
clockok lockok 0 5f

* As in the pump deck, operating points start with gmin stepping. The deck keeps the default
* solver, because KLU breaks .noise.
.options noopiter

.control
let supply = @vdda[dc]

* ON-TIME
tran 2p $&tstop 0 10p
wrdata pump_pulses.dat v(t0) v(pup) v(pdn)
destroy all

* NOISE INTO VCTRL
set wr_singlescale
noise v(h_pump) vpump dec $&points $&low $&high
setplot noise1
wrdata pump_noise_on onoise_spectrum
destroy all
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = 0
alter vdnb dc = $&supply
noise v(h_pump) vpump dec $&points $&low $&high
setplot noise1
wrdata pump_noise_idle onoise_spectrum
rusage all
.endc
.end
