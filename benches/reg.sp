Regulator gain, loop margin, noise, control step and load step

* SUPPLY
* The supply rejection is read in place, with the line and its neighbours on the rippled supply,
* by the ripple bench.
ven en 0 {vdd}
vwake wake 0 0
* band 3, whose running current the line stand-in below draws
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
vsupac vddac 0 {vdd}

* SMALL SIGNAL AND STEP, LINE AS ITS AVERAGE CURRENT
* The line draws about 0.4 mA at 1.18 V in band 3, and its switching charge is left to the decoupling.
* The 10 mV step on vctrl at 100 ns shows any slow doublet as a tail 50 ns later, read against
* vreg at the end of the run, 160 ns after the step.
vctrlac vctrlac 0 dc 0.94 ac 1 pwl(0 0.94 100n 0.94 100.1n 0.95)
ibac ibiasac 0 10u
xac vctrlac vregac en wake band0 band1 band2 ibiasac vddac 0 regulator
rlac vregac 0 2.9k
clac vregac 0 5p

* LOAD STEP
* The line starting from rest, as a 0.5 mA ramp over 24 ns at 100 ns. A second regulator carries
* the final load from the start, so its vreg is the settled level that the step is read against.
vctrlstep vctrlstep 0 0.94
ibstep ibiasstep 0 10u
xstep vctrlstep vregstep en wake band0 band1 band2 ibiasstep vddac 0 regulator
rlstep vregstep 0 100k
ilstep vregstep 0 pwl(0 0 100n 0 124n 0.5m)
ibhold ibiashold 0 10u
xhold vctrlstep vreghold en wake band0 band1 band2 ibiashold vddac 0 regulator
rlhold vreghold 0 100k
ilhold vreghold 0 0.5m

.options method=trap
.tran 20p 260n 0 20p
.control
noise v(vregac) vctrlac dec 10 1e5 1e9
setplot noise1
let density = onoise_spectrum*1e9
let n1 = density[10]
let n10 = density[20]
let nmax = vecmax(density[10,40])
echo "noise_1mhz_nv = $&n1"
echo "noise_10mhz_nv = $&n10"
echo "noise_max_above_1mhz_nv = $&nmax"

* CONTROL RANGE
dc vctrlac 0.84 1.08 0.04
let error = v(vregac) - 1.25*v(vctrlac)
let vreg_err_mv = 1e3*vecmax(abs(error))
let gain = (v(vregac)[6] - v(vregac)[0])/0.24
let vreg_low_v = v(vregac)[0]
let vreg_high_v = v(vregac)[6]
echo "vreg_low_v = $&vreg_low_v"
echo "vreg_high_v = $&vreg_high_v"
echo "vreg_err_mv = $&vreg_err_mv"
echo "gain = $&gain"

* LOOP
* The divider is capacitively compensated, so beta is 0.8 at every frequency and the loop gain
* follows from the closed loop as T = beta*A/(1 - beta*A).
ac dec 40 1e5 1e9
let closed = v(vregac)/v(vctrlac)
let loop = 0.8*closed/(1 - 0.8*closed)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover when loop_mag=1 fall=last
meas ac phase_at find loop_phase at=crossover
let pm_deg = 180 + phase_at
let crossover_mhz = crossover/1e6
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"
let closed_mag = mag(closed)
meas ac dc_gain find closed_mag at=1e5
let corner = dc_gain/sqrt(2)
meas ac bw when closed_mag=corner fall=last
let bw_mhz = bw/1e6
echo "bw_mhz = $&bw_mhz"
let peak = vecmax(closed_mag)/dc_gain
let peaking_db = 20*log10(peak)
echo "peaking_db = $&peaking_db"

* STEP TAIL
run
meas tran before find v(vregac) at=99n
meas tran after50 find v(vregac) at=150n
let settled = v(vregac)[length(time) - 1]
let step_tail_pct = 100*abs(after50 - settled)/(settled - before)
echo "step_tail_pct = $&step_tail_pct"

* LOAD STEP RECOVERY
let step_error = v(vregstep) - v(vreghold)
meas tran step_error_20ns find step_error at=144n
meas tran step_dip min step_error from=100n to=260n
let load_step_error_mv = 1e3*abs(step_error_20ns)
let load_step_dip_mv = -1e3*step_dip
echo "load_step_error_mv = $&load_step_error_mv"
echo "load_step_dip_mv = $&load_step_dip_mv"
.endc
.end
