.subckt refrx ref_in gate ck ckg refok vreg vdda vssa

* INPUT STAGE
xninput refb ref_in vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ self-biased input
xpinput refb ref_in vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrfeedback ref_in refb vssa sky130_fd_pr__res_xhigh_po w=0.35 l=50 $ 370 kohm, 5 uA static
xnbuffer reft refb vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpbuffer reft refb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* FREE-RUNNING CLOCK
xnckb ckb reft vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpckb ckb reft vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnck ck ckb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider and logic
xpck ck ckb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE RETIMING
* Falling-edge flop, so the gated clock only changes while the clock is low.
xnmaster master reft gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ open while clock high
xpmaster master refb gate vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnmasterb masterb master vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmasterb masterb master vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmasterkeep master masterb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xpmasterkeep master masterb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnslave slave refb masterb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ open while clock low
xpslave slave reft masterb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnheld held slave vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpheld held slave vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnslavekeep slave held vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xpslavekeep slave held vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Two more stages put the change of gate_sync well after the falling edge has reached the nand.
xnheldb heldb held vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpheldb heldb held vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsync gate_sync heldb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the nand
xpsync gate_sync heldb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* GATED CLOCK
xnckga ckgb reft ckgstack vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand, series pair
xnckgb ckgstack gate_sync vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpckga ckgb reft vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpckgb ckgb gate_sync vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnckg ckg ckgb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay line input
xpckg ckg ckgb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* EDGE PULSES
xndelay1 delay1 refb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets pulse width
xpdelay1 delay1 refb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndelay2 delay2 delay1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdelay2 delay2 delay1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndelay3 delay3 delay2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdelay3 delay3 delay2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrisea rise_pulse refb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, rising edge
xnriseb rise_pulse delay3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprisea risestack refb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpriseb rise_pulse delay3 risestack vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnfalla fall_pulse reft vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, falling edge
xnfallb fall_pulse delay2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfalla fallstack reft vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpfallb fall_pulse delay2 fallstack vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* MISSING-EDGE TIMER
* Every edge empties the capacitor and the resistor refills it. The timer trips near half of vdda, about 0.7 RC after the last edge.
xnresetrise timer rise_pulse vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnresetfall timer fall_pulse vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtimer vdda timer vssa sky130_fd_pr__res_xhigh_po w=0.35 l=31 $ 230 kohm
xctimer timer vssa sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 0.15 pF
xntimeoutb timeoutb timer vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little crowbar current
xptimeoutb timeoutb timer vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xntimeout timeout timeoutb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptimeout timeout timeoutb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrefok refok timeout vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprefok refok timeout vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* WIRE LOADS
cw_refb refb vssa 1f
cw_reft reft vssa 1f
cw_ckb ckb vssa 1f
cw_master master vssa 1f
cw_masterb masterb vssa 1f
cw_slave slave vssa 1f
cw_held held vssa 1f
cw_heldb heldb vssa 1f
cw_gate_sync gate_sync vssa 1f
cw_ckgstack ckgstack vssa 1f
cw_ckgb ckgb vssa 1f
cw_delay1 delay1 vssa 1f
cw_delay2 delay2 vssa 1f
cw_delay3 delay3 vssa 1f
cw_risestack risestack vssa 1f
cw_rise_pulse rise_pulse vssa 1f
cw_fallstack fallstack vssa 1f
cw_fall_pulse fall_pulse vssa 1f
cw_timer timer vssa 1f
cw_timeoutb timeoutb vssa 1f
cw_timeout timeout vssa 1f
.ends
