.subckt bias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda vssa

* ENABLE
xmie enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpe enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp pgate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffn ngate enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BETA MULTIPLIER
xmp1 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xmp2 ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xmn1 ngate ngate vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 pgate ngate degen vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4   ; K = 4
xrbm degen vssa vssa sky130_fd_pr__res_xhigh_po w=0.69 l=2.65   ; sets 10 uA

* START-UP
* The pull-up is long and weak so that it costs under 1 uA once the core runs.
xmsu start enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsd start ngate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsk start enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsi pgate start vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE BIAS
xmp3 vcas pgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xmnc vcas vcas vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; one overdrive above the mirror

* CURRENT OUTPUTS
xmc_cp ib_cp vcas s_cp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo_cp s_cp ngate vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_reg ib_reg vcas s_reg vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo_reg s_reg ngate vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_det ib_det vcas s_det vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo_det s_det ngate vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_trim ib_trim vcas s_trim vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
xmo_trim s_trim ngate vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12   ; twelve buffers

* LEVELS
* The string hangs from vdda rather than from the bias current, because the bias current times an xhigh_po string moved the levels by 25 % over the corners.
* Each unit is 1/30 of vdda (60 mV): move vtop or vbot by one tap to retune.
xmsw string enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs30 string tap29 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs29 tap29 tap28 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs28 tap28 tap27 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs27 tap27 tap26 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs26 tap26 tap25 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs25 tap25 tap24 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs24 tap24 tap23 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs23 tap23 tap22 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs22 tap22 tap21 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs21 tap21 tap20 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs20 tap20 tap19 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs19 tap19 vtop vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs18 vtop tap17 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs17 tap17 tap16 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs16 tap16 tap15 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs15 tap15 vbot vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs14 vbot tap13 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs13 tap13 tap12 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs12 tap12 tap11 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs11 tap11 tap10 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs10 tap10 tap9 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs9 tap9 tap8 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs8 tap8 tap7 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs7 tap7 tap6 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs6 tap6 tap5 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs5 tap5 tap4 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs4 tap4 tap3 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs3 tap3 tap2 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs2 tap2 tap1 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrs1 tap1 vssa vssa sky130_fd_pr__res_xhigh_po w=0.35 l=2.7

* DECOUPLING
* vtop and vbot carry the preset buffer's and the clamp's gate charge, which on the bare string
* (110 to 142 kohm) moved vtop by up to 84 mV during a preset. Each capacitor spans the same
* part of the string as its resistors, in inverse ratio (12, 4 and 14 units), so the levels keep
* the string's division at every frequency and start with the string instead of lagging it.
* Twice these values left vctrl 1.8 mV short at the end of the power-up wait at ss, because the
* wire and gate loads on vtop and vbot upset the division by about 1 %.
xcd_top string vtop sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=7 ; 0.7 pF across 12 units
xcd_mid vtop vbot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=21 ; across 4 units
xcd_bot vbot vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=6 ; across 14 units, 1.2 pF on vtop in all

* WIRE LOAD
cw_enb enb vssa 1f
cw_pgate pgate vssa 1f
cw_ngate ngate vssa 1f
cw_degen degen vssa 1f
cw_start start vssa 1f
cw_vcas vcas vssa 1f
cw_s_cp s_cp vssa 1f
cw_s_reg s_reg vssa 1f
cw_s_det s_det vssa 1f
cw_s_trim s_trim vssa 1f
cw_string string vssa 1f
cw_tap29 tap29 vssa 1f
cw_tap28 tap28 vssa 1f
cw_tap27 tap27 vssa 1f
cw_tap26 tap26 vssa 1f
cw_tap25 tap25 vssa 1f
cw_tap24 tap24 vssa 1f
cw_tap23 tap23 vssa 1f
cw_tap22 tap22 vssa 1f
cw_tap21 tap21 vssa 1f
cw_tap20 tap20 vssa 1f
cw_tap19 tap19 vssa 1f
cw_tap17 tap17 vssa 1f
cw_tap16 tap16 vssa 1f
cw_tap15 tap15 vssa 1f
cw_tap13 tap13 vssa 1f
cw_tap12 tap12 vssa 1f
cw_tap11 tap11 vssa 1f
cw_tap10 tap10 vssa 1f
cw_tap9 tap9 vssa 1f
cw_tap8 tap8 vssa 1f
cw_tap7 tap7 vssa 1f
cw_tap6 tap6 vssa 1f
cw_tap5 tap5 vssa 1f
cw_tap4 tap4 vssa 1f
cw_tap3 tap3 vssa 1f
cw_tap2 tap2 vssa 1f
cw_tap1 tap1 vssa 1f
.ends
