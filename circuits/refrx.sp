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

* QUIET INPUT STAGE
* The gated path squares ref_in again on vreg, so that the edge entering the line is timed by
* no vdda device. ref_in swings past vreg, which only gates see. The pair trips near vreg/2,
* some 30 ps away from the vdda pair on each 200 ps edge, which widens ckg by about 2 %.
xnquietinput quiet_refb ref_in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt, full drive at the low end of vreg
xpquietinput quiet_refb ref_in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shortest lvt pfet
xnquietbuffer quiet_reft quiet_refb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the nand and the latch clocks
xpquietbuffer quiet_reft quiet_refb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE INTO VREG
* gate is a 1.8 V level, so it drives only transistor gates here: on a pass device it would
* forward-bias the drain junction to the vreg well.
xngatein gateb gate vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level
xpgatein gateb gate vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, trips near vreg/2
xngatevreg gate_vreg gateb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgatevreg gate_vreg gateb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LATCH CLOCKS
* The master opens once both ref_in and quiet_reft are high and the slave once both are low, so
* the two latches never stand open together: a gate change at either edge cannot race through
* and cut a pulse short.
xnmasteropena master_openb ref_in masteropenstack vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, latch clocks only
xnmasteropenb masteropenstack quiet_reft vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmasteropena master_openb ref_in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmasteropenb master_openb quiet_reft vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnmasteropen master_open master_openb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmasteropen master_open master_openb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnslaveopena slave_open ref_in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor
xnslaveopenb slave_open quiet_reft vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpslaveopena slaveopenstack ref_in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpslaveopenb slave_open quiet_reft slaveopenstack vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnslaveopen slave_openb slave_open vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpslaveopen slave_openb slave_open vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* GATE RETIMING
* Falling-edge flop on vreg, so the gated clock only changes while the clock is low. Each latch
* holds through a clocked inverter rather than a weak keeper, which a minimum pass device could
* not overcome at the low end of vreg. Every device on vreg is lvt: regular devices at 1.05 V
* and -40 C took over 2 ns to open a latch.
xnmaster master master_open gate_vreg vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ open while clock high
xpmaster master master_openb gate_vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide, passes a high at 1.05 V
xnmasterb masterb master vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmasterb masterb master vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmasterholda masterholdp masterb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback
xpmasterholdb master master_open masterholdp vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnmasterholdb master master_openb masterholdn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnmasterholda masterholdn masterb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnslave slave slave_open masterb vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ open while clock low
xpslave slave slave_openb masterb vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide, passes a high at 1.05 V
xnheld held slave vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpheld held slave vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpslaveholda slaveholdp held vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback
xpslaveholdb slave slave_open slaveholdp vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnslaveholdb slave slave_openb slaveholdn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnslaveholda slaveholdn held vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Two more stages put the change of gate_sync well after the falling edge has reached the nand.
xnheldb heldb held vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpheldb heldb held vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsync gate_sync heldb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the nand
xpsync gate_sync heldb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* GATED CLOCK
xnckga ckgb quiet_reft ckgstack vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand, series pair
xnckgb ckgstack gate_sync vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpckga ckgb quiet_reft vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ lvt, rise close to the series nfet fall
xpckgb ckgb gate_sync vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnckg ckg ckgb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay line input
xpckg ckg ckgb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt, rise matched to the fall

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
cw_quiet_refb quiet_refb vssa 1f
cw_quiet_reft quiet_reft vssa 1f
cw_gateb gateb vssa 1f
cw_gate_vreg gate_vreg vssa 1f
cw_masteropenstack masteropenstack vssa 1f
cw_master_openb master_openb vssa 1f
cw_master_open master_open vssa 1f
cw_slaveopenstack slaveopenstack vssa 1f
cw_slave_openb slave_openb vssa 1f
cw_slave_open slave_open vssa 1f
cw_master master vssa 1f
cw_masterb masterb vssa 1f
cw_masterholdp masterholdp vssa 1f
cw_masterholdn masterholdn vssa 1f
cw_slave slave vssa 1f
cw_held held vssa 1f
cw_slaveholdp slaveholdp vssa 1f
cw_slaveholdn slaveholdn vssa 1f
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
