Regulator supply rejection with the delay line as load, gain, loop margin and noise

* SUPPLIES AND BIAS
* Both ripple tones run at once, 50 mV pp each, so one run of the line gives both figures.
vdda vdda 0 dc {vdd} sin({vdd} 25m 5meg 0 0 0)
vtone vddr vdda sin(0 25m 50meg 0 0 90)
ven en 0 {vdd}
iib ibias 0 10u
vcontrol control 0 0.94
rcontrol control vctrl 10k
cfilter vctrl 0 5p
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0

* REGULATOR AND LINE AT THE LOCK VOLTAGE
xreg vctrl vreg en ibias vddr 0 regulator
xline in band0 band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vreg vddr 0 delayline

* REFERENCE CLOCK
vclock source 0 pulse(0 {vdd} 0.3n 100p 100p 2.9n 6n)
rsource source in 50

* TAP LEVEL SHIFTERS AND BUFFER LOADS
xls0 tap0 ls0 vreg vddr 0 levelshift
xls1 tap1 ls1 vreg vddr 0 levelshift
xls2 tap2 ls2 vreg vddr 0 levelshift
xls3 tap3 ls3 vreg vddr 0 levelshift
xls4 tap4 ls4 vreg vddr 0 levelshift
xls5 tap5 ls5 vreg vddr 0 levelshift
xls6 tap6 ls6 vreg vddr 0 levelshift
xls7 tap7 ls7 vreg vddr 0 levelshift
xls8 tap8 ls8 vreg vddr 0 levelshift
xls9 tap9 ls9 vreg vddr 0 levelshift
xls10 tap10 ls10 vreg vddr 0 levelshift
xls11 tap11 ls11 vreg vddr 0 levelshift
xls12 tap12 ls12 vreg vddr 0 levelshift
cload0 ls0 0 10f
cload1 ls1 0 10f
cload2 ls2 0 10f
cload3 ls3 0 10f
cload4 ls4 0 10f
cload5 ls5 0 10f
cload6 ls6 0 10f
cload7 ls7 0 10f
cload8 ls8 0 10f
cload9 ls9 0 10f
cload10 ls10 0 10f
cload11 ls11 0 10f
cload12 ls12 0 10f

* TOP-LEVEL WIRE LOADS
cw_in in 0 10f
cw_vreg vreg 0 10f
cw_vctrl vctrl 0 10f
cw_ibias ibias 0 10f
cw_tap0 tap0 0 10f
cw_tap1 tap1 0 10f
cw_tap2 tap2 0 10f
cw_tap3 tap3 0 10f
cw_tap4 tap4 0 10f
cw_tap5 tap5 0 10f
cw_tap6 tap6 0 10f
cw_tap7 tap7 0 10f
cw_tap8 tap8 0 10f
cw_tap9 tap9 0 10f
cw_tap10 tap10 0 10f
cw_tap11 tap11 0 10f
cw_tap12 tap12 0 10f
cw_ls0 ls0 0 10f
cw_ls1 ls1 0 10f
cw_ls2 ls2 0 10f
cw_ls3 ls3 0 10f
cw_ls4 ls4 0 10f
cw_ls5 ls5 0 10f
cw_ls6 ls6 0 10f
cw_ls7 ls7 0 10f
cw_ls8 ls8 0 10f
cw_ls9 ls9 0 10f
cw_ls10 ls10 0 10f
cw_ls11 ls11 0 10f
cw_ls12 ls12 0 10f

* SMALL SIGNAL AND STEP, LINE AS ITS AVERAGE CURRENT
* The line draws about 0.4 mA at 1.18 V in band 3, and its switching charge is left to the decoupling.
* The 10 mV step on vctrl at 100 ns shows any slow doublet as a tail 50 ns later, read against
* vreg at the end of the run, 160 ns after the step.
vsupac vddac 0 {vdd}
vctrlac vctrlac 0 dc 0.94 ac 1 pwl(0 0.94 100n 0.94 100.1n 0.95)
ibac ibiasac 0 10u
xac vctrlac vregac en ibiasac vddac 0 regulator
rlac vregac 0 2.9k
clac vregac 0 5p

* LOAD STEP
* The line starting from rest, as a 0.5 mA ramp over 24 ns at 100 ns. A second regulator carries
* the final load from the start, so its vreg is the settled level that the step is read against.
vctrlstep vctrlstep 0 0.94
ibstep ibiasstep 0 10u
xstep vctrlstep vregstep en ibiasstep vddac 0 regulator
rlstep vregstep 0 100k
ilstep vregstep 0 pwl(0 0 100n 0 124n 0.5m)
ibhold ibiashold 0 10u
xhold vctrlstep vreghold en ibiashold vddac 0 regulator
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

* RIPPLE
* The 200 ns window holds whole periods of both tones, so the sine and cosine sums separate them.
linearize v(vdda) v(vddr) v(vreg)
let window = time ge 60n
let share = mean(window)
let supply = v(vddr)
let output = v(vreg) - mean(v(vreg)*window)/share
let w = 2*pi*5e6
let s = mean(supply*window*sin(w*time))/share
let c = mean(supply*window*cos(w*time))/share
let supply5 = 2*sqrt(s*s + c*c)
let s = mean(output*window*sin(w*time))/share
let c = mean(output*window*cos(w*time))/share
let output5 = 2*sqrt(s*s + c*c)
let w = 2*pi*50e6
let s = mean(supply*window*sin(w*time))/share
let c = mean(supply*window*cos(w*time))/share
let supply50 = 2*sqrt(s*s + c*c)
let s = mean(output*window*sin(w*time))/share
let c = mean(output*window*cos(w*time))/share
let output50 = 2*sqrt(s*s + c*c)
let psrr_5 = 20*log10(supply5/output5)
let psrr_50 = 20*log10(supply50/output50)
let vreg_v = mean(v(vreg)*window)/share
let vreg_pp_mv = 1e3*(vecmax(v(vreg)*window) - vecmin(v(vreg) + 9*(1 - window)))
echo "psrr_5mhz_db = $&psrr_5"
echo "psrr_50mhz_db = $&psrr_50"
echo "vreg_v = $&vreg_v"
echo "vreg_pp_mv = $&vreg_pp_mv"
.endc
.end
