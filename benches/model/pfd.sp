Model bench: PFD and pump, delay from the t0 edge to the pump charge, charge per unit of error

* The driver puts the corner's header, the cells and these parameters ahead of this text:
* control (the vctrl level, V) and error (the phase error of the measured cycles, s).
* The run is made at pump codes 0 and 7, and the driver interpolates the charge per unit of error
* linearly in the pump current for the other codes.

.param period=6n ramp=80p

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias
xdreg dreg dreg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xddet ddet ddet vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xdtrim dtrim dtrim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
vareg dreg ib_reg 0
vadet ddet ib_det 0
vatrim dtrim ib_trim 0
cw_ib_cp ib_cp 0 10f
cw_vtop vtop 0 10f
cw_vbot vbot 0 10f

* LEVEL-SHIFTED TAPS
* t0 falls at 1, 7 and 13 ns, and the first is ignored after start. The t12 edge compared with
* t0 at 7 ns is late by the error and the one compared at 13 ns early by it.
vt0 t0src 0 pulse({vdd} 0 {1n - ramp/2} {ramp} {ramp} {period/2 - ramp} {period})
vt12 t12src 0 pwl(0 {vdd}
+ {7n + error - ramp/2} {vdd} {7n + error + ramp/2} 0 {10n + error - ramp/2} 0 {10n + error + ramp/2} {vdd}
+ {13n - error - ramp/2} {vdd} {13n - error + ramp/2} 0 {16n - error - ramp/2} 0 {16n - error + ramp/2} {vdd})
rt0 t0src t0 50
rt12 t12src t12 50
vstart startsrc 0 pwl(0 0 0.4n 0 0.5n {vdd})
rstart startsrc start 1k

* LOGIC LEVELS
vpreset preset 0 0
vrefok refok 0 {vdd}
vcode0 icp0 0 0
vcode1 icp1 0 0
vcode2 icp2 0 0

* PFD AND PUMP
* vctrl is held by a source, so its current is the pump's output.
xpfd t0 t12 start up upb dn dnb early lockok vdda 0 pfd
xcp up upb dn dnb en preset refok icp0 icp1 icp2 ib_cp vtop vbot vctrl vdda 0 chargepump
vctrl vctrl 0 {control}
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_t0 t0 0 10f
cw_t12 t12 0 10f
cw_vctrl vctrl 0 10f
cearly early 0 5f
clockok lockok 0 5f

* As in the line deck, operating points start with gmin stepping.
.options noopiter

* The charge of a pulse changes within the switches' edges, so the step stays at 10 ps.
.control
let supply = @vdda[dc]
tran 2p 16.5n 0 10p
wrdata pfd_code0.dat v(t0) i(vctrl)
destroy all
alter vcode0 dc = $&supply
alter vcode1 dc = $&supply
alter vcode2 dc = $&supply
tran 2p 16.5n 0 10p
wrdata pfd_code7.dat v(t0) i(vctrl)
rusage all
.endc
.end
