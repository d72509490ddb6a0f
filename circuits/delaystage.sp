.subckt delaystage in out band0 band1 band2 bandb0 bandb1 bandb2 vwell vreg vdda vssa

* INVERTERS ON VREG
xn1 mid in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.3 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; lvt keeps ratio under 1.8
xp1 mid in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; shortest lvt pfet
xn2 out mid vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.3 ad=1.276 as=1.276 pd=9.38 ps=9.38
xp2 out mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MID BAND LOADS
xnm0 mid band0 mcap0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; full-swing switch
xpm0 mid bandb0 mcap0 vwell sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; well on the quiet band rail, since on vdda it coupled the ripple into the load
xkm0 mcap0 bandb0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; grounds idle capacitor
xcm0 vssa mcap0 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; unit band capacitor, 2.3 um so that band 7 reaches 8 ns at ff at its own vbot
xnm1 mid band1 mcap1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xpm1 mid bandb1 mcap1 vwell sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xkm1 mcap1 bandb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm1 vssa mcap1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 m=2
xnm2 mid band2 mcap2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xpm2 mid bandb2 mcap2 vwell sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xkm2 mcap2 bandb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm2 vssa mcap2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 m=4

* MID SHIFTER LOAD
xls mid vreg vssa levelshift_input

* Taps carry the 10 fF between-block wire estimate, so the mid node gets a matching MIM load to keep rise and fall equal.
xwm mid vssa sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9

* OUT BAND LOADS
xno0 out band0 ocap0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo0 out bandb0 ocap0 vwell sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xko0 ocap0 bandb0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xco0 vssa ocap0 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
xno1 out band1 ocap1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xpo1 out bandb1 ocap1 vwell sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xko1 ocap1 bandb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xco1 vssa ocap1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 m=2
xno2 out band2 ocap2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xpo2 out bandb2 ocap2 vwell sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xko2 ocap2 bandb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xco2 vssa ocap2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 m=4

* WIRE LOADS
cw_mid mid vssa 1f
cw_mcap0 mcap0 vssa 1f
cw_mcap1 mcap1 vssa 1f
cw_mcap2 mcap2 vssa 1f
cw_ocap0 ocap0 vssa 1f
cw_ocap1 ocap1 vssa 1f
cw_ocap2 ocap2 vssa 1f
.ends
