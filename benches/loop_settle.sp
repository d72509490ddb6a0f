Loop settling run: transistor receiver, PFD, pump, filter, regulator and bias, behavioural line
.include $ROOT/benches/settle_line.sp
.include $ROOT/benches/finger.sp

* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 1n 200p 200p {tref/2-200p} {tref})
rref refsrc ref_in 50

* SEQUENCER LEVELS
vstart start_src 0 pwl(0 0 5n 0 5.1n {vdd})
rstart start_src start 1k
vgate gate_src 0 pwl(0 0 9n 0 9.1n {vdd})
rgate gate_src gate 1k
ren en vdda 1
rwake wake 0 1
rpreset preset 0 1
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

* RECEIVER, DIVIDER AND BIAS
xrx ref_in gate ck ckg refok vreg vdda 0 refrx
xdiv ck clk_logic vdda 0 tspcdiv2
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias

* LOOP
xpfd t0 t12 start up upb dn dnb early lockok vdda 0 pfd
xcp up upb dn dnb en preset refok icp0 icp1 icp2 ib_cp vtop vbot vctrl vdda 0 chargepump
xfilt vctrl 0 loopfilter
xreg vctrl vreg en wake band0 band1 band2 ib_reg vdda 0 regulator

* BEHAVIOURAL LINE
* The fit holds the taps' own loads, so the taps carry no wire load here. The transistor line's
* mean supply current, fitted against vreg, loads the regulator.
xline ckg tap0 tap12 vreg 0 settle_line lnd0={lnd0} lnd1={lnd1} vmid={vmid}
bload vreg 0 i = {iload0} + {iload1}*(v(vreg) - {vmid})

* END SHIFTERS AND THEIR LOADS
* t0 and t12 drive the PFD and a buffer each, as in the IP.
xls0 tap0 t0 vreg vdda 0 levelshift
xls12 tap12 t12 vreg vdda 0 levelshift
xbuf0 t0 0 0 0 0 0 vdda ib_trim dummy_out vdda 0 outbuf
xbuf12 t12 0 0 0 0 0 vdda ib_trim ph12 vdda 0 outbuf
cw_dummy_out dummy_out 0 30f
xf12 ph12 0 finger

* WIRE LOADS
cw_ck ck 0 10f
cw_ckg ckg 0 10f
cw_clk clk_logic 0 50f
cw_ib_cp ib_cp 0 10f
cw_ib_reg ib_reg 0 10f
cw_ib_trim ib_trim 0 10f
cw_vtop vtop 0 10f
cw_vbot vbot 0 10f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_vctrl vctrl 0 10f
cw_vreg vreg 0 10f
cw_t0 t0 0 10f
cw_t12 t12 0 10f
crefok refok 0 5f
cearly early 0 5f
clockok lockok 0 5f

* An empty timer holds refok high from the start, as behind a running reference. The receiver's
* retiming latch has no DC path, and at tt the operating point left it passing, so the first
* reference pulse entered the line before start; it starts closed on the low gate, as after the
* idle cycles of a running reference.
.ic v(vctrl)={vctrl_start} v(xrx.timer)=0 v(xrx.master)=0

* At ff the plain first Newton pass overflows the divider resistor's model expression, which
* ngspice reports as an error, so the operating point goes straight to gmin stepping.
.options klu reltol=1e-4 noopiter
.tran 50p {cycles_run*tref}
.control
set numdgt=12
run
wrdata loop.dat v(t0) v(t12) v(lockok)
wrdata levels.dat v(vctrl) v(vreg)
rusage all
.endc
.end
