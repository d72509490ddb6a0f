.subckt regulator vctrl vreg en wake band0 band1 band2 ibias vdda vssa

* ENABLE
xmie enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpe enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WAKE
xmwi wakeb wake vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmwip wakeb wake vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwo wakeq wakeb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmwop wakeq wakeb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BAND LINES
xmb0 bandb0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb0p bandb0 band0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1 bandb1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1p bandb1 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2 bandb2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2p bandb2 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS
xmpb ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2   ; 10 uA diode
xmpm nbias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4   ; 20 uA
xmnd nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff nbias enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The tail takes nbias through a 100 kHz filter, which keeps the diode's flicker and the start-up
* path's switching off the amplifier.
xrn nbias ntail vssa sky130_fd_pr__res_xhigh_po w=0.35 l=330   ; 1.9 MOhm
xcnb vssa ntail vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; 0.85 pF

* SUPPLY CURRENT SOURCE
* Both gates are filtered towards vdda, so the source's Vsg and current stay fixed while vdda ripples.
xrf ibias pgate vssa sky130_fd_pr__res_xhigh_po w=0.35 l=50
xcf pgate vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
xmsoff pgate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcoff pcas en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcas vreg pcas cas vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=70   ; drain well couples vdda to vreg, no wider

* SOURCE LEGS
* Each band gets the line's current at ff, vtop and 200 MHz, the amplifier's tail, the divider copy and about
* 150 uA for the shunt, which at ff is 1.40 mA plus 141 uA a band step. The legs are switched in
* their drains, so every gate stays on pgate and a band change moves no charge through xrf.
xmsrc cas pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=253   ; 1.40 mA, low Vdsat for headroom at ss
xmsrc0 leg0 pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=26   ; 144 uA
xmsw0 cas bandb0 leg0 vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6
xmsrc1 leg1 pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=52   ; 289 uA
xmsw1 cas bandb1 leg1 vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12
xmsrc2 leg2 pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=104   ; 578 uA
xmsw2 cas bandb2 leg2 vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24   ; 30 mV at ss

* CASCODE GATE
xmpc pdiode pdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2   ; copy of the bias diode
xrc pdiode pcas vssa sky130_fd_pr__res_xhigh_po w=0.35 l=5.1   ; 0.30 V below the diode, for the source's headroom at ss at vtop
xmnc pcas nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 10 uA
xccas pcas vdda sky130_fd_pr__cap_mim_m3_1 w=40 l=40   ; holds the cascode's gate charge to vdda

* START-UP PATH
* While wake is high, pgate sits on a diode twenty times the bias diode that carries twenty times
* the bias current, so it slews and settles twenty times faster and is left at the bias diode's
* level. The boost's sink hangs on nbias and its diode is not ibias, so no loop forms through xmpm.
xmpbw boost boost vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=40
xmnbw sink nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10   ; 200 uA
xmnbs boost wakeq sink vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfb pgate wakeb boost vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pcas copy at eight times the current
xmpcw cdiode cdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
xrcw cdiode ccopy vssa sky130_fd_pr__res_xhigh_po w=0.35 l=5.1 m=8
xmncw csink nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4   ; 80 uA
xmncs ccopy wakeq csink vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmncp pcas wakeq ccopy vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrck ccopy vssa vssa sky130_fd_pr__res_xhigh_po w=0.35 l=50   ; keeper, about 4 uA
* tail filter bypass
xmnw ntail wakeq nbias vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* A divider copy of five equal 4 kOhm units holds fb at 0.8 of vreg with a 40 ns time constant.
* The copy stays connected across vreg and carries 65 uA at all times. A switched copy needed a
* keeper at its open end, and with it the operating point at en low found the copy's nodes at
* tens of volts (start-up deck, tt); switching it also stepped the load on vreg when wake fell.
xrw1 vreg fast vssa sky130_fd_pr__res_xhigh_po w=5 l=10
xrw2 fast fw1 vssa sky130_fd_pr__res_xhigh_po w=5 l=10
xrw3 fw1 fw2 vssa sky130_fd_pr__res_xhigh_po w=5 l=10
xrw4 fw2 fw3 vssa sky130_fd_pr__res_xhigh_po w=5 l=10
xrw5 fw3 vssa vssa sky130_fd_pr__res_xhigh_po w=5 l=10
xmft fb wakeq fast vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2   ; 0.5 kOhm

* ERROR AMPLIFIER ON VREG
xmin1 mirror fb tail vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8   ; near weak inversion, gm for noise
xmin2 gate vctrl tail vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8
xmld mirror mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8   ; wide, so xmin1 keeps its Vds at the low end
xmlo gate mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8
xmnt tail ntail vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14   ; 280 uA tail, for noise

* LAG COMPENSATION
* The zero sits above 20 MHz at every corner (22 MHz at ss), so the doublet it leaves in the closed
* loop settles within a reference cycle instead of dragging the DLL for about 80 ns.
xrz gate zc vssa sky130_fd_pr__res_xhigh_po w=0.69 l=2
xcz zc vssa sky130_fd_pr__cap_mim_m3_1 w=20.8 l=20.8   ; 0.87 pF, linear
xmgoff gate enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SHUNT DEVICE
xmsh vreg gate vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8   ; short, little gate load on the lag network
xmoutoff vreg enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FEEDBACK DIVIDER
* Capacitors across the divider keep its resistor noise off the amplifier input above 1 MHz. The
* bottom capacitor is short of a quarter of the top one by what xmin1 and the resistors add on fb,
* so the fast ratio equals the resistive 0.8 within 0.3 % at every corner.
xrt vreg fb vssa sky130_fd_pr__res_xhigh_po w=0.35 l=135
xrb1 fb r1 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=135
xrb2 r1 r2 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=135
xrb3 r2 r3 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=135
xrb4 r3 vssa vssa sky130_fd_pr__res_xhigh_po w=0.35 l=135
xct vreg fb sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=4
xcb fb vssa sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2

* DECOUPLING
xcdec vssa vreg vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=210   ; about 160 pF, for 50 MHz at ss

* WIRE LOAD
cw_enb enb vssa 1f
cw_wakeb wakeb vssa 1f
cw_wakeq wakeq vssa 1f
cw_bandb0 bandb0 vssa 1f
cw_bandb1 bandb1 vssa 1f
cw_bandb2 bandb2 vssa 1f
cw_nbias nbias vssa 1f
cw_ntail ntail vssa 1f
cw_pgate pgate vssa 1f
cw_cas cas vssa 1f
cw_leg0 leg0 vssa 1f
cw_leg1 leg1 vssa 1f
cw_leg2 leg2 vssa 1f
cw_pcas pcas vssa 1f
cw_pdiode pdiode vssa 1f
cw_boost boost vssa 1f
cw_sink sink vssa 1f
cw_cdiode cdiode vssa 1f
cw_ccopy ccopy vssa 1f
cw_csink csink vssa 1f
cw_fast fast vssa 1f
cw_fw1 fw1 vssa 1f
cw_fw2 fw2 vssa 1f
cw_fw3 fw3 vssa 1f
cw_tail tail vssa 1f
cw_mirror mirror vssa 1f
cw_gate gate vssa 1f
cw_zc zc vssa 1f
cw_fb fb vssa 1f
cw_r1 r1 vssa 1f
cw_r2 r2 vssa 1f
cw_r3 r3 vssa 1f
.ends
