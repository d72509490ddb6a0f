RETSA start-up from en low: bias, pump and filter, regulator, line and its band rail

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdda 1

* LOGIC OUTPUTS
* en, wake, preset, gate, the band bits and the pump code are written by the bench script, as
* 1.8 V sources through 1 kohm, from the logic's own power-up in Icarus. refok is high, as behind
* a running reference.
rrefok refok vdda 1k

* BIAS
* The skew detector and the output buffers are left out, so their bias inputs are diodes as in
* those blocks.
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias
xdetdiode ib_det ib_det vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrimdiodes ib_trim ib_trim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13

* PUMP AND FILTER
* The PFD is left out and up and dn are idle, so only preset moves vctrl.
rup up 0 1k
rdn dn 0 1k
rupb upb vdda 1k
rdnb dnb vdda 1k
xcp up upb dn dnb en preset refok icp0 icp1 icp2 ib_cp vtop vbot vctrl vdda 0 chargepump
xfilt vctrl 0 loopfilter

* REGULATOR AND LINE
* The receiver holds ckg low while gate is low, so the line is idle.
xreg vctrl vreg en wake band0 band1 band2 ib_reg vdda 0 regulator
rckg ckg 0 1k
xline ckg band0 band1 band2 wake tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vreg vdda 0 delayline

* LEVEL SHIFTERS
xshift tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 t0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 t12 vreg vdda 0 tapshifters
xpfd0 t0 vdda 0 tapshifters_pfdload
xpfd12 t12 vdda 0 tapshifters_pfdload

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
cload12 t12 0 10f

* WIRE LOADS BETWEEN BLOCKS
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

* At ss the operating point otherwise lands on a false solution of the bias string's xhigh_po
* models, as in the ripple bench.
.nodeset v(vtop)={18*vdd/30} v(vbot)={14*vdd/30}

* The band rail and the filter start empty, as when reset is released right after the supply
* comes up. The transient alone reads this; the operating point of the final state ignores it.
.ic v(xline.vband)=0 v(vctrl)=0

.options klu reltol={reltol} noopiter
.control
set numdgt=12
if final > 0
  op
  let vreg_op = v(vreg)
  let band_rail_op = v(xline.vband)
  let vctrl_op = v(vctrl)
  echo "OP $&vreg_op $&band_rail_op $&vctrl_op"
else
  tran $&tstep $&tstop 0 $&tmax
  wrdata startup.dat v(vreg) v(xline.vband) v(vctrl) v(en) v(wake) v(preset)
end
rusage all
.endc
.end
