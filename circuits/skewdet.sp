* repeated lines written by scripts/gen_skewdet.py
.subckt skewdet ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 sel0 sel1 sel2 sel3 zero run rst ibias intp intn vdda vssa

* MATCHED INPUT TAPS
* Each pin drives one tap and one end device, so every pair sees the same loads. Phases 11 and 12 also
* drive the clock taps, which slows their pins for the finger and the detector alike.
xntap1 phb1 ph1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched tap
xptap1 phb1 ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap2 phb2 ph2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptap2 phb2 ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap3 phb3 ph3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptap3 phb3 ph3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap4 phb4 ph4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptap4 phb4 ph4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap5 phb5 ph5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptap5 phb5 ph5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap6 phb6 ph6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptap6 phb6 ph6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap7 phb7 ph7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptap7 phb7 ph7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap8 phb8 ph8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptap8 phb8 ph8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap9 phb9 ph9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptap9 phb9 ph9 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap10 phb10 ph10 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptap10 phb10 ph10 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap11 phb11 ph11 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptap11 phb11 ph11 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap12 phb12 ph12 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptap12 phb12 ph12 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WINDOW CLOCK, RISING AT PHASE 12 FALLING
xnclock1 clockb1 ph12 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpclock1 clockb1 ph12 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnclock2 clock2 clockb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpclock2 clock2 clockb1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnclock3 clock clock2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives 21 flop gates
xpclock3 clock clock2 vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* LATCH CLOCK, OPEN WHILE PHASE 11 IS HIGH
xnhold1 holdb ph11 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphold1 holdb ph11 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnhold2 hold holdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphold2 hold holdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RUN RETIMING
xgo run vdda clock go gob vdda vssa skewdet_flop

* WINDOW COUNTER
* Eight-state Johnson counter: windows 1, 2, 5 and 6 are references, so the order runs
* measured, reference, reference, measured, and the leak of each sign cancels to second order.
xj0 johnsonb3 go clock johnson0 johnsonb0 vdda vssa skewdet_flop
xj1 johnson0 go clock johnson1 johnsonb1 vdda vssa skewdet_flop
xj2 johnson1 go clock johnson2 johnsonb2 vdda vssa skewdet_flop
xj3 johnson2 go clock johnson3 johnsonb3 vdda vssa skewdet_flop
* Three-state counter for the group of the reference pair
xa0 group0 go clock group1 groupb1 vdda vssa skewdet_flop
xa1 group1 go clock group2 groupb2 vdda vssa skewdet_flop
xpaa group0_0 group1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpab group0 group2 group0_0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnaa group0 group1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnab group0 group2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ROLE OF THE WINDOW
* The role is worked out from the next state and registered with it, so the enables follow the window clock
* by one flip-flop and one gate.
xpra nextref_0 johnson1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; next reference, j1 xnor j3
xprb nextref_0 johnsonb3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprc samerole johnsonb1 nextref_0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprd samerole johnson3 nextref_0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnra samerole johnson1 nextref_1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrb nextref_1 johnsonb3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrc samerole johnsonb1 nextref_2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrd nextref_2 johnson3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpma nextmeasure_0 go vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; not (go and next reference, or zero)
xpmb nextmeasure_0 samerole vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmc nextmeasure zero nextmeasure_0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnma nextmeasure go nextmeasure_1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnmb nextmeasure_1 samerole vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnmc nextmeasure zero vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnnextring nextring nextmeasure vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnextring nextring nextmeasure vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmeasure nextmeasure run clock measure measure_flop vdda vssa skewdet_flop ; measured pair enabled
xring nextring run clock ring ring_flop vdda vssa skewdet_flop ; ring enabled in references and in zero mode
xnmeasure measureb measure vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmeasure measureb measure vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnring ringb ring vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpring ringb ring vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* MEASURED PAIR LINES
xns0 selb0 sel0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps0 selb0 sel0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns1 selb1 sel1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps1 selb1 sel1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph0a high0_0 sel3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; codes 12 to 15 unused
xph0b high0 sel2 high0_0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnh0a high0 sel3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnh0b high0 sel2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl0a low0_0 measureb vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpl0b low0_1 sel1 low0_0 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpl0c low0 sel0 low0_1 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnl0a low0 measureb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnl0b low0 sel1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnl0c low0 sel0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpl1a low1_0 measureb vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpl1b low1_1 sel1 low1_0 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpl1c low1 selb0 low1_1 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnl1a low1 measureb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnl1b low1 sel1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnl1c low1 selb0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpl2a low2_0 measureb vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpl2b low2_1 selb1 low2_0 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpl2c low2 sel0 low2_1 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnl2a low2 measureb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnl2b low2 selb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnl2c low2 sel0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpl3a low3_0 measureb vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpl3b low3_1 selb1 low3_0 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpl3c low3 selb0 low3_1 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnl3a low3 measureb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnl3b low3 selb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnl3c low3 selb0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RING LINES
xpc0a couple0_0 ringb vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; windows 2b and 2b+1
xpc0b couple0_1 johnson1 couple0_0 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpc0c couple0 johnson3 couple0_1 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnc0a couple0 ringb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc0b couple0 johnson1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc0c couple0 johnson3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc1a couple1_0 ringb vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpc1b couple1_1 johnsonb1 couple1_0 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpc1c couple1 johnson3 couple1_1 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnc1a couple1 ringb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc1b couple1 johnsonb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc1c couple1 johnson3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc2a couple2_0 ringb vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpc2b couple2_1 johnsonb1 couple2_0 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpc2c couple2 johnsonb3 couple2_1 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnc2a couple2 ringb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc2b couple2 johnsonb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc2c couple2 johnsonb3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc3a couple3_0 ringb vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpc3b couple3_1 johnson1 couple3_0 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpc3c couple3 johnsonb3 couple3_1 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnc3a couple3 ringb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc3b couple3 johnson1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc3c couple3 johnsonb3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LATCHED LINES FOR PAIRS 11, 0 AND 1
* Their pulses come around the window clock, so they hold the lines of the window before.
xnhl0 low0 hold heldlow0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphl0 low0 holdb heldlow0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnhl1 low1 hold heldlow1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphl1 low1 holdb heldlow1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnhl2 low3 hold heldlow3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphl2 low3 holdb heldlow3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnhl3 group0 hold heldgroup0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphl3 group0 holdb heldgroup0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnhl4 group2 hold heldgroup2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphl4 group2 holdb heldgroup2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnhl5 couple0 hold heldcouple0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphl5 couple0 holdb heldcouple0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnhl6 couple2 hold heldcouple2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphl6 couple2 holdb heldcouple2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnhl7 couple3 hold heldcouple3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphl7 couple3 holdb heldcouple3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PAIR STACKS
* Pair k pulls the line low from phase k+1 falling to phase k+2 falling. Only the end device touches the
* line, which keeps it light; a pair's inner nodes charge from the line after it has been enabled.
xe0 line ph2 stack0 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ends the pulse
xs0 stack0 phb1 foot0 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; starts the pulse
xm0a foot0 high0 branchm0 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; measured branch
xm0b branchm0 heldlow0 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr0a foot0 heldgroup0 branchr0 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ring branch
xr0b branchr0 heldcouple0 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe1 line ph3 stack1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 stack1 phb2 foot1 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1a foot1 high0 branchm1 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b branchm1 heldlow1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1a foot1 heldgroup0 branchr1 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1b branchr1 heldcouple2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe2 line ph4 stack2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 stack2 phb3 foot2 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2a foot2 high0 branchm2 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b branchm2 low2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2a foot2 group0 branchr2 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2b branchr2 couple1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe3 line ph5 stack3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 stack3 phb4 foot3 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3a foot3 high0 branchm3 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3b branchm3 low3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3a foot3 group0 branchr3 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3b branchr3 couple3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe4 line ph6 stack4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 stack4 phb5 foot4 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4a foot4 sel2 branchm4 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b branchm4 low0 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr4a foot4 group1 branchr4 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr4b branchr4 couple0 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe5 line ph7 stack5 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 stack5 phb6 foot5 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5a foot5 sel2 branchm5 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5b branchm5 low1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr5a foot5 group1 branchr5 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr5b branchr5 couple1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe6 line ph8 stack6 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6 stack6 phb7 foot6 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6a foot6 sel2 branchm6 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6b branchm6 low2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr6a foot6 group1 branchr6 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr6b branchr6 couple2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe7 line ph9 stack7 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7 stack7 phb8 foot7 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7a foot7 sel2 branchm7 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7b branchm7 low3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr7a foot7 group1 branchr7 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr7b branchr7 couple3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe8 line ph10 stack8 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs8 stack8 phb9 foot8 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8a foot8 sel3 branchm8 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8b branchm8 low0 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr8a foot8 group2 branchr8 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr8b branchr8 couple0 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe9 line ph11 stack9 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs9 stack9 phb10 foot9 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm9a foot9 sel3 branchm9 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9b branchm9 low1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr9a foot9 group2 branchr9 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr9b branchr9 couple1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe10 line ph12 stack10 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs10 stack10 phb11 foot10 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm10a foot10 sel3 branchm10 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10b branchm10 low2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr10a foot10 group2 branchr10 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr10b branchr10 couple2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe11 line ph1 stack11 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs11 stack11 phb12 foot11 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm11a foot11 sel3 branchm11 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11b branchm11 heldlow3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr11a foot11 heldgroup2 branchr11 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr11b branchr11 heldcouple3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULSE
* The pulse starts one slow gate after the line falls and ends when it rises, for every pair alike,
* which keeps the integrator swing inside the steering devices' saturation.
xpline line vssa vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; ratioed pull-up
xnact active line vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpact active line vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnactb activeb active vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpactb activeb active vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnslow later active vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; shortens every pulse alike
xpslow later active vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppulsea pulse_0 activeb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xppulseb pulse later pulse_0 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnpulsea pulse activeb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnpulseb pulse later vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnpulseinv pulseb pulse vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppulseinv pulseb pulse vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SIGN OF EACH PULSE
* Johnson counter on the pulses themselves, so the sign changes only between pulses.
xnrst rstb rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprst rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd0 directionb1 rstb pulseb direction0 directionb0 vdda vssa skewdet_flopr
xd1 direction0 rstb pulseb direction1 directionb1 vdda vssa skewdet_flopr
xndirs measuring direction0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, unlike the flip-flop's own complement
xpdirs measuring direction0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnuma upmb_0 measuring vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; measured sign
xnumb upmb pulse upmb_0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpuma upmb pulse vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpumb upmb measuring vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnura uprb_0 direction0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnurb uprb pulse uprb_0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpura uprb pulse vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpurb uprb direction0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnum upm upmb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpum upm upmb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnur upr uprb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpur upr uprb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnbza busy_0 uprb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbzb busy upmb busy_0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpbza busy upmb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpbzb busy uprb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnid idle busy vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpid idle busy vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* STEERING DRIVERS
* The steering gates swing between the rails and the on levels, so the source and sink nodes
* stay put and share no charge with the integrator.
xngpm steerpm upm onp vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fast on
xpgpm steerpm upm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngpr steerpr upr onp vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgpr steerpr upr vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngpd steerpd idle onp vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgpd steerpd idle vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngnm steernm upm onn vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; fast on
xpgnm steernm upmb onn vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xognm steernm upmb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngnr steernr upr onn vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpgnr steernr uprb onn vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xognr steernr uprb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngnd steernd idle onn vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpgnd steernd busy onn vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xognd steernd busy vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CURRENTS AND ON LEVELS
xbias ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode, takes 10 uA
xsource source ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 ; 160 uA
xcopy nbias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbias nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink sink nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 ; same as source
xcopyp onp ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA
xonp onp vssa vssa sky130_fd_pr__res_xhigh_po w=0.35 l=6 ; on level of the source steering
xholdp vssa onp vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.85 pF
xcopyn onn ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA
xonn onn onn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; on level of the sink steering
xholdn vssa onn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.85 pF

* STEERING
xspm intp steerpm source vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; measured into intp
xspr intn steerpr source vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xspd park steerpd source vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsnm intn steernm sink vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; measured out of intn
xsnr intp steernr sink vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnd park steernd sink vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PARK LEVEL AND RESET
xparkn park park vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; self-biased, near mid-supply
xparkp park park vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xnrp intp rst park vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp intp rstb park vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrn intn rst park vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprn intn rstb park vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INTEGRATING CAPACITORS
xcp intp vssa sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 ; 60.5 fF
xcn intn vssa sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* WIRE LOADS
cw_phb1 phb1 vssa 1f
cw_phb2 phb2 vssa 1f
cw_phb3 phb3 vssa 1f
cw_phb4 phb4 vssa 1f
cw_phb5 phb5 vssa 1f
cw_phb6 phb6 vssa 1f
cw_phb7 phb7 vssa 1f
cw_phb8 phb8 vssa 1f
cw_phb9 phb9 vssa 1f
cw_phb10 phb10 vssa 1f
cw_phb11 phb11 vssa 1f
cw_phb12 phb12 vssa 1f
cw_clockb1 clockb1 vssa 1f
cw_clock2 clock2 vssa 1f
cw_clock clock vssa 1f
cw_holdb holdb vssa 1f
cw_hold hold vssa 1f
cw_go go vssa 1f
cw_gob gob vssa 1f
cw_johnson0 johnson0 vssa 1f
cw_johnson1 johnson1 vssa 1f
cw_johnson2 johnson2 vssa 1f
cw_johnson3 johnson3 vssa 1f
cw_johnsonb0 johnsonb0 vssa 1f
cw_johnsonb1 johnsonb1 vssa 1f
cw_johnsonb2 johnsonb2 vssa 1f
cw_johnsonb3 johnsonb3 vssa 1f
cw_group0_0 group0_0 vssa 1f
cw_group1 group1 vssa 1f
cw_group0 group0 vssa 1f
cw_group2 group2 vssa 1f
cw_groupb1 groupb1 vssa 1f
cw_groupb2 groupb2 vssa 1f
cw_nextref_0 nextref_0 vssa 1f
cw_samerole samerole vssa 1f
cw_nextref_1 nextref_1 vssa 1f
cw_nextref_2 nextref_2 vssa 1f
cw_nextmeasure_0 nextmeasure_0 vssa 1f
cw_nextmeasure nextmeasure vssa 1f
cw_nextmeasure_1 nextmeasure_1 vssa 1f
cw_nextring nextring vssa 1f
cw_measureb measureb vssa 1f
cw_measure measure vssa 1f
cw_ringb ringb vssa 1f
cw_ring ring vssa 1f
cw_measure_flop measure_flop vssa 1f
cw_ring_flop ring_flop vssa 1f
cw_selb0 selb0 vssa 1f
cw_selb1 selb1 vssa 1f
cw_high0_0 high0_0 vssa 1f
cw_high0 high0 vssa 1f
cw_low0_0 low0_0 vssa 1f
cw_low0_1 low0_1 vssa 1f
cw_low0 low0 vssa 1f
cw_low1_0 low1_0 vssa 1f
cw_low1_1 low1_1 vssa 1f
cw_low1 low1 vssa 1f
cw_low2_0 low2_0 vssa 1f
cw_low2_1 low2_1 vssa 1f
cw_low2 low2 vssa 1f
cw_low3_0 low3_0 vssa 1f
cw_low3_1 low3_1 vssa 1f
cw_low3 low3 vssa 1f
cw_couple0_0 couple0_0 vssa 1f
cw_couple0_1 couple0_1 vssa 1f
cw_couple0 couple0 vssa 1f
cw_couple1_0 couple1_0 vssa 1f
cw_couple1_1 couple1_1 vssa 1f
cw_couple1 couple1 vssa 1f
cw_couple2_0 couple2_0 vssa 1f
cw_couple2_1 couple2_1 vssa 1f
cw_couple2 couple2 vssa 1f
cw_couple3_0 couple3_0 vssa 1f
cw_couple3_1 couple3_1 vssa 1f
cw_couple3 couple3 vssa 1f
cw_heldlow0 heldlow0 vssa 1f
cw_heldlow1 heldlow1 vssa 1f
cw_heldlow3 heldlow3 vssa 1f
cw_heldgroup0 heldgroup0 vssa 1f
cw_heldgroup2 heldgroup2 vssa 1f
cw_heldcouple0 heldcouple0 vssa 1f
cw_heldcouple2 heldcouple2 vssa 1f
cw_heldcouple3 heldcouple3 vssa 1f
cw_line line vssa 1f
cw_stack0 stack0 vssa 1f
cw_foot0 foot0 vssa 1f
cw_branchm0 branchm0 vssa 1f
cw_branchr0 branchr0 vssa 1f
cw_stack1 stack1 vssa 1f
cw_foot1 foot1 vssa 1f
cw_branchm1 branchm1 vssa 1f
cw_branchr1 branchr1 vssa 1f
cw_stack2 stack2 vssa 1f
cw_foot2 foot2 vssa 1f
cw_branchm2 branchm2 vssa 1f
cw_branchr2 branchr2 vssa 1f
cw_stack3 stack3 vssa 1f
cw_foot3 foot3 vssa 1f
cw_branchm3 branchm3 vssa 1f
cw_branchr3 branchr3 vssa 1f
cw_stack4 stack4 vssa 1f
cw_foot4 foot4 vssa 1f
cw_branchm4 branchm4 vssa 1f
cw_branchr4 branchr4 vssa 1f
cw_stack5 stack5 vssa 1f
cw_foot5 foot5 vssa 1f
cw_branchm5 branchm5 vssa 1f
cw_branchr5 branchr5 vssa 1f
cw_stack6 stack6 vssa 1f
cw_foot6 foot6 vssa 1f
cw_branchm6 branchm6 vssa 1f
cw_branchr6 branchr6 vssa 1f
cw_stack7 stack7 vssa 1f
cw_foot7 foot7 vssa 1f
cw_branchm7 branchm7 vssa 1f
cw_branchr7 branchr7 vssa 1f
cw_stack8 stack8 vssa 1f
cw_foot8 foot8 vssa 1f
cw_branchm8 branchm8 vssa 1f
cw_branchr8 branchr8 vssa 1f
cw_stack9 stack9 vssa 1f
cw_foot9 foot9 vssa 1f
cw_branchm9 branchm9 vssa 1f
cw_branchr9 branchr9 vssa 1f
cw_stack10 stack10 vssa 1f
cw_foot10 foot10 vssa 1f
cw_branchm10 branchm10 vssa 1f
cw_branchr10 branchr10 vssa 1f
cw_stack11 stack11 vssa 1f
cw_foot11 foot11 vssa 1f
cw_branchm11 branchm11 vssa 1f
cw_branchr11 branchr11 vssa 1f
cw_active active vssa 1f
cw_activeb activeb vssa 1f
cw_later later vssa 1f
cw_pulse_0 pulse_0 vssa 1f
cw_pulse pulse vssa 1f
cw_pulseb pulseb vssa 1f
cw_rstb rstb vssa 1f
cw_direction0 direction0 vssa 1f
cw_directionb0 directionb0 vssa 1f
cw_direction1 direction1 vssa 1f
cw_directionb1 directionb1 vssa 1f
cw_measuring measuring vssa 1f
cw_upmb_0 upmb_0 vssa 1f
cw_upmb upmb vssa 1f
cw_uprb_0 uprb_0 vssa 1f
cw_uprb uprb vssa 1f
cw_upm upm vssa 1f
cw_upr upr vssa 1f
cw_busy_0 busy_0 vssa 1f
cw_busy busy vssa 1f
cw_idle idle vssa 1f
cw_steerpm steerpm vssa 1f
cw_onp onp vssa 1f
cw_steerpr steerpr vssa 1f
cw_steerpd steerpd vssa 1f
cw_steernm steernm vssa 1f
cw_onn onn vssa 1f
cw_steernr steernr vssa 1f
cw_steernd steernd vssa 1f
cw_source source vssa 1f
cw_nbias nbias vssa 1f
cw_sink sink vssa 1f
cw_park park vssa 1f
.ends

.subckt skewdet_flop d go ck q qb vdda vssa

* TRUE SINGLE-PHASE FLIP-FLOP, Q = D AND GO AT CK RISING
xp1a upper d vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1b upper go vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 first ck upper vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1a first d lower vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1b lower go vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 second ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 second first middle vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 middle ck vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 qb second vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4 qb ck bottom vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 bottom second vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn6 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp6 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WIRE LOADS
cw_upper upper vssa 1f
cw_first first vssa 1f
cw_lower lower vssa 1f
cw_second second vssa 1f
cw_middle middle vssa 1f
cw_bottom bottom vssa 1f
.ends

.subckt skewdet_flopr d rstb ck q qb vdda vssa

* TRUE SINGLE-PHASE FLIP-FLOP WITH RESET
* Reset clears Q only while ck is high, which is the idle state of its clock.
xp1 upper d vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 first ck upper vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr first rstb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1a first d lower vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1b lower rstb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 second ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 second first middle vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 middle ck vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 qb second vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4 qb ck bottom vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 bottom second vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn6 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp6 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WIRE LOADS
cw_upper upper vssa 1f
cw_first first vssa 1f
cw_lower lower vssa 1f
cw_second second vssa 1f
cw_middle middle vssa 1f
cw_bottom bottom vssa 1f
.ends
