.subckt levelshift_input in vreg vssa

* INPUT STAGE OF THE SHIFTER
* Presents the used shifter's input capacitance, Miller part included, without the latch, on nodes
* whose shifter is not used.
xn1 inb in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.3 ad=0.638 as=0.638 pd=4.98 ps=4.98
xp1 inb in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 inbuf inb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 inbuf inb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3 vssa inb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; gate of the latch's xn3
xc4 vssa inbuf vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; gate of xn4
cw_inb inb vssa 1f
cw_inbuf inbuf vssa 1f
.ends
