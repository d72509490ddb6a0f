Charge pump preset: vctrl to vtop from 0 V at power-up and from vbot, and the step at release

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdda 1

* LOGIC LEVELS
* Pump a starts with the bias: en rises at 20 ns with preset already high and the filter empty.
* Pump b runs from the start and presets at 300 ns with the filter at vbot. Both release at 600 ns.
vena enasrc 0 pwl(0 0 20n 0 20.1n {vdd})
rena enasrc ena 1k
vpra prasrc 0 pwl(0 {vdd} 600n {vdd} 600.1n 0)
rpra prasrc presa 1k
venb enbsrc 0 {vdd}
renb enbsrc enb 1k
vprb prbsrc 0 pwl(0 0 300n 0 300.1n {vdd} 600n {vdd} 600.1n 0)
rprb prbsrc presb 1k
rrefok refok vdda 1k
rup up 0 1k
rdn dn 0 1k
rupb upb vdda 1k
rdnb dnb vdda 1k
* code 2
ricp0 icp0 0 1k
ricp1 icp1 vdda 1k
ricp2 icp2 0 1k

* PUMP A
* Each pump has its own bias block, so vtop is the string's own tap with its own resistance.
xbiasa ena ib_cpa ib_rega ib_deta ib_trima vtopa vbota vdda 0 bias
xrega ib_rega ib_rega vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xdeta ib_deta ib_deta vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrima ib_trima ib_trima vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13
xcpa up upb dn dnb ena presa refok icp0 icp1 icp2 ib_cpa vtopa vbota vctrla vdda 0 chargepump
xfilta vctrla 0 loopfilter
cw_vtopa vtopa 0 10f
cw_vbota vbota 0 10f
cw_vctrla vctrla 0 10f
cw_ib_cpa ib_cpa 0 10f

* PUMP B
xbiasb enb ib_cpb ib_regb ib_detb ib_trimb vtopb vbotb vdda 0 bias
xregb ib_regb ib_regb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xdetb ib_detb ib_detb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrimb ib_trimb ib_trimb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13
xcpb up upb dn dnb enb presb refok icp0 icp1 icp2 ib_cpb vtopb vbotb vctrlb vdda 0 chargepump
xfiltb vctrlb 0 loopfilter
cw_vtopb vtopb 0 10f
cw_vbotb vbotb 0 10f
cw_vctrlb vctrlb 0 10f
cw_ib_cpb ib_cpb 0 10f

* At ss the operating point otherwise lands on a false solution of the string's xhigh_po models.
.nodeset v(vtopa)={18*vdd/30} v(vbota)={14*vdd/30} v(vtopb)={18*vdd/30} v(vbotb)={14*vdd/30}
.ic v(vctrla)=0 v(vctrlb)={14*vdd/30}
.options klu reltol=1e-4 noopiter

.control
set num_threads=1
set numdgt=8
tran 20p 900n 0 50p

* settling: the last sample of the preset that lies more than 1 mV from vtop
* A filter that never comes within 1 mV reads the whole preset, 580 or 300 ns.
let erra = v(vctrla) - v(vtopa)
let errb = v(vctrlb) - v(vtopb)
let last = length(time) - 1
let k = last
let preset_from_zero_ns = 0
while k gt 0
  if time[k] lt 600n
    if abs(erra[k]) gt 1m
      let preset_from_zero_ns = (time[k] - 20n)*1e9
      break
    end
  end
  let k = k - 1
end
let k = last
let preset_from_vbot_ns = 0
while k gt 0
  if time[k] lt 600n
    if abs(errb[k]) gt 1m
      let preset_from_vbot_ns = (time[k] - 300n)*1e9
      break
    end
  end
  let k = k - 1
end

* level, and the step that the release leaves on vctrl
meas tran level_a find erra at=595n
meas tran level_b find errb at=595n
meas tran before_a find v(vctrla) at=599n
meas tran after_a find v(vctrla) at=640n
meas tran before_b find v(vctrlb) at=599n
meas tran after_b find v(vctrlb) at=640n
meas tran vtop_v find v(vtopb) at=595n
meas tran vbot_v find v(vbotb) at=295n
let preset_level_mv = level_b*1e3
let release_step_mv = (after_b - before_b)*1e3
let release_step_a_mv = (after_a - before_a)*1e3
echo "preset_from_zero_ns = $&preset_from_zero_ns"
echo "preset_from_vbot_ns = $&preset_from_vbot_ns"
echo "preset_level_mv = $&preset_level_mv"
echo "release_step_mv = $&release_step_mv"
echo "release_step_a_mv = $&release_step_a_mv"
echo "vtop_v = $&vtop_v"
echo "vbot_v = $&vbot_v"
.endc
.end
