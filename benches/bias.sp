Bias start-up from a supply ramp

* SUPPLY RAMP AND ENABLE
vsup vdda 0 pwl(0 0 20n 0 120n {vdd})
ven en vdda 0
x1 en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias

* CLIENT DIODES
xcp dcp dcp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xreg dreg dreg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xdet ddet ddet vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xtrim dtrim dtrim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
vacp dcp ib_cp 0
vareg dreg ib_reg 0
vadet ddet ib_det 0
vatrim dtrim ib_trim 0

* LEVEL LOADS
cvtop vtop 0 50f
cvbot vbot 0 50f

.tran 0.5n 600n
.control
run
meas tran vdd_final find v(vdda) at=590n
meas tran icp_final find i(vacp) at=590n
let vdd_90 = 0.9*vdd_final
let icp_90 = 0.9*icp_final
meas tran t_supply when v(vdda)=$&vdd_90 rise=1
meas tran t_current when i(vacp)=$&icp_90 rise=1
let startup = (t_current - t_supply)*1e9
meas tran ireg_final find i(vareg) at=590n
meas tran idet_final find i(vadet) at=590n
meas tran itrim_final find i(vatrim) at=590n
meas tran vtop_final find v(vtop) at=590n
meas tran vbot_final find v(vbot) at=590n
echo "startup_ns = $&startup"
let ua = icp_final*1e6
echo "ib_cp_ua = $&ua"
let ua = ireg_final*1e6
echo "ib_reg_ua = $&ua"
let ua = idet_final*1e6
echo "ib_det_ua = $&ua"
let ua = itrim_final*1e6
echo "ib_trim_ua = $&ua"
echo "vtop_v = $&vtop_final"
echo "vbot_v = $&vbot_final"
.endc
.end
