RETSA closed loop on transistors, from preset codes and voltages
.include $ROOT/circuits/retsa.sp
.include $ROOT/benches/finger.sp

* SUPPLY AND REFERENCE
* vref, with its phase step, is written by the bench script.
vdda vdda 0 {vdd}
rref refsrc ref_in 50

* LOGIC OUTPUTS
* Static codes are tied to the rails or held by DC levels; start and gate move as the sequencer drives them, through 1 kohm.
vstart start_src 0 pwl(0 0 {start_at} 0 {start_at+0.1n} {vdd})
rstart start_src start 1k
vgate gate_src 0 pwl(0 0 {gate_at} 0 {gate_at+0.1n} {vdd})
rgate gate_src gate 1k
* band_code is the bench script's preset band
.param bit0={band_code - 2*floor(band_code/2)}
.param bit1={floor(band_code/2) - 2*floor(band_code/4)}
.param bit2={floor(band_code/4)}
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
* pump_code is the code table's entry for the preset band
.param pbit0={pump_code - 2*floor(pump_code/2)}
.param pbit1={floor(pump_code/2) - 2*floor(pump_code/4)}
.param pbit2={floor(pump_code/4)}
vicp0 icp0 0 {pbit0*vdd}
vicp1 icp1 0 {pbit1*vdd}
vicp2 icp2 0 {pbit2*vdd}
* every trim at midcode
rt1_0 trim1_0 0 1
rt1_1 trim1_1 0 1
rt1_2 trim1_2 0 1
rt1_3 trim1_3 0 1
rt1_4 trim1_4 0 1
rt1_5 trim1_5 vdda 1
rt2_0 trim2_0 0 1
rt2_1 trim2_1 0 1
rt2_2 trim2_2 0 1
rt2_3 trim2_3 0 1
rt2_4 trim2_4 0 1
rt2_5 trim2_5 vdda 1
rt3_0 trim3_0 0 1
rt3_1 trim3_1 0 1
rt3_2 trim3_2 0 1
rt3_3 trim3_3 0 1
rt3_4 trim3_4 0 1
rt3_5 trim3_5 vdda 1
rt4_0 trim4_0 0 1
rt4_1 trim4_1 0 1
rt4_2 trim4_2 0 1
rt4_3 trim4_3 0 1
rt4_4 trim4_4 0 1
rt4_5 trim4_5 vdda 1
rt5_0 trim5_0 0 1
rt5_1 trim5_1 0 1
rt5_2 trim5_2 0 1
rt5_3 trim5_3 0 1
rt5_4 trim5_4 0 1
rt5_5 trim5_5 vdda 1
rt6_0 trim6_0 0 1
rt6_1 trim6_1 0 1
rt6_2 trim6_2 0 1
rt6_3 trim6_3 0 1
rt6_4 trim6_4 0 1
rt6_5 trim6_5 vdda 1
rt7_0 trim7_0 0 1
rt7_1 trim7_1 0 1
rt7_2 trim7_2 0 1
rt7_3 trim7_3 0 1
rt7_4 trim7_4 0 1
rt7_5 trim7_5 vdda 1
rt8_0 trim8_0 0 1
rt8_1 trim8_1 0 1
rt8_2 trim8_2 0 1
rt8_3 trim8_3 0 1
rt8_4 trim8_4 0 1
rt8_5 trim8_5 vdda 1
rt9_0 trim9_0 0 1
rt9_1 trim9_1 0 1
rt9_2 trim9_2 0 1
rt9_3 trim9_3 0 1
rt9_4 trim9_4 0 1
rt9_5 trim9_5 vdda 1
rt10_0 trim10_0 0 1
rt10_1 trim10_1 0 1
rt10_2 trim10_2 0 1
rt10_3 trim10_3 0 1
rt10_4 trim10_4 0 1
rt10_5 trim10_5 vdda 1
rt11_0 trim11_0 0 1
rt11_1 trim11_1 0 1
rt11_2 trim11_2 0 1
rt11_3 trim11_3 0 1
rt11_4 trim11_4 0 1
rt11_5 trim11_5 vdda 1
rt12_0 trim12_0 0 1
rt12_1 trim12_1 0 1
rt12_2 trim12_2 0 1
rt12_3 trim12_3 0 1
rt12_4 trim12_4 0 1
rt12_5 trim12_5 vdda 1
* detector idle
* rst high holds the detector's flip-flops and latch cleared, so it needs no initial levels.
rmsel0 msel0 0 1
rmsel1 msel1 0 1
rmsel2 msel2 0 1
rmsel3 msel3 0 1
rrsel0 rsel0 0 1
rrsel1 rsel1 0 1
rrsel2 rsel2 0 1
rrsel3 rsel3 0 1
rzero zero 0 1
rrun run 0 1
rrst rst vdda 1
rcmpclk cmpclk 0 1
ros0 os0 0 1
ros1 os1 0 1
ros2 os2 0 1
ros3 os3 0 1
ros4 os4 0 1
ros5 os5 vdda 1
ren en vdda 1
rwake wake 0 1
rpreset preset 0 1

* IP
xtop ref_in ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 en wake preset gate start band0 band1 band2 icp0 icp1 icp2
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5
+ msel0 msel1 msel2 msel3 rsel0 rsel1 rsel2 rsel3 zero run rst cmpclk os0 os1 os2 os3 os4 os5
+ clk_logic refok early lockok cmpp cmpn vdda 0 retsa

* START IN LOCK
* The line draws its running current only once edges fill it, which would dip vreg by a few mV
* and start the run some 50 ps from lock. The bench script adds ipreload on vreg: it ramps up to
* the running current while the line is still idle, and falls as the line's own current, measured
* in the line fit, takes over. The ramp is slow and the line starts 30 ns late, because the
* regulator recovers from a fast load step only over tens of ns, and at ff the operating point
* does not converge with the current already drawn.

* LOADS
xf1 ph1 0 finger
xf2 ph2 0 finger
xf3 ph3 0 finger
xf4 ph4 0 finger
xf5 ph5 0 finger
xf6 ph6 0 finger
xf7 ph7 0 finger
xf8 ph8 0 finger
xf9 ph9 0 finger
xf10 ph10 0 finger
xf11 ph11 0 finger
xf12 ph12 0 finger
cclk clk_logic 0 50f
crefok refok 0 5f
cearly early 0 5f
clockok lockok 0 5f
ccmpp cmpp 0 5f
ccmpn cmpn 0 5f

* An empty timer holds refok high from the start, as behind a running reference; otherwise the
* pump sees refok low and presets vctrl to vtop.
.ic v(xtop.vctrl)={vctrl_start} v(xtop.xrx.timer)=0

* KLU factors this matrix three times faster than the default solver; the deck runs no .noise.
* At the default reltol Newton stops about 1 mV of vctrl (13 ps) from the answer, which reads as
* cycle-to-cycle wander of several ps, so the deck runs at 1e-4.
* The plain first Newton pass never converges here and at ss overflows a resistor model's expression,
* which ngspice reports as an error, so the operating point goes straight to gmin stepping.
.options klu reltol=1e-4 noopiter
.tran 50p {tstop}
.control
set numdgt=12
run
wrdata loop.dat v(xtop.t0) v(xtop.t12) v(lockok) v(xtop.vctrl) v(xtop.vreg) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6)
+ v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12)
rusage all
.endc
.end
