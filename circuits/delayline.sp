.subckt delayline in band0 band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vreg vdda vssa

* BAND COMPLEMENTS
xnb0 bandb0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb0 bandb0 band0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb1 bandb1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb1 bandb1 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb2 bandb2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb2 bandb2 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT DUMMY STAGES
xlead1 in lead1 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage
xlead2 lead1 tap0 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage

* LOCKED STAGES
xstage1 tap0 tap1 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage
xstage2 tap1 tap2 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage
xstage3 tap2 tap3 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage
xstage4 tap3 tap4 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage
xstage5 tap4 tap5 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage
xstage6 tap5 tap6 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage
xstage7 tap6 tap7 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage
xstage8 tap7 tap8 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage
xstage9 tap8 tap9 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage
xstage10 tap9 tap10 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage
xstage11 tap10 tap11 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage
xstage12 tap11 tap12 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage

* OUTPUT DUMMY STAGES
xtrail1 tap12 trail1 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage
xtrail2 trail1 trail2 band0 band1 band2 bandb0 bandb1 bandb2 vreg vdda vssa delaystage

* DUMMY LEVEL SHIFTERS ON UNTAPPED OUTPUTS
xls_lead1 lead1 lead1_ls vreg vdda vssa levelshift
xcls_lead1 vssa lead1_ls vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_trail1 trail1 trail1_ls vreg vdda vssa levelshift
xcls_trail1 vssa trail1_ls vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_trail2 trail2 trail2_ls vreg vdda vssa levelshift
xcls_trail2 vssa trail2_ls vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAP WIRE MATCH
xw_lead1 lead1 vssa sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xw_trail1 trail1 vssa sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xw_trail2 trail2 vssa sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9

* WIRE LOADS
cw_bandb0 bandb0 vssa 1f
cw_bandb1 bandb1 vssa 1f
cw_bandb2 bandb2 vssa 1f
cw_lead1 lead1 vssa 1f
cw_lead1_ls lead1_ls vssa 1f
cw_trail1 trail1 vssa 1f
cw_trail1_ls trail1_ls vssa 1f
cw_trail2 trail2 vssa 1f
cw_trail2_ls trail2_ls vssa 1f
.ends
