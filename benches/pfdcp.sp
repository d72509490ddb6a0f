PFD and charge pump together: net charge at zero phase error

.param tref=6n

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ibias ibias 0 10u
vtopsrc vtopsrc 0 1.08
rtop vtopsrc vtop 10k
vbotsrc vbotsrc 0 0.84
rbot vbotsrc vbot 10k

* LEVEL-SHIFTED TAPS, ZERO PHASE ERROR
vt0 t0src 0 pulse({vdd} 0 1n 80p 80p {tref/2-80p} {tref})
vt12 t12src 0 pulse({vdd} 0 1n 80p 80p {tref/2-80p} {tref})
rt0 t0src t0 50
rt12 t12src t12 50
vstart startsrc 0 pwl(0 0 0.5n 0 0.6n {vdd})
rstart startsrc start 1k

* LOGIC LEVELS
ren en vdda 1
rpreset preset 0 1
rrefok refok vdda 1
* code 2, the code table's entry for the bands that 166.7 MHz uses at tt and ss
ricp0 icp0 0 1
ricp1 icp1 vdda 1
ricp2 icp2 0 1

* PFD, PUMP AND FILTER
xpfd t0 t12 start up upb dn dnb early lockok vdda 0 pfd
xcp up upb dn dnb en preset refok icp0 icp1 icp2 ibias vtop vbot vctrl vdda 0 chargepump
xfilt vctrl 0 loopfilter
cearly early 0 5f
clockok lockok 0 5f

.ic v(vctrl)=0.925
* 1 mV of vctrl over the ten cycles is 50 ps of pump charge, so Newton must stop well inside it
.options klu reltol=1e-4
.tran 5p 80n

* The net charge over ten cycles, in ps of full pump current a cycle, is the static phase
* error that the loop must hold to cancel it (positive: the pump raises vctrl).
.control
run
meas tran vstart find v(vctrl) at=20n
meas tran vend find v(vctrl) at=80n
let capacitance = 5.06e-12
let offset_signed_ps = (vend - vstart)*capacitance/10/100e-6*1e12
let offset_ps = abs(offset_signed_ps)
echo "offset_signed_ps = $&offset_signed_ps"
echo "offset_ps = $&offset_ps"
.endc
.end
