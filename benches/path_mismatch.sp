Phase path with the kit's mismatch: line, tap shifters, buffers at midcode and fingers at an ideal vreg

* SUPPLIES AND LEVELS
vdda vdda 0 {vdd}
vreg vreg 0 {vreg_level}
vssa vssa 0 0
ven en 0 {vdd}
vwake wake 0 0
.param bit0={band_code - 2*floor(band_code/2)}
.param bit1={floor(band_code/2) - 2*floor(band_code/4)}
.param bit2={floor(band_code/4)}
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}

* REFERENCE AT THE LINE INPUT
* The receiver's gated clock swings to vreg, so the source does too, with the receiver's edge.
vclock clocksrc 0 pulse(0 {vreg_level} 1n 200p 200p {tref/2-200p} {tref})
rclock clocksrc ckg 50

* BIAS FOR THE BUFFERS
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda vssa bias

* TRIMS AT MIDCODE
.include $ROOT/benches/path_mismatch_trims.sp

* PFD INPUTS
* The PFD itself is left out, and a copy of its t12 input stands on t0 and t12 as on the other outputs.
xpfd0 t0 vdda vssa tapshifters_pfdload
xpfd12 t12 vdda vssa tapshifters_pfdload

* FINGERS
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

* WIRE LOADS
cw_ckg ckg vssa 10f
cw_ib_trim ib_trim vssa 10f
cw_ib_cp ib_cp vssa 10f
cw_ib_reg ib_reg vssa 10f
cw_ib_det ib_det vssa 10f
cw_vtop vtop vssa 10f
cw_vbot vbot vssa 10f

.options klu reltol=1e-4
.csparam tstop={tstop}
.control
tran 2p $&tstop 0 10p
wrdata path.dat v(t0) v(t12) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12)
rusage all
.endc
.end
