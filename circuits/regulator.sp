.subckt regulator vctrl vreg en wake band0 band1 band2 ibias vdda vssa

* ENABLE
xmie enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpe enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS
xmpb ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2   ; 10 uA diode
xmpm nbias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4   ; 20 uA
xmnd nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcnb vssa nbias vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2   ; tail noise filter
xmoff nbias enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUPPLY CURRENT SOURCE
* Both gates are filtered towards vdda, so the source's Vsg and current stay fixed while vdda ripples.
xrf ibias pgate vssa sky130_fd_pr__res_xhigh_po w=0.35 l=50
xcf pgate vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
xmsrc cas pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=160   ; 1 mA, low Vdsat for headroom at ss
xmcas vreg pcas cas vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40
xmsoff pgate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcoff pcas en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE GATE
xmpc pdiode pdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2   ; copy of the bias diode
xrc pdiode pcas vssa sky130_fd_pr__res_xhigh_po w=0.35 l=4.5   ; 0.26 V below the diode
xmnc pcas nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 10 uA
xccas pcas vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ERROR AMPLIFIER ON VREG
xmin1 mirror fb tail vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2   ; gm for noise
xmin2 gate vctrl tail vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2
xmld mirror mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2   ; wide for headroom
xmlo gate mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2
xmnt tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7   ; 140 uA tail

* LAG COMPENSATION
* The zero sits above 20 MHz at every corner (22 MHz at ss), so the doublet it leaves in the closed
* loop settles within a reference cycle instead of dragging the DLL for about 80 ns.
xrz gate zc vssa sky130_fd_pr__res_xhigh_po w=0.69 l=3
xcz zc vssa sky130_fd_pr__cap_mim_m3_1 w=17 l=17   ; 0.6 pF, linear
xmgoff gate enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SHUNT DEVICE
xmsh vreg gate vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8   ; short, little gate load on the lag network
xmoutoff vreg enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FEEDBACK DIVIDER
* Capacitors across the divider keep its resistor noise off the amplifier input above 1 MHz.
xrt vreg fb vssa sky130_fd_pr__res_xhigh_po w=0.35 l=135
xrb1 fb r1 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=135
xrb2 r1 r2 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=135
xrb3 r2 r3 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=135
xrb4 r3 vssa vssa sky130_fd_pr__res_xhigh_po w=0.35 l=135
xct vreg fb sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=4
xcb fb vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* DECOUPLING
xcdec vssa vreg vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=130   ; about 100 pF

* WIRE LOAD
cw_enb enb vssa 1f
cw_nbias nbias vssa 1f
cw_pgate pgate vssa 1f
cw_cas cas vssa 1f
cw_pcas pcas vssa 1f
cw_pdiode pdiode vssa 1f
cw_tail tail vssa 1f
cw_mirror mirror vssa 1f
cw_gate gate vssa 1f
cw_zc zc vssa 1f
cw_fb fb vssa 1f
cw_r1 r1 vssa 1f
cw_r2 r2 vssa 1f
cw_r3 r3 vssa 1f
.ends
