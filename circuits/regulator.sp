.subckt regulator vctrl vreg en ibias vdda vssa

* ENABLE
xmie enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpe enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS
xmpb ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2   ; 10 uA diode
xmpm nbias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2   ; 1:1
xmnd nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnt tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14   ; 140 uA tail
xmoff nbias enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ERROR AMPLIFIER
xmin fold vctrl tail vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; gm for noise
* The diode side is cascoded from vreg so that the supply on the mirror does not reach the input drain.
xmcin mirror vreg fold vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmfb gate fb tail vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmld mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4   ; long for output impedance
xmlo gate mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xcg gate vssa sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8   ; dominant pole, shunts pass Cgd
xmgoff gate enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PASS DEVICE
* The native pair is stacked because one short native alone gives only about 20 dB of rejection.
xmpass mid gate vreg vssa sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 m=4
xmcas vdda vb mid vssa sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 m=4
xcmid vssa mid vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=26   ; about 20 pF, quiets the pass drain
xmoutoff vreg enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE GATE
xrva vdda vb vssa sky130_fd_pr__res_xhigh_po w=0.35 l=18
xrvb vb vssa vssa sky130_fd_pr__res_xhigh_po w=0.35 l=135
xcvb vssa vb vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6   ; filters supply ripple
xmvboff vb enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
xcdec vssa vreg vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=39   ; about 30 pF

* WIRE LOAD
cw_enb enb vssa 1f
cw_nbias nbias vssa 1f
cw_tail tail vssa 1f
cw_mirror mirror vssa 1f
cw_fold fold vssa 1f
cw_gate gate vssa 1f
cw_mid mid vssa 1f
cw_vb vb vssa 1f
cw_fb fb vssa 1f
cw_r1 r1 vssa 1f
cw_r2 r2 vssa 1f
cw_r3 r3 vssa 1f
.ends
