Reference receiver and logic clock divider

* SUPPLIES
vmain vdd_main 0 {vdd}
vdivider vdd_divider 0 {vdd}
vfast vdd_fast 0 {vdd}
vcopies vdd_copies 0 {vdd}
vslow vdd_slow 0 pwl(0 0 10n {vdd})
vquiet vreg_main 0 1.2
vline vreg 0 1.2
vquiet_low vreg_low 0 1.05
vquiet_high vreg_high 0 1.35

* REFERENCE AT 166.7 MHZ, STOPPED AFTER 16 CYCLES
vref ref_source 0 pulse(0 {vdd} 2n 200p 200p 2.8n 6n 16)
rref ref_source ref_main 50

* GATE FROM THE LOGIC
* Toggles in the middle of a high phase, then at a falling and at a rising edge of ck.
vgate gate_source 0 pwl(0 0 21.55n 0 21.65n {vdd} 63.55n {vdd} 63.65n 0 77.2n 0 77.3n {vdd} 86.2n {vdd} 86.3n 0)
rgate gate_source gate 50

* RECEIVER UNDER TEST
xreceiver ref_main gate ck ckg refok vreg_main vdd_main 0 refrx
xdivider ck div vdd_divider 0 tspcdiv2
xline ckg vreg 0 line_input
cwire_ck ck 0 15f
cwire_ckg ckg 0 10f
cwire_refok refok 0 15f
ctree div 0 60f

* COPIES AT THE ENDS OF THE VREG RANGE
* Same reference and gate, each with its line input on its own vreg; 5 fF stands for the divider's input.
rref_low ref_source ref_low 50
rgate_low gate_source gate_low 50
xreceiver_low ref_low gate_low ck_low ckg_low unused_refok_low vreg_low vdd_copies 0 refrx
xline_low ckg_low vreg_low 0 line_input
cwire_ck_low ck_low 0 20f
cwire_ckg_low ckg_low 0 10f
cwire_refok_low unused_refok_low 0 15f

rref_high ref_source ref_high 50
rgate_high gate_source gate_high 50
xreceiver_high ref_high gate_high ck_high ckg_high unused_refok_high vreg_high vdd_copies 0 refrx
xline_high ckg_high vreg_high 0 line_input
cwire_ck_high ck_high 0 20f
cwire_ckg_high ckg_high 0 10f
cwire_refok_high unused_refok_high 0 15f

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
let swing = v(vreg_main)[0]
let level = swing / 2

* DELAYS AND DUTY AT 166.7 MHZ
* ckg swings to vreg, so it is read at vreg/2, where the line's first stage switches.
meas tran ck_delay trig v(ref_main) val=$&half fall=1 td=50n targ v(ck) val=$&half fall=1 td=50n
meas tran ckg_delay trig v(ref_main) val=$&half fall=1 td=50n targ v(ckg) val=$&level fall=1 td=50n
meas tran ckg_width trig v(ckg) val=$&level rise=1 td=43n targ v(ckg) val=$&level fall=1 td=45n
meas tran ckg_period trig v(ckg) val=$&level rise=1 td=43n targ v(ckg) val=$&level rise=2 td=43n
let ck_delay_ps = ck_delay * 1e12
let ckg_delay_ps = ckg_delay * 1e12
let duty_pct = 100 * ckg_width / ckg_period
echo "ck_delay_ps = $&ck_delay_ps"
echo "ckg_delay_ps = $&ckg_delay_ps"
echo "duty_pct = $&duty_pct"

* RUNT PULSES ON THE GATED CLOCK
* A gated pulse is never wider than a ck pulse, so the area that all pulses lack against full ones bounds the shortest.
let points = length(time)
let last = points - 1
let before = points - 2
let ckg_high_state = v(ckg) gt level
let ckg_rises = ckg_high_state[1,last] * (1 - ckg_high_state[0,before])
let ckg_pulses = mean(ckg_rises) * length(ckg_rises)
meas tran ckg_area integ v(ckg) from=0 to=150n
meas tran pulse_area integ v(ckg) from=43n to=49n
let ckg_shortest = ckg_width - (ckg_pulses * pulse_area - ckg_area) / swing
let ckg_shortest_ps = ckg_shortest * 1e12
echo "ckg_pulses = $&ckg_pulses"
echo "ckg_shortest_ps = $&ckg_shortest_ps"

* The same at the low and the high end of the vreg range.
let swing_low = v(vreg_low)[0]
let level_low = swing_low / 2
meas tran ckg_delay_low trig v(ref_low) val=$&half fall=1 td=50n targ v(ckg_low) val=$&level_low fall=1 td=50n
meas tran ckg_width_low trig v(ckg_low) val=$&level_low rise=1 td=43n targ v(ckg_low) val=$&level_low fall=1 td=45n
let high_state = v(ckg_low) gt level_low
let rises = high_state[1,last] * (1 - high_state[0,before])
let ckg_pulses_low = mean(rises) * length(rises)
meas tran ckg_area_low integ v(ckg_low) from=0 to=150n
meas tran pulse_area_low integ v(ckg_low) from=43n to=49n
let ckg_shortest_low = ckg_width_low - (ckg_pulses_low * pulse_area_low - ckg_area_low) / swing_low
let ckg_delay_low_ps = ckg_delay_low * 1e12
let ckg_shortest_low_ps = ckg_shortest_low * 1e12
echo "ckg_delay_low_ps = $&ckg_delay_low_ps"
echo "ckg_pulses_low = $&ckg_pulses_low"
echo "ckg_shortest_low_ps = $&ckg_shortest_low_ps"

let swing_high = v(vreg_high)[0]
let level_high = swing_high / 2
meas tran ckg_delay_high trig v(ref_high) val=$&half fall=1 td=50n targ v(ckg_high) val=$&level_high fall=1 td=50n
meas tran ckg_width_high trig v(ckg_high) val=$&level_high rise=1 td=43n targ v(ckg_high) val=$&level_high fall=1 td=45n
let high_state = v(ckg_high) gt level_high
let rises = high_state[1,last] * (1 - high_state[0,before])
let ckg_pulses_high = mean(rises) * length(rises)
meas tran ckg_area_high integ v(ckg_high) from=0 to=150n
meas tran pulse_area_high integ v(ckg_high) from=43n to=49n
let ckg_shortest_high = ckg_width_high - (ckg_pulses_high * pulse_area_high - ckg_area_high) / swing_high
let ckg_delay_high_ps = ckg_delay_high * 1e12
let ckg_shortest_high_ps = ckg_shortest_high * 1e12
echo "ckg_delay_high_ps = $&ckg_delay_high_ps"
echo "ckg_pulses_high = $&ckg_pulses_high"
echo "ckg_shortest_high_ps = $&ckg_shortest_high_ps"

* A gate change that meets a sampling edge may pass one cycle earlier in one copy than in another,
* so the copies can differ by a pulse.
let gate_runt = (ckg_shortest lt 2.9e-9) + (ckg_shortest_low lt 2.9e-9) + (ckg_shortest_high lt 2.9e-9)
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
* The receiver draws from vdda and from its own vreg source, which also charges the line's input.
meas tran receiver_current avg i(vmain) from=32.1n to=56.1n
meas tran quiet_current avg i(vquiet) from=32.1n to=56.1n
meas tran divider_current avg i(vdivider) from=32.1n to=56.1n
let vdda_power_uw = -1e6 * supply * receiver_current
let vreg_power_uw = -1e6 * swing * quiet_current
let power_uw = vdda_power_uw + vreg_power_uw
let divider_power_uw = -1e6 * supply * divider_current
echo "vdda_power_uw = $&vdda_power_uw"
echo "vreg_power_uw = $&vreg_power_uw"
echo "power_uw = $&power_uw"
echo "divider_power_uw = $&divider_power_uw"
.endc
.end
