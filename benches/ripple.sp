RETSA supply ripple: receiver, bias, pump and filter held at lock, regulator, line to phase 12
.include $ROOT/benches/finger.sp

* SUPPLY
* One tone of 50 mV pp a run, from a source with 1 ohm of output resistance. The deck draws about
* 1.5 mA, so the pin sits about 1.5 mV below the corner's supply.
vsupply supply 0 dc {vdd} sin({vdd} {ripple_amplitude} {fripple} 0 0 0)
rsupply supply vdda 1

* REFERENCE
* A clean 50 ohm source with 200 ps edges, not on the rippled supply.
vclock clock 0 pulse(0 {vdd} 1n 200p 200p {tref/2-200p} {tref})
rclock clock ref_in 50

* LOGIC OUTPUTS
* Enable and gate are high and preset low, tied through the logic's own supply. Band bits and
* the pump code (4) are written by the bench script.
ren en vdda 1
rwake wake 0 1
rgate gate vdda 1k
rpreset preset 0 1

* RECEIVER AND LOGIC CLOCK
xrx ref_in gate ck ckg refok vreg vdda 0 refrx
xdiv ck clk_logic vdda 0 tspcdiv2
cclk clk_logic 0 50f
crefok refok 0 5f

* BIAS
* The skew detector and its comparator are left out (idle after calibration), so the detector's
* bias input is a diode as in the detector. The other eleven buffers and the dummy are left out, so their twelve bias
* diodes stay on ib_trim and each buffer takes its own share.
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias
xdetdiode ib_det ib_det vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrimdiodes ib_trim ib_trim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12

* PUMP AND FILTER HELD AT LOCK
* The PFD is left out and the pump sits idle with both currents in its dump path, so the filter
* holds the charge of its initial condition and the loop is open at its lock voltage. The loop
* would take out part of the 5 MHz error, so this is the harder case.
rup up 0 1
rdn dn 0 1
rupb upb vdda 1
rdnb dnb vdda 1
xcp up upb dn dnb en preset refok icp0 icp1 icp2 ib_cp vtop vbot vctrl vdda 0 chargepump
xfilt vctrl 0 loopfilter

* REGULATOR AND LINE
xreg vctrl vreg en wake band0 band1 band2 ib_reg vdda 0 regulator
xline ckg band0 band1 band2 wake tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vreg vdda 0 delayline

* LEVEL SHIFTERS
xshift tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 t0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 t12 vreg vdda 0 tapshifters
xpfd0 t0 vdda 0 tapshifters_pfdload
xpfd12 t12 vdda 0 tapshifters_pfdload

* PHASE 12 OUTPUT
* Only the phase-12 buffer is on transistors, at midcode, driving its finger. The dummy and
* buffers 1 to 11 stand as their input load (10 fF) on the shifters, and the skew detector's
* inputs on the phases are left out.
rtrim0 trim12_0 0 1
rtrim1 trim12_1 0 1
rtrim2 trim12_2 0 1
rtrim3 trim12_3 0 1
rtrim4 trim12_4 0 1
rtrim5 trim12_5 vdda 1
xbuf12 t12 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 ib_trim ph12 vdda 0 outbuf
xf12 ph12 0 finger

* BUFFER LOADS
cload0 t0 0 10f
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

* WIRE LOADS BETWEEN BLOCKS
cw_ck ck 0 10f
cw_ckg ckg 0 10f
cw_ib_cp ib_cp 0 10f
cw_ib_reg ib_reg 0 10f
cw_ib_det ib_det 0 10f
cw_ib_trim ib_trim 0 10f
cw_vtop vtop 0 10f
cw_vbot vbot 0 10f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_vctrl vctrl 0 10f
cw_vreg vreg 0 10f
cw_t0 t0 0 10f
cw_t12 t12 0 10f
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

* An empty timer holds refok high from the start, as behind a running reference; otherwise the
* pump presets vctrl to vtop.
.ic v(vctrl)={vctrl_lock} v(xrx.timer)=0

* At ss the operating point otherwise lands on a false solution of the bias string's xhigh_po
* models (vtop -1.0 V, vbot 354 V), and the preset switch then pulls vctrl below ground. A nodeset
* alone stopped holding it off once the regulator took its band-set source, so both taps are set.
.ic v(vtop)={18*vdd/30} v(vbot)={14*vdd/30}

* The plain first Newton pass overflows a resistor model's expression at ss, so the operating
* point goes straight to gmin stepping.
.options klu reltol={reltol} trtol={trtol} noopiter
.tran {tstep} {tstop}
.control
set numdgt=12
run
wrdata ripple.dat v(clock) v(ckg) v(tap12) v(t0) v(t12) v(ph12) v(vreg) v(vdda) v(vctrl)
rusage all
.endc
.end
