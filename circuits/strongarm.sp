.subckt strongarm clk inp inn os0 os1 os2 os3 os4 os5 outp outn vdda vssa

* INPUT PAIR AND TAIL
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp dp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, since the integrator sits near 0.8 V; about 6 mV of offset sigma
xinn dn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OFFSET TRIM
* Code c draws c unit currents from dn against 32 from dp, so code 32 is balanced and the weights are binary
* copies of one unit. Unit mismatch makes the carries step unevenly (skewdet notes). A higher code discharges dn faster and raises
* the trip point (inp above inn). The units run from a local reference because the comparator has no
* bias pin.
xrref vdda nref vssa sky130_fd_pr__res_xhigh_po w=0.35 l=140 ; about 800 kohm, 1.3 uA
xrefd nref nref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 ; unit current about 0.3 uA, about 1 mV of trip point
xcur0 cs0 nref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw0 dn os0 cs0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcur1 cs1 nref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw1 dn os1 cs1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcur2 cs2 nref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xsw2 dn os2 cs2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xcur3 cs3 nref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xsw3 dn os3 cs3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xcur4 cs4 nref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xsw4 dn os4 cs4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xcur5 cs5 nref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xsw5 dn os5 cs5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xcuron csn nref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 ; fixed half scale
xswon dp vdda csn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xswoff dp vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=31 ; matches the idle switches on dn

* LATCH
xnlp latn latp dp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnln latp latn dn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplp latn latp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpln latp latn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE WHILE CLK LOW
xrlp latn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrln latp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdp dp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdn dn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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
cw_outp_0 outp_0 vssa 1f
cw_outn_0 outn_0 vssa 1f
cw_nref nref vssa 1f
cw_cs0 cs0 vssa 1f
cw_cs1 cs1 vssa 1f
cw_cs2 cs2 vssa 1f
cw_cs3 cs3 vssa 1f
cw_cs4 cs4 vssa 1f
cw_cs5 cs5 vssa 1f
cw_csn csn vssa 1f
.ends
