.subckt levelshift in out vreg vdda vssa

* INPUT INVERTER ON VREG
* A copy of the line's inverter, so the trip point matches to about 6 mV (1 sigma) and the node it
* loads sees the same gate as the next stage.
xn1 inb in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.3 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; 0.66 um2, as the line
xp1 inb in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.4 um2, lvt pfet mismatch twice the nfet's

* SECOND INVERTER ON VREG
xn2 inbuf inb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast edge, small load on inb
xp2 inbuf inb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CROSS-COUPLED SHIFTER
xn3 left inb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; beats pull-up at vreg 1 V, wider loads inb more
xn4 right inbuf vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3 left right vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch pull-up
xp4 right left vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTER ON VDDA
xn5 out right vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives a buffer and a PFD input
xp5 out right vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cw_inb inb vssa 1f
cw_inbuf inbuf vssa 1f
cw_left left vssa 1f
cw_right right vssa 1f
.ends
