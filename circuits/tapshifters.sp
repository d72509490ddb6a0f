.subckt tapshifters tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 t0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 t12 vreg vdda vssa

* USED LEVEL SHIFTERS
* Every shifter drives one buffer input and one PFD input, so that every phase path is a copy.
* t0 and t12 reach the PFD itself, phase 12 shares t12 with it, and the others carry a copy of its input.
xls0 tap0 t0 vreg vdda vssa levelshift
xls1 tap1 ls1 vreg vdda vssa levelshift
xls2 tap2 ls2 vreg vdda vssa levelshift
xls3 tap3 ls3 vreg vdda vssa levelshift
xls4 tap4 ls4 vreg vdda vssa levelshift
xls5 tap5 ls5 vreg vdda vssa levelshift
xls6 tap6 ls6 vreg vdda vssa levelshift
xls7 tap7 ls7 vreg vdda vssa levelshift
xls8 tap8 ls8 vreg vdda vssa levelshift
xls9 tap9 ls9 vreg vdda vssa levelshift
xls10 tap10 ls10 vreg vdda vssa levelshift
xls11 tap11 ls11 vreg vdda vssa levelshift
xls12 tap12 t12 vreg vdda vssa levelshift

* PFD INPUT COPIES
xpfd1 ls1 vdda vssa tapshifters_pfdload
xpfd2 ls2 vdda vssa tapshifters_pfdload
xpfd3 ls3 vdda vssa tapshifters_pfdload
xpfd4 ls4 vdda vssa tapshifters_pfdload
xpfd5 ls5 vdda vssa tapshifters_pfdload
xpfd6 ls6 vdda vssa tapshifters_pfdload
xpfd7 ls7 vdda vssa tapshifters_pfdload
xpfd8 ls8 vdda vssa tapshifters_pfdload
xpfd9 ls9 vdda vssa tapshifters_pfdload
xpfd10 ls10 vdda vssa tapshifters_pfdload
xpfd11 ls11 vdda vssa tapshifters_pfdload
.ends

* The PFD's input on t12: the clock inverter with the gates that it drives, and the spare inverter
* that matches t12's load to t0's.
.subckt tapshifters_pfdload in vdda vssa
xclockp clock in vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockn clock in vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspareclockp spareclock in vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspareclockn spareclock in vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcprimep vdda clock vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate of the flip-flop's precharge
xcnotn vssa clock vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; gate of its set stack
cw_clock clock vssa 1f
cw_spareclock spareclock vssa 1f
.ends
