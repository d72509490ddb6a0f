Regulator supply rejection, gain, bandwidth and noise

* The delay line is stood in for by a resistor for its average current and a train of 1 mA pulses, one every 250 ps.
.subckt lineload vreg vssa
rload vreg vssa 2.4k
iedge vreg vssa pulse(0 1m 0 30p 30p 40p 250p)
cline vreg vssa 2p
.ends

* RIPPLE AT 5 MHZ, VCTRL 0.96 V
vsup5 vdda5 0 sin({vdd} 25m 5meg)
vctrl5 c5 0 0.96
rctrl5 c5 vctrl5 10k
cf5 vctrl5 0 5p
ib5 ibias5 0 10u
x5 vctrl5 vreg5 vdda5 ibias5 vdda5 0 regulator
xl5 vreg5 0 lineload

* RIPPLE AT 50 MHZ, VCTRL 0.96 V
vsup50 vdda50 0 sin({vdd} 25m 50meg)
vctrl50 c50 0 0.96
rctrl50 c50 vctrl50 10k
cf50 vctrl50 0 5p
ib50 ibias50 0 10u
x50 vctrl50 vreg50 vdda50 ibias50 vdda50 0 regulator
xl50 vreg50 0 lineload

* ENDS OF THE CONTROL RANGE
vsupdc vddadc 0 {vdd}
vctrllo clo 0 0.84
rctrllo clo vctrllo 10k
cflo vctrllo 0 5p
iblo ibiaslo 0 10u
xlo vctrllo vreglo vddadc ibiaslo vddadc 0 regulator
xllo vreglo 0 lineload
vctrlhi chi 0 1.08
rctrlhi chi vctrlhi 10k
cfhi vctrlhi 0 5p
ibhi ibiashi 0 10u
xhi vctrlhi vreghi vddadc ibiashi vddadc 0 regulator
xlhi vreghi 0 lineload

* SMALL SIGNAL, AVERAGE LOAD ONLY
* The source drives vctrl directly here so that the stimulus resistor does not count as regulator noise.
vctrlac vctrlac 0 dc 0.96 ac 1
ibac ibiasac 0 10u
xac vctrlac vregac vddadc ibiasac vddadc 0 regulator
rlac vregac 0 1.5k
clac vregac 0 2p

.options method=trap
.tran 20p 400n 0 20p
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

run
linearize v(vdda5) v(vreg5) v(vdda50) v(vreg50) v(vreglo) v(vreghi)
let pi2 = 2*3.14159265
let window = time ge 200n
let share = mean(window)

* ripple amplitudes over 200 ns, an integer number of periods of 5, 50 and 166.7 MHz
let s = mean(v(vdda5)*window*sin(pi2*5e6*time))/share
let c = mean(v(vdda5)*window*cos(pi2*5e6*time))/share
let supply5 = 2*sqrt(s*s + c*c)
let s = mean(v(vreg5)*window*sin(pi2*5e6*time))/share
let c = mean(v(vreg5)*window*cos(pi2*5e6*time))/share
let out5 = 2*sqrt(s*s + c*c)
let s = mean(v(vdda50)*window*sin(pi2*50e6*time))/share
let c = mean(v(vdda50)*window*cos(pi2*50e6*time))/share
let supply50 = 2*sqrt(s*s + c*c)
let s = mean(v(vreg50)*window*sin(pi2*50e6*time))/share
let c = mean(v(vreg50)*window*cos(pi2*50e6*time))/share
let out50 = 2*sqrt(s*s + c*c)
let psrr5 = 20*log10(supply5/out5)
let psrr50 = 20*log10(supply50/out50)

let vreg = mean(v(vreg5)*window)/share
let vreglow = mean(v(vreglo)*window)/share
let vreghigh = mean(v(vreghi)*window)/share
let gain = (vreghigh - vreglow)/0.24
let pulse = vecmax(v(vreg5)*window) - vecmin(v(vreg5) + 9*(1 - window))
echo "psrr_5mhz_db = $&psrr5"
echo "psrr_50mhz_db = $&psrr50"
echo "vreg_v = $&vreg"
echo "vreg_low_v = $&vreglow"
echo "vreg_high_v = $&vreghigh"
echo "gain = $&gain"
echo "vreg_pp_v = $&pulse"

ac dec 20 1e5 1e9
let closed = mag(v(vregac)/v(vctrlac))
meas ac dc_gain find closed at=1e5
let corner = dc_gain/sqrt(2)
meas ac bw when closed=$&corner fall=1
let bwmhz = bw/1e6
echo "bw_mhz = $&bwmhz"

.endc
.end
