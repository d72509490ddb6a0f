Model bench: phase-12 edges of receiver, line, tap12 shifter and phase-12 buffer, with or without charge kicks

* The driver puts the corner's header, the cells and these parameters ahead of this text:
* control (vctrl at the lock point, V), bit0 to bit2 (the lock band), period (s), tstop and maxstep (s),
* the kick current sources, if any, and the transient with its probes, which follow the receiver's
* node list in the driver.
.include $ROOT/benches/finger.sp

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ven en 0 {vdd}
vwake wake 0 0
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias
xdcp dcp dcp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xddet ddet ddet vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
vacp dcp ib_cp 0
vadet ddet ib_det 0
cw_vtop vtop 0 10f
cw_vbot vbot 0 10f

* The other twelve buffers' bias diodes on ib_trim, as in the line deck
xdtrim dtrim dtrim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
vatrim dtrim ib_trim 0

* CONTROL AND BAND
vctrl vctrl 0 {control}
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}

* REFERENCE THROUGH 50 OHM, 200 PS EDGES
* The falling edge of ref_in makes the falling edge at tap0 that the PFD locks. The reference starts
* high and falls at once. The retiming flop starts with gate_sync high, as the logic left it, so that
* the first edge passes. Its state is set with .ic, because the flop on vreg holds through clocked
* feedback and the operating point ignored a nodeset on gate_sync.
vref ref_source 0 pulse({vdd} 0 0.3n 200p 200p {period/2 - 200p} {period})
.ic v(xrx.slave)=0 v(xrx.held)={0.65*vdd} v(xrx.heldb)=0 v(xrx.gate_sync)={0.65*vdd}
rref ref_source ref_in 50

* RECEIVER
xrx ref_in vdda ck ckg refok vreg vdda 0 refrx
cdiv ck 0 5f ; divider input estimate
cw_refok refok 0 10f

* REGULATOR, LINE, TAP SHIFTERS
xreg vctrl vreg en wake band0 band1 band2 ib_reg vdda 0 regulator
xline ckg band0 band1 band2 wake tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vreg vdda 0 delayline
xshift tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 ls12 vreg vdda 0 tapshifters
xpfd0 ls0 vdda 0 tapshifters_pfdload
xpfd12 ls12 vdda 0 tapshifters_pfdload

* BUFFER LOADS
* Phase 12 has its own buffer at midcode into its finger. The other shifters see the line deck's load.
xbuf12 ls12 0 0 0 0 0 vdda ib_trim ph12 vdda 0 outbuf
xfinger ph12 0 finger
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

* TOP-LEVEL WIRE LOADS
cw_ckg ckg 0 10f
cw_vreg vreg 0 10f
cw_vctrl vctrl 0 10f
cw_ib_reg ib_reg 0 10f
cw_ib_trim ib_trim 0 10f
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
cw_ph12 ph12 0 10f

.options klu noopiter

.end
