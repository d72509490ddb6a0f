* Behavioural delay line of the loop's settling run, fitted to the transistor line at the corner.
* ln D = lnd0 + lnd1*(vreg - vmid) sets the total delay from tap0 to tap12 (loop_fit.sp), and
* settle_check.sp trims lnd0 and lnd1 so that the chain's own delay matches at two vreg levels.
* Each stage is a smooth RC whose time constant follows vreg, with every voltage in proportion to
* vreg, so the chain's delay is nearly a fixed multiple of the time constant.
.subckt settle_stage in out vreg vssa params: lnd0=-19 lnd1=-2 vmid=1.1
* large enough that the shifter's input barely loads the taps
.param cstage=100f
* input switch band as a share of vreg, wide enough for the time step to follow
.param band=0.15
bstage out vssa i = {cstage}*12/exp({lnd0} + {lnd1}*(v(vreg) - {vmid}))
+ * (v(out) - v(vreg)*0.5*(1 + tanh((v(in) - 0.5*v(vreg))/({band}*v(vreg)))))
cstage out vssa {cstage}
.ends

.subckt settle_line in tap0 tap12 vreg vssa params: lnd0=-19 lnd1=-2 vmid=1.1
* INPUT DUMMIES
xlead1 in lead1 vreg vssa settle_stage lnd0={lnd0} lnd1={lnd1} vmid={vmid}
xlead2 lead1 tap0 vreg vssa settle_stage lnd0={lnd0} lnd1={lnd1} vmid={vmid}

* LOCKED STAGES
xstage1 tap0 n1 vreg vssa settle_stage lnd0={lnd0} lnd1={lnd1} vmid={vmid}
xstage2 n1 n2 vreg vssa settle_stage lnd0={lnd0} lnd1={lnd1} vmid={vmid}
xstage3 n2 n3 vreg vssa settle_stage lnd0={lnd0} lnd1={lnd1} vmid={vmid}
xstage4 n3 n4 vreg vssa settle_stage lnd0={lnd0} lnd1={lnd1} vmid={vmid}
xstage5 n4 n5 vreg vssa settle_stage lnd0={lnd0} lnd1={lnd1} vmid={vmid}
xstage6 n5 n6 vreg vssa settle_stage lnd0={lnd0} lnd1={lnd1} vmid={vmid}
xstage7 n6 n7 vreg vssa settle_stage lnd0={lnd0} lnd1={lnd1} vmid={vmid}
xstage8 n7 n8 vreg vssa settle_stage lnd0={lnd0} lnd1={lnd1} vmid={vmid}
xstage9 n8 n9 vreg vssa settle_stage lnd0={lnd0} lnd1={lnd1} vmid={vmid}
xstage10 n9 n10 vreg vssa settle_stage lnd0={lnd0} lnd1={lnd1} vmid={vmid}
xstage11 n10 n11 vreg vssa settle_stage lnd0={lnd0} lnd1={lnd1} vmid={vmid}
xstage12 n11 tap12 vreg vssa settle_stage lnd0={lnd0} lnd1={lnd1} vmid={vmid}
.ends
