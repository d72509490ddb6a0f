# RETSA architecture

RETSA locks a twelve-stage inverter line on a regulated supply to one reference period, so that adjacent taps are T/12 apart (500 ps at 166.7 MHz). The PFD compares tap0 with tap12, both through identical level shifters, on the falling edge, which is the edge that turns a finger's sampling switch off. Each tap k (1 to 12) reaches finger k through its own level shifter and an output buffer with a 6-bit trim. The skew detector measures each adjacent falling-edge interval at the finger pins against the mean interval, and the logic sets the trims from its decisions. Everything before tap0 (receiver, gate, two input dummy stages) lies outside the locked span and moves every phase alike.

## Blocks and ports

Each block is one subcircuit in `circuits/`; `circuits/retsa.sp` connects them. Supplies are `vdda` and `vssa`. Figures in the last column are schematic measurements at tt unless a corner is named, from the bench given.

| Block | Subcircuit and ports | As built |
|---|---|---|
| Reference receiver | `refrx ref_in gate ck ckg refok vreg vdda vssa` | Self-biased inverter with a 370 kΩ xhigh_po feedback resistor, inverter chain, `gate` retimed on the falling clock edge into a NAND. `refok` is a retriggered one-shot on a 0.15 pF MIM that falls 23 ns after the last edge (17 to 32 ns over the corners). 95 uW at 166.7 MHz (`refrx`). |
| Divider | `tspcdiv2 ck out vdda vssa` | Nine-transistor TSPC flop with its output fed back, no reset, buffered for about 60 fF (`refrx`, 125 and 200 MHz at every corner). |
| PFD | `pfd t0 t12 start up upb dn dnb early lockok vdda vssa` | Precharged flip-flops set by the falling input edges, each reset by its own NMOS stack from both outputs; reset time 166 ps at tt, 215 ps at ss. The first t0 edge after `start` is ignored and `early` latches the first pair. `lockok` samples whether the first output's set plus an inverter delay (about 60 to 90 ps) was passed by the second output (`pfd`). |
| Charge pump | `chargepump up upb dn dnb en preset refok icp0 icp1 icp2 ibias vtop vbot vctrl vdda vssa` | Cascoded sources of (4 + code) x 12.5 uA, lvt steering switches, two-stage unity-gain amplifier on the dump node, a unity-gain buffer of `vtop` for the preset, comparator-switched clamp source at `vbot`, half-size dummies on both steering switches. Up and down match within 0.16 % over each corner's own `vbot` to `vtop` at codes 0 to 3, and the preset settles within 1 mV of `vtop` in 11.3 to 12.3 ns from `vbot` (`pump`). |
| Loop filter | `loopfilter vctrl vssa` | Eight 25 x 25 um cap_mim_m3_1, 10.1 pF (four, 5.06 pF, until the model put the bandwidth above 8 MHz at every pump code). |
| Regulator | `regulator vctrl vreg en wake band0 band1 band2 ibias vdda vssa` | Shunt regulator: a cascoded lvt PMOS source from `vdda` set by the band (a base and three legs switched in their drains, all on one MIM-filtered gate), an lvt NMOS shunt driven by an error amplifier that runs from `vreg`, xhigh_po divider for a gain of 1.25, about 160 pF of MOS decoupling, and a start-up path on `wake` (`reg`, `startup`). The legs carry the widened line's current at ff, `vtop` and 200 MHz (regulator notes). |
| Bias | `bias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda vssa` | Beta multiplier with a 2.65 um xhigh_po resistor and start-up, cascoded NMOS sinks of 10 uA (120 uA for the twelve buffers), `vtop` and `vbot` from a 30-tap xhigh_po string on `vdda`. Starts in 13 ns at tt and 21 ns at ss (`bias`). |
| Delay line | `delayline in band0 band1 band2 wake tap0 ... tap12 vreg vdda vssa` | Sixteen `delaystage` cells (two dummies each side), each two equal lvt inverters (N 4.4/0.30, P 8/0.35, twice the first cut, because every node now carries a shifter input stage of the line inverter's size). Every inverter output carries three binary band loads (lvt gate capacitors of W 2.3 um, L 1 um a unit, behind transmission gates) and one shifter input stage, a used shifter on the taps and `levelshift_input` elsewhere. The band lines are rebuilt by inverters on a quiet rail filtered from `vdda` (1 MΩ, 8 pF, bypassed while `wake` is high), which also holds the band switches' wells. |
| Level shifter | `levelshift in out vreg vdda vssa`, `levelshift_input in vreg vssa`, `tapshifters tap0 ... tap12 t0 ls1 ... ls11 t12 vreg vdda vssa` | An input inverter of the line inverter's size on `vreg` (trip-point sigma about 5.7 mV from the kit's mismatch figures), a second inverter, a cross-coupled stage with lvt pull-downs to `vdda` and an output inverter. About 360, 450 and 270 ps from tap to output at tt, ss and ff (`loop` fit deck, delay line notes). `tapshifters` holds the thirteen used shifters, each driving one buffer input and one PFD input (the PFD itself on `t0` and `t12`, a copy of its input elsewhere), so every phase path is a copy of the others. Unused nodes carry `levelshift_input`, the input stage alone with its loads. |
| Output buffer | `outbuf in trim0 ... trim5 ibias out vdda vssa` | Current-limited inverter (about 380 uA each way, mirrored from `ibias`) with 63 unit pfet capacitors on its output node in binary groups, each unit driven by its own trim driver, then a three-inverter chain into the finger. Step 2.03 ps at tt, 1.71 ps at ff, 2.46 ps at ss (`trim`). |
| Skew detector | `skewdet ph1 ... ph12 msel0 ... msel3 rsel0 ... rsel3 zero run rst ibias intp intn vdda vssa` | Written by hand. Static pair selects from the logic, predecoded; each pair forms its falling-edge interval in a NOR gate and pulls one wired line low through one device. `run` is retimed at the start of the measured pulse and the window closes at its end, the falling edge of phase k+1, and the sign toggle is cleared at every window so that the reference pair charges first. About 62 to 86 mV a pulse from ss to ff on a differential integrator with saturated steering; `rst` clears every clocked node, so the idle detector holds no state. 403 transistors (skewdet notes). |
| Comparator | `strongarm clk inp inn os0 ... os5 outp outn vdda vssa` | StrongARM latch with lvt input pair and an SR latch behind it, and a 6-bit offset trim from binary copies of a unit current, code 32 balanced; with mismatch a carry can step by several codes' worth (skewdet notes). |

## Loop

The line gain s = |d ln(delay)/d vreg| at the lock window is 1.6 to 2.3 /V per band (`line`), higher than the 1 to 1.5 /V first estimated. With the 5 pF filter even pump code 0 left the loop at 8.3 MHz at tt and 13.4 MHz at ff at 125 MHz (`model`). With the 10 pF filter and the code table 3, 2, 2, 2, 2, 2, 1, 0 for bands 0 to 7 the model gives 3.6 to 6.3 MHz at every point of the three corners but one: at ff and 200 MHz the regulator's source runs out and the bandwidth falls to 0.8 MHz. The loop gain per reference cycle at 166.7 MHz is 0.15 to 0.17 (`loop`, model decks at the lock point). At tt, 166.7 MHz falls in band 4 by the band rule; the loop bench presets band 3.

## Start-up, band search and lock

The sequence of the plan holds, with one rule added by the second review: the sequencer raises `start` while `gate` is low and the line is empty, and only then opens `gate`, both for each trial of the band search and before acquisition. The transistor loop bench follows this order.

## Rules for the parts not built yet

The second review left rules for the logic, the model and the skew bench, which come in later work. They are listed in `signoff/pending` until their parts exist.

- The sequencer raises `start` while `gate` is low and the line is empty, then opens `gate`, for every trial of the band search and before acquisition.
- If band b* - 1 has not locked within a set acquisition time, the filter is preset and the loop acquires in band b*. The lock-time sweep includes periods just below each band-choice boundary.
- Balancing sweeps move only even phases in one sweep and only odd phases in the next, measuring afresh each time, and the stop rule compares codes four sweeps apart, with the sweep limit raised to suit.
- Blocked requests are counted per phase, the count is cleared only when that phase leaves its rail, and `cal_fail` is set at two. The logic bench rails phase 2 and phase 12 at both ends.
- The skew bench sets the total delay to T plus and minus the static phase error, including the mismatch offsets of the PFD, pump and level shifters, and reports the worse fallback interval.
