RETSA loop on behavioural blocks
.param vdd=1.8 cinv=10f g0=32u icp=100u cfilt=5p
vdd vdd 0 {vdd}
* REFERENCE THROUGH 50 OHM
vref refsrc 0 pulse(0 {vdd} 1n 100p 100p 2.9n 6n)
rref refsrc ref 50
cref ref 0 10f
* REGULATOR, FIRST-ORDER POLE AT 100 MHZ
ereg vregi 0 vctrl 0 1.25
rreg vregi vreg 1k
creg vreg 0 1.59p
* DELAY LINE, 28 INVERTERS (4 DUMMY)
b0 n0 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n0) - (v(ref) > 0.5*v(vreg) ? 0 : v(vreg)))
c0 n0 0 {cinv}
b1 n1 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n1) - (v(n0) > 0.5*v(vreg) ? 0 : v(vreg)))
c1 n1 0 {cinv}
b2 n2 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n2) - (v(n1) > 0.5*v(vreg) ? 0 : v(vreg)))
c2 n2 0 {cinv}
b3 n3 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n3) - (v(n2) > 0.5*v(vreg) ? 0 : v(vreg)))
c3 n3 0 {cinv}
b4 n4 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n4) - (v(n3) > 0.5*v(vreg) ? 0 : v(vreg)))
c4 n4 0 {cinv}
b5 n5 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n5) - (v(n4) > 0.5*v(vreg) ? 0 : v(vreg)))
c5 n5 0 {cinv}
b6 n6 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n6) - (v(n5) > 0.5*v(vreg) ? 0 : v(vreg)))
c6 n6 0 {cinv}
b7 n7 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n7) - (v(n6) > 0.5*v(vreg) ? 0 : v(vreg)))
c7 n7 0 {cinv}
b8 n8 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n8) - (v(n7) > 0.5*v(vreg) ? 0 : v(vreg)))
c8 n8 0 {cinv}
b9 n9 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n9) - (v(n8) > 0.5*v(vreg) ? 0 : v(vreg)))
c9 n9 0 {cinv}
b10 n10 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n10) - (v(n9) > 0.5*v(vreg) ? 0 : v(vreg)))
c10 n10 0 {cinv}
b11 n11 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n11) - (v(n10) > 0.5*v(vreg) ? 0 : v(vreg)))
c11 n11 0 {cinv}
b12 n12 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n12) - (v(n11) > 0.5*v(vreg) ? 0 : v(vreg)))
c12 n12 0 {cinv}
b13 n13 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n13) - (v(n12) > 0.5*v(vreg) ? 0 : v(vreg)))
c13 n13 0 {cinv}
b14 n14 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n14) - (v(n13) > 0.5*v(vreg) ? 0 : v(vreg)))
c14 n14 0 {cinv}
b15 n15 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n15) - (v(n14) > 0.5*v(vreg) ? 0 : v(vreg)))
c15 n15 0 {cinv}
b16 n16 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n16) - (v(n15) > 0.5*v(vreg) ? 0 : v(vreg)))
c16 n16 0 {cinv}
b17 n17 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n17) - (v(n16) > 0.5*v(vreg) ? 0 : v(vreg)))
c17 n17 0 {cinv}
b18 n18 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n18) - (v(n17) > 0.5*v(vreg) ? 0 : v(vreg)))
c18 n18 0 {cinv}
b19 n19 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n19) - (v(n18) > 0.5*v(vreg) ? 0 : v(vreg)))
c19 n19 0 {cinv}
b20 n20 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n20) - (v(n19) > 0.5*v(vreg) ? 0 : v(vreg)))
c20 n20 0 {cinv}
b21 n21 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n21) - (v(n20) > 0.5*v(vreg) ? 0 : v(vreg)))
c21 n21 0 {cinv}
b22 n22 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n22) - (v(n21) > 0.5*v(vreg) ? 0 : v(vreg)))
c22 n22 0 {cinv}
b23 n23 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n23) - (v(n22) > 0.5*v(vreg) ? 0 : v(vreg)))
c23 n23 0 {cinv}
b24 n24 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n24) - (v(n23) > 0.5*v(vreg) ? 0 : v(vreg)))
c24 n24 0 {cinv}
b25 n25 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n25) - (v(n24) > 0.5*v(vreg) ? 0 : v(vreg)))
c25 n25 0 {cinv}
b26 n26 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n26) - (v(n25) > 0.5*v(vreg) ? 0 : v(vreg)))
c26 n26 0 {cinv}
b27 n27 0 I = {g0}*pow(max(v(vreg)-0.45,0.01),1.3)*(v(n27) - (v(n26) > 0.5*v(vreg) ? 0 : v(vreg)))
c27 n27 0 {cinv}
* LEVEL SHIFTERS
bls0 t0 0 V = 0.9*(1+tanh((v(n3)-0.5*v(vreg))*40))
bls12 t12 0 V = 0.9*(1+tanh((v(n27)-0.5*v(vreg))*40))
* PFD ON FALLING EDGES
aadc [t0 t12] [d0 d12] adc1
.model adc1 adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1e-13 fall_delay=1e-13)
ainv0 d0 ck0 inv1
ainv12 d12 ck12 inv1
.model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aff1 one ck0 zero rst up upn ff1
aff2 one ck12 zero rst dn dnn ff1
.model ff1 d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=20e-12)
aone one pullup
.model pullup d_pullup
azero zero pulldown
.model pulldown d_pulldown
aand [up dn] rst and1
.model and1 d_and(rise_delay=100e-12 fall_delay=20e-12)
adac [up dn] [vup vdn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)
* CHARGE PUMP AND FILTER
bcp 0 vctrl I = {icp}*(v(vup)-v(vdn))/1.8
cf vctrl 0 {cfilt}
.ic v(vctrl)=0.975
.options method=trap
.tran 2p 400n uic
.control
run
wrdata loop.dat v(t0) v(t12) v(vctrl)
meas tran v100 find v(vctrl) at=100n
meas tran v400 find v(vctrl) at=399n
rusage all
.endc
.end
