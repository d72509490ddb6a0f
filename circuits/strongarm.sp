* repeated lines written by scripts/gen_skewdet.py
.subckt strongarm clk inp inn os0 os1 os2 os3 os4 outp outn vdda vssa

* INPUT PAIR AND TAIL
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp dp inp tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn dn inn tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LATCH
xnlp latn latp dp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnln latp latn dn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplp latn latp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpln latp latn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE WHILE CLK LOW
xrlp latn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrln latp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdp dp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdn dn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OFFSET TRIM
* A unit is a minimum switch onto its own source junction, about 0.2 fF, binary on dp against 16 fixed units
* on dn, so code 16 is balanced and a higher code moves the trip point towards inp above inn.
xtrim0 dp os0 unitp0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit
xtrim1 dp os1 unitp1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xtrim2 dp os2 unitp2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xtrim3 dp os3 unitp3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xtrim4 dp os4 unitp4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xtrimon dn vdda uniton vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; fixed half scale
xtrimoff dn vssa unitoff vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 ; matches the off junctions

* SR LATCH
xnsaa outp_0 outn vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; set when latn falls
xnsab outp latn outp_0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsaa outp latn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsab outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsba outn_0 outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsbb outn latp outn_0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsba outn latp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsbb outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WIRE LOADS
cw_tail tail vssa 1f
cw_dp dp vssa 1f
cw_dn dn vssa 1f
cw_latn latn vssa 1f
cw_latp latp vssa 1f
cw_unitp0 unitp0 vssa 1f
cw_unitp1 unitp1 vssa 1f
cw_unitp2 unitp2 vssa 1f
cw_unitp3 unitp3 vssa 1f
cw_unitp4 unitp4 vssa 1f
cw_uniton uniton vssa 1f
cw_unitoff unitoff vssa 1f
cw_outp_0 outp_0 vssa 1f
cw_outn_0 outn_0 vssa 1f
.ends
