Reference receiver and logic clock divider

* SUPPLIES
vmain vdd_main 0 {vdd}
vdivider vdd_divider 0 {vdd}
vfast vdd_fast 0 {vdd}
vslow vdd_slow 0 pwl(0 0 10n {vdd})
vline vreg 0 1.2

* REFERENCE AT 166.7 MHZ, STOPPED AFTER 16 CYCLES
vref ref_source 0 pulse(0 {vdd} 2n 200p 200p 2.8n 6n 16)
rref ref_source ref_main 50

* GATE FROM THE LOGIC
* Toggles in the middle of a high phase, then at a falling and at a rising edge of ck.
vgate gate_source 0 pwl(0 0 21.55n 0 21.65n {vdd} 63.55n {vdd} 63.65n 0 77.2n 0 77.3n {vdd} 86.2n {vdd} 86.3n 0)
rgate gate_source gate 50

* RECEIVER UNDER TEST
xreceiver ref_main gate ck ckg refok vreg vdd_main 0 refrx
xdivider ck div vdd_divider 0 tspcdiv2
xline ckg vreg 0 line_input
cwire_ck ck 0 15f
cwire_ckg ckg 0 10f
cwire_refok refok 0 15f
ctree div 0 60f

* COPIES AT 200 MHZ AND AT 125 MHZ FROM A SUPPLY RAMP
vref_fast ref_fast_source 0 pulse(0 {vdd} 1n 200p 200p 2.3n 5n 12)
rref_fast ref_fast_source ref_fast 50
xreceiver_fast ref_fast vdd_fast ck_fast ckg_fast refok_fast vreg vdd_fast 0 refrx
xdivider_fast ck_fast div_fast vdd_fast 0 tspcdiv2
xline_fast ckg_fast vreg 0 line_input
cwire_ck_fast ck_fast 0 15f
ctree_fast div_fast 0 60f

vref_slow ref_slow_source 0 pulse(0 {vdd} 12n 200p 200p 3.8n 8n 10)
rref_slow ref_slow_source ref_slow 50
xreceiver_slow ref_slow vdd_slow ck_slow ckg_slow refok_slow vreg vdd_slow 0 refrx
xdivider_slow ck_slow div_slow vdd_slow 0 tspcdiv2
xline_slow ckg_slow vreg 0 line_input
cwire_ck_slow ck_slow 0 15f
ctree_slow div_slow 0 60f

* FIRST DUMMY STAGE OF THE LINE
.subckt line_input in vreg vssa
xn out in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.3 ad=0.638 as=0.638 pd=4.98 ps=4.98
xp out in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
cout out vssa 5f
.ends

.options method=trap
.tran 10p 150n 0 10p

.control
run
let supply = v(vdd_main)[0]
let half = supply / 2

* DELAYS AND DUTY AT 166.7 MHZ
meas tran ck_delay trig v(ref_main) val=$&half fall=1 td=50n targ v(ck) val=$&half fall=1 td=50n
meas tran ckg_delay trig v(ref_main) val=$&half fall=1 td=50n targ v(ckg) val=$&half fall=1 td=50n
meas tran ckg_high trig v(ckg) val=$&half rise=1 td=43n targ v(ckg) val=$&half fall=1 td=45n
meas tran ckg_period trig v(ckg) val=$&half rise=1 td=43n targ v(ckg) val=$&half rise=2 td=43n
let ck_delay_ps = ck_delay * 1e12
let ckg_delay_ps = ckg_delay * 1e12
let duty_pct = 100 * ckg_high / ckg_period
echo "ck_delay_ps = $&ck_delay_ps"
echo "ckg_delay_ps = $&ckg_delay_ps"
echo "duty_pct = $&duty_pct"

* RUNT PULSES ON THE GATED CLOCK
* A gated pulse is never wider than a ck pulse, so the area that all pulses lack against full ones bounds the shortest.
let ckg_high_state = v(ckg) gt half
let points = length(ckg_high_state)
let last = points - 1
let before = points - 2
let ckg_rises = ckg_high_state[1,last] * (1 - ckg_high_state[0,before])
let ckg_pulses = mean(ckg_rises) * length(ckg_rises)
meas tran ckg_area integ v(ckg) from=0 to=150n
meas tran pulse_area integ v(ckg) from=43n to=49n
let ckg_shortest = ckg_high - (ckg_pulses * pulse_area - ckg_area) / supply
let ckg_shortest_ps = ckg_shortest * 1e12
let gate_runt = ckg_shortest lt 2.9e-9
echo "ckg_pulses = $&ckg_pulses"
echo "ckg_shortest_ps = $&ckg_shortest_ps"
echo "gate_runt = $&gate_runt"

* MISSING REFERENCE
let refok_min = 0
let refok_drop = 0
meas tran refok_min min v(refok) from=10n to=95n
meas tran refok_drop trig v(ref_main) val=$&half fall=last targ v(refok) val=$&half fall=1 td=96n
let refok_high = refok_min gt 0.9 * supply
let refok_drop_ns = refok_drop * 1e9
echo "refok_high = $&refok_high"
let refok_slow_min = 0
meas tran refok_slow_min min v(refok_slow) from=40n to=96n
let refok_high_125 = refok_slow_min gt 0.9 * supply
echo "refok_high_125 = $&refok_high_125"
echo "refok_drop_ns = $&refok_drop_ns"

* DIVIDER AT 200 MHZ AND 125 MHZ
let stamp = time[1,last]
let ck_high_state = v(ck_fast) gt half
let div_high_state = v(div_fast) gt half
let window = (stamp gt 9.6n) * (stamp lt 54.6n)
let ck_rises = ck_high_state[1,last] * (1 - ck_high_state[0,before]) * window
let div_toggles = abs(div_high_state[1,last] - div_high_state[0,before]) * window
let fast_ck_edges = mean(ck_rises) * length(ck_rises)
let fast_div_edges = mean(div_toggles) * length(div_toggles)
let ck_high_state = v(ck_slow) gt half
let div_high_state = v(div_slow) gt half
let window = (stamp gt 34.1n) * (stamp lt 90.1n)
let ck_rises = ck_high_state[1,last] * (1 - ck_high_state[0,before]) * window
let div_toggles = abs(div_high_state[1,last] - div_high_state[0,before]) * window
let slow_ck_edges = mean(ck_rises) * length(ck_rises)
let slow_div_edges = mean(div_toggles) * length(div_toggles)
let div_ok = (fast_ck_edges eq 9) * (fast_div_edges eq 9) * (slow_ck_edges eq 7) * (slow_div_edges eq 7)
echo "div_ok = $&div_ok"

* POWER AT 166.7 MHZ
meas tran receiver_current avg i(vmain) from=32.1n to=56.1n
meas tran divider_current avg i(vdivider) from=32.1n to=56.1n
let power_uw = -1e6 * supply * receiver_current
let divider_power_uw = -1e6 * supply * divider_current
echo "power_uw = $&power_uw"
echo "divider_power_uw = $&divider_power_uw"
.endc
.end
