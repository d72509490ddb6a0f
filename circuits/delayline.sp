.subckt delayline in band0 band1 band2 wake tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vreg vdda vssa

* QUIET BAND RAIL
* The band lines are regenerated from vdda through a 20 kHz RC filter, because the switch gates
* set every stage's load and the logic's band bits carry the supply ripple. The lines hold only
* gates and the wells of the band switches, so the rail carries leakage alone.
xrband vdda vband vssa sky130_fd_pr__res_xhigh_po w=0.35 l=135 ; 1 Mohm, so the capacitor stays small
xcband vssa vband vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 ; about 8 pF, 20 kHz pole with xrband

* BAND RAIL START-UP
* The filter takes about 40 us to charge the rail from zero, so wake shorts xrband until the
* power-up wait is nearly over. The off switch leaks only towards vdda, where the rail sits anyway.
xnwake wakeb wake vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static line
xpwake wakeb wake vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbypass vband wakeb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 2 kohm, rail up within 0.1 us at ss cold

* BAND LINES REGENERATED ON VBAND
xnb0 bandb0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static lines
xpb0 bandb0 band0 vband vband sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq0 bandq0 bandb0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpq0 bandq0 bandb0 vband vband sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb1 bandb1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb1 bandb1 band1 vband vband sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq1 bandq1 bandb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpq1 bandq1 bandb1 vband vband sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb2 bandb2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb2 bandb2 band2 vband vband sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq2 bandq2 bandb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpq2 bandq2 bandb2 vband vband sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT DUMMY STAGES
xlead1 in lead1 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage
xlead2 lead1 tap0 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage

* LOCKED STAGES
xstage1 tap0 tap1 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage
xstage2 tap1 tap2 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage
xstage3 tap2 tap3 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage
xstage4 tap3 tap4 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage
xstage5 tap4 tap5 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage
xstage6 tap5 tap6 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage
xstage7 tap6 tap7 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage
xstage8 tap7 tap8 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage
xstage9 tap8 tap9 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage
xstage10 tap9 tap10 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage
xstage11 tap10 tap11 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage
xstage12 tap11 tap12 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage

* OUTPUT DUMMY STAGES
xtrail1 tap12 trail1 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage
xtrail2 trail1 trail2 bandq0 bandq1 bandq2 bandb0 bandb1 bandb2 vband vreg vdda vssa delaystage

* SHIFTER LOADS ON UNTAPPED OUTPUTS
xls_lead1 lead1 vreg vssa levelshift_input
xls_trail1 trail1 vreg vssa levelshift_input
xls_trail2 trail2 vreg vssa levelshift_input

* TAP WIRE MATCH
xw_lead1 lead1 vssa sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xw_trail1 trail1 vssa sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xw_trail2 trail2 vssa sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9

* WIRE LOADS
cw_wakeb wakeb vssa 1f
cw_bandb0 bandb0 vssa 1f
cw_bandb1 bandb1 vssa 1f
cw_bandb2 bandb2 vssa 1f
cw_bandq0 bandq0 vssa 1f
cw_bandq1 bandq1 vssa 1f
cw_bandq2 bandq2 vssa 1f
cw_lead1 lead1 vssa 1f
cw_trail1 trail1 vssa 1f
cw_trail2 trail2 vssa 1f
.ends
