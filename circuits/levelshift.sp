.subckt levelshift in out vreg vdda vssa

* INPUT INVERTERS ON VREG
xn1 inb in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small input load
xp1 inb in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; shortest lvt pfet
xn2 inbuf inb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 inbuf inb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* CROSS-COUPLED SHIFTER
xn3 left inb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; beats pull-up at vreg 1 V
xn4 right inbuf vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 left right vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch pull-up
xp4 right left vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTER ON VDDA
xn5 out right vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 out right vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cw_inb inb vssa 1f
cw_inbuf inbuf vssa 1f
cw_left left vssa 1f
cw_right right vssa 1f
.ends
