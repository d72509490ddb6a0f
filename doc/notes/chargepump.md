# Charge pump and loop filter

The pump steers two cascoded sources. The up source (pfet_01v8, 80 units of W 2 um, L 1 um, under a cascode of 80 units of W 2 um, L 0.5 um) and the down source (nfet_01v8, 80 units of W 1 um, L 1 um, under a cascode of 80 units of W 1 um, L 0.5 um) each run all the time. A pair of switches sends each current either to `vctrl` or to the dump node (pfet_01v8_lvt W 10 um, L 0.35 um for up; nfet_01v8_lvt W 4 um, L 0.15 um for down). A two-stage amplifier in unity gain holds the dump node at `vctrl`, so the sources keep their drain voltage when the switches move. Its output stage sinks 1.1 Icp, so it can absorb the whole up current while down is on, and a 0.45 pF MIM capacitor on the dump node carries it through short pulses.

`ibias` (10 uA from the bias block) enters a wide-swing cascoded PMOS diode. Coded PMOS legs (4, 1, 2 and 4 units of 1.25 uA, the last three behind NMOS switches on `icp0` to `icp2`) set the reference of the NMOS mirror, and an NMOS leg of that mirror sets the reference of the PMOS mirror for the up source. Icp is therefore (4 + code) x 12.5 uA for both directions. Every mirror has the same wide-swing cascode, so each source sees the drain voltage of its reference. The cascode gates come from plain mirrors of `ibias`.

Each side's switch gates come from a NAND of its PFD output with the internal enable. On the up side the NAND output (`gu`) drives the vctrl switch and an inverter drives the dump switch; on the down side an inverter after the NAND drives the vctrl switch (`gd`) and a second one the dump switch. The internal enable is `en` with `preset` low and `refok` high, so the pump steers both currents to the dump whenever `vctrl` is being pulled to `vtop`. The clamp compares `vctrl` with `vbot` (nfet_01v8_lvt pair, 20 uA tail) and, while `vctrl` is below, switches a 1.5 Icp PMOS source into `vctrl`.

The loop filter is eight sky130_fd_pr__cap_mim_m3_1 of 25 um by 25 um, 10.1 pF at nominal. It was four (5.06 pF) until the loop model showed the bandwidth above 8 MHz at every pump code (model notes, Pump code table).

| Port | Direction | Use |
|---|---|---|
| `up`, `upb`, `dn`, `dnb` | input | PFD outputs and complements, 0 to `vdda` |
| `en` | input | high to pump, low steers both currents to the dump |
| `preset`, `refok` | input | preset high or `refok` low pulls `vctrl` to `vtop` |
| `icp0` to `icp2` | input | Icp code, static |
| `ibias` | input | 10 uA sunk by the bias block |
| `vtop`, `vbot` | input | preset level and clamp level |
| `vctrl` | output | control voltage, on the loop filter |

## Switch timing and static error

At lock the loop holds the phase error at which the pump's net charge over a cycle vanishes, so any difference between the up and down pulses as the switches see them is static phase error, one for one in time. The switches turn on and off at very different points of their gate swings: the up switch (pfet_01v8_lvt) conducts once `gu` has fallen to about a third of the supply, the down switch once `gd` has risen to about three quarters. A slow gate edge therefore shortens its pulse, and the up switch's gate carries about six times the down switch's gate area.

- Both NANDs are 4.5 um devices, three times the first cut, so `gu` switches about as fast as `gd` although it carries the large up switch. Both NANDs are the same size, so `up` and `dn` see the same load.
- The pull-up of the `gd` inverter (W 1.85 um) centres what is left. It is a sensitive knob: 30 to 50 ps of static error per um (pfdcp bench, below), so the static error will follow the P to N strength ratio of the kit's corners and its mismatch.
- Each vctrl switch has a half-size dummy with source and drain on `vctrl`, gated by the dump switch's gate, which takes back the channel charge that the switch leaves on `vctrl` when it opens.

## Preset buffer

`vtop` is tap 18 of the bias block's 30-unit string, with a Thevenin resistance of 110 to 142 kOhm, so it cannot charge the 10 pF filter itself. While `pull` is high (`preset` high or `refok` low) a one-stage amplifier in unity gain drives `vctrl` to `vtop`, and the filter is its dominant pole. When off it draws only its 10 uA bias leg, and while it presets it draws about 0.46 mA.

- The input pair is nfet_01v8 (W 5 um, L 0.15 um) in the ratio 1:8, with the small side on `vtop` and the large side on `vctrl` through a sense switch. The 0.45 mA tail therefore gives the large side 4 to 5.6 mS, while `vtop` carries only about 4 fF of gate and takes little charge when the tail switches on.
- nfet_01v8_lvt cascodes hold both pair drains at one level (gates on `vtop` and on the sensed `vctrl`). The pfet_01v8_lvt mirror (W 8 um, L 0.5 um, 1:8) is sized so that its diode sits near `vtop`, the level of the output.
- The output reaches `vctrl` through a transmission gate (nfet W 8 um, pfet W 16 um), and the feedback is taken from `vctrl` through a second gate (nfet W 4 um, pfet W 8 um), so the first gate's drop lies inside the loop. The sense gate was 1 um wide at first, which put a pole near the crossover and an overshoot of 31 mV (Preset path).
- When `pull` falls both gates open at once, the tail stops one inverter later and `wo` is then held low. The buffer's own turn-off therefore never reaches `vctrl`, and the complementary output gate leaves less than 0.11 mV there.
- One of the eight cascode units on the large side takes its gate from the mirror's diode node, which cancels most of the offset at ff (Preset path).
- `vtop` and `vbot` are decoupled by MIM capacitors across the bias string's sections in the string's own ratio, so the pair's kick at turn-on no longer moves `vtop` (Preset path). The small nfet from `vtop` to `pull` that returned part of that charge was removed.

The transmission gate from `vctrl` to `vtop` is gone. Beside the buffer it would carry any offset of `vctrl` back into `vtop` through 1 kOhm, and the two would walk away together.

## Results

### Preset

Deck `benches/preset.sp` (commit 81d03c0, pump of 8c2c2e8), schematic, code 2, with `vtop` and `vbot` from the bias block. The deck takes the corner's model header and the bias, pump and filter cells ahead of it, as a plain signoff deck does, and is not in `signoff/retsa.toml`. A time is the last moment of the preset at which `vctrl` lies more than 1 mV from `vtop`. From 0 V it is counted from the rise of `en`, with `preset` already high and the bias starting.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `vtop`, `vbot`, V | 1.0761, 0.8371 | 1.0220, 0.7952 | 1.1300, 0.8789 |
| Preset from `vbot`, ns (20 at most) | 14.7 | 10.8 | never within 1 mV |
| Preset from 0 V after `en`, ns | 70.9 | 86.6 | never within 1 mV |
| `vctrl` - `vtop` at the end of the preset, mV | -0.10 | -0.59 | +1.14 |
| Step on `vctrl` at release, mV | -0.04 | +0.05 | -0.11 |

At ff the buffer's offset alone keeps `vctrl` outside 1 mV. In a scratch copy of the deck with the same circuits, `vctrl` stays within 1.5 mV of `vtop` from 12.0 ns after the preset from `vbot`, and within 1 mV of its own final level from 20.3 ns (58.6 ns from 0 V). This is a miss, described under the failures below.

### Pump

Bench `cp`, schematic, code 4 unless stated, pump of commit 8c2c2e8. The buffer is off in every part of this bench but the preset, whose `vtop` is an ideal 1.08 V behind 2 kOhm at every corner. At ss and ff that level is 58 mV above and 50 mV below the corner's own `vtop`, and the buffer then settles 2.1 mV below and 2.9 mV above it. The tt column of the previous pump (commit 66187f7) comes from the same deck run from a scratch folder. The older table of these notes was made with the 5 pF filter and is replaced.

| Figure | tt, previous pump | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| Icp up at 0.96 V, uA | 99.98 | 99.98 | 100.01 | 99.98 |
| Icp down at 0.96 V, uA | 100.07 | 100.06 | 100.05 | 100.09 |
| Icp up, code 0 and code 7, uA | 50.01, 137.41 | 50.01, 137.41 | 50.03, 137.46 | 50.01, 137.40 |
| Worst mismatch over 0.84 to 1.08 V, % | 0.11 | 0.11 | 0.07 | 0.16 |
| Span within 1 %, V | 0.39 to 1.47 | 0.39 to 1.47 | 0.40 to 1.31 | 0.39 to 1.60 (end of sweep) |
| Net charge of a 200 ps up and down pair, fC | 1.27 | 1.26 | 0.30 | 1.52 |
| `vctrl` 100 to 120 ns after preset from 0.90 V, V | 1.0633 | 1.0799 | 1.0779 | 1.0829 |
| Clamp mean, lowest, ripple (vbot 0.84 V), V | 0.847, 0.834, 0.020 | 0.847, 0.834, 0.020 | 0.847, 0.833, 0.021 | 0.847, 0.835, 0.018 |

The pump of commit e1314ca (wider switch NANDs, `gd` pull-up at 2 um, dummies) leaves the source, matching and clamp figures of bench `cp` as they were at tt (schematic, run of that pump): Icp up and down 99.98 and 100.06 uA at 0.96 V, worst mismatch 0.11 % over 0.84 to 1.08 V, within 1 % from 0.39 to 1.47 V, clamp mean 0.847 V with 0.020 V of ripple, preset 1.0799 V. The net charge of a 200 ps up and down pair fell from 1.26 to 0.63 fC. The run took 540 s. With the pump of commit 4f2c1d6 (pull-up at 1.85 um) the bench at ss and ff reads as before but for that charge:

| Bench `cp`, commit 4f2c1d6, schematic | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|
| Icp up and down at 0.96 V, uA | 100.01, 100.05 | 99.98, 100.09 |
| Worst mismatch over 0.84 to 1.08 V, % | 0.07 | 0.16 |
| Span within 1 %, V | 0.40 to 1.31 | 0.39 to 1.60 (end of sweep) |
| Net charge of a 200 ps up and down pair, fC | 1.77 | 0.71 |
| Clamp mean, lowest, ripple, V | 0.847, 0.833, 0.021 | 0.847, 0.835, 0.018 |
| Wall time, s | 585 | 630 |

That pair is driven by ideal pulses straight into the pump, without the PFD or its wire load, so it no longer says much about the static error, which bench `pfdcp` reads.

### PFD and pump together

Bench `pfdcp` (row `pump_offset`, at most 10 ps) holds the PFD, pump, filter, bias block and regulator, with each of t0 and t12 coming from two line stages on `vreg` and a level shifter, loaded by an output buffer as in the IP. It runs each corner at the loop's preset band, pump code and lock level. The sources are 50 ohm with 200 ps edges. After three cycles to settle, the filter current is integrated over six cycles at zero error, and then over four cycles in which a second pulse in series with the t12 source holds t12's falling edge 250 ps late. The charge per cycle at zero error, divided by its change per second of error and negated, is the static phase error that PFD and pump ask of the loop, positive when t12 is late as in the loop bench. The change is the pump's current as the loop sees it (`pump_ua`), about 1.2 times the DC current of the code.

The first form of the bench drove the PFD with ideal 80 ps pulses, had no load on `up`, `upb`, `dn` and `dnb`, took bias, `vtop` and `vbot` from ideal sources and divided the change of `vctrl` by 5.06 pF and 100 uA, while the filter is 10.1 pF and the loop runs code 2 (75 uA) at tt and ss and code 1 at ff. Its figures were therefore about 0.38 of what they should have been, and its missing wire loads hid most of the offset (below).

| Bench and pump | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| First bench, pump of 8c2c2e8 (printed figure) | 1.65 | 0.87 | 2.80 |
| This bench, pump of 398d9eb (scratch, same deck as 7f317fb at a 25 ps step) | 10.3 | 23.9 | -2.2 |
| This bench, pump of e1314ca (scratch, as above) | 4.6 | 5.1 | 2.3 |
| Loop settling run, pump of 398d9eb (datasheet) | 7.1 | 18.6 | 0.9 |
| Loop settling run, pump of e1314ca (scratch, before the merge of the widened line) | 4.2 | 4.7 | 1.4 |

Figures are static phase error in ps, schematic. The loop rows are `settle_error_ps` of the settling run of bench `loop`, run in a scratch folder through the bench's own fit and settling functions with its deck unchanged.

With the widened line and the new shifters merged (commit fd315c2), the loop locks at 0.911, 0.882 and 0.963 V at tt, ss and ff, and the bench follows those levels. The same pump then read 8.4, 7.6 and 5.0 ps, and the loop's settling run at ss 7.0 ps, so the `gd` pull-up was brought back to 1.85 um (commit 4f2c1d6):

| Bench `pfdcp`, commit 4f2c1d6, schematic | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `offset_signed_ps` (row `pump_offset`, magnitude at most 10) | 4.54 | 3.38 | -0.27 |
| `charge_zero_fc`, charge a cycle at zero error (fC) | -0.377 | -0.325 | 0.018 |
| `pump_ua`, pump current as the loop sees it (uA) | 83.0 | 96.0 | 67.3 |
| CPU (s) | 94 | 57 | 82 |

The loop's settling run on the merged tree with this pump (scratch runs through the bench's own fit and settling functions, commit 4f2c1d6, schematic) locks at ss with 3.3 ps of static error. At tt and ff it does not lock: `vreg` falls while `vctrl` climbs (1.132 to 1.115 V while `vctrl` rises to 0.98 V at tt, `vctrl` at 1.46 V at ff after 64 cycles), which is the regulator's dropout under the widened line's current described in the delay line notes, not the pump. With the regulator replaced in a scratch copy by an ideal gain of 1.25 from `vctrl` to `vreg`, the run locks at tt with 3.0 ps and at ff with 0.1 ps.

At the crossing corners (`scripts/crossings.py --benches pfd,pfdcp`, commit 4f2c1d6) the bench reads 1.54 ps at ss_n40C_1v71, 1.12 ps at ff_125C_1v71, 8.56 ps at ss_125C_1v71_rclow and 3.24 ps at ff_n40C_1v89_rchigh. The ss_125C_1v71_rclow figure lies near the 10 ps limit, and its cause was not examined. At ff_125C_1v71 the first bench printed 12.1 ps (commit 1fb0e64), about 32 ps with the right conversion. At ss_n40C_1v71 the run took 650 s, with ten times the Newton iterations of the other corners.

### Start-up

Bench `startup`, schematic, with this branch merged with the start-up branch (commit 6bac812, wait of 96 cycles, 0.96 us at 200 MHz) and then with the regulator branch as well (d4bc3ad for ss, 1b25a40 for tt and ff, which differ in comments only). The pump is electrically that of 8c2c2e8 in every run. `vctrl_error_mv` was 733 to 794 mV before the buffer (start-up notes).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `vctrl_error_mv`, 6bac812 | 0.018 | 0.012 | 0.034 |
| `vreg_error_mv` (row `startup_vreg`, at most 2), 6bac812 | 0.57 | 2.38 | 0.26 |
| `vctrl_error_mv`, with the regulator branch | 0.018 | 0.0074 | 0.034 |
| `vreg_error_mv`, with the regulator branch | 0.57 | 0.31 | 0.83 |
| `band_rail_error_pct`, with the regulator branch | 0.0046 | 0.083 | 0.0087 |
| `vreg_settle_us`, with the regulator branch | 0.25 | 0.29 | 0.24 |

`vctrl` is within 0.04 mV of its operating point when the wait ends at every corner, and with the regulator branch merged every start-up row is met.

### Preset level with mismatch

The small side of the pair is 0.75 um2, so its threshold sets the preset level's spread. Eight seeds of the kit's mismatch gave `vctrl` - `vtop` of -7.0, -6.5, +11.4, +1.3, +8.5, -6.6, -0.5 and +1.8 mV (scratch operating point, tt, schematic), about 6.5 mV rms. The loop removes this once it runs, but the band search decides `early` at the preset level, where 6.5 mV is roughly 85 ps of line delay. A larger small side would put more gate and more charge on `vtop`, so this needs either a stiffer `vtop` or a trimmed or auto-zeroed buffer, and it is open.

## Failures met

### Cascode gate too low

The first cascode-gate diode (pfet W 0.5 um, L 4 um at 2.5 uA) put the cascode gate at 0.14 V, which left the up source with 0.53 V and its cascode with 0.12 V, at the edge of triode, at `vctrl` 0.96 V (scratch operating point, tt, schematic). With L 1.5 um the source has 0.31 V and the cascode 0.43 V, and up and down match within 1 % from 0.39 to 1.47 V at tt.

### Switch drop with standard-threshold devices

With pfet_01v8 switches (W 8 um, L 0.15 um) the threshold under body effect was 0.84 to 0.89 V and the up switch dropped 0.19 V at 100 uA; the nfet_01v8 down switch dropped the same (scratch operating point, tt, schematic). That drop comes out of the 0.63 V that the up side has at ss with `vctrl` at 1.08 V. The switches are now lvt devices and drop about 0.1 V.

### Clamp in the current sweep

The first current sweep held `vctrl` with the clamp level at 0.84 V, and at 0.84 V the clamp added its 150 uA to the up current, so the worst mismatch read 304 % (bench `cp`, tt, schematic). The sweep now sets the clamp level to 0.4 V; the clamp has its own transient.

### Clamp ripple

The clamp is a comparator and a switched source, so it holds `vbot` by a limit cycle whose size is set by the comparator delay. With a 10 uA tail and L 0.5 um devices `vctrl` fell to 0.796 V before the clamp caught it and then swung 71 mV (bench `cp`, tt, schematic). With a 20 uA tail and L 0.25 um devices it falls to 0.824 V and swings 37 mV. A linear clamp amplifier was not used because the 5 pF node and the amplifier pole leave almost no phase margin, and a soft clamp would leak into `vctrl` inside the window.

### Slow operating points

The bench first held seven pumps, three of them with a free `vctrl` during the sweep, and took 15 minutes of CPU at tt; every sweep point fell back to gmin stepping. The sweep now holds two pumps, the free nodes get 1 Gohm to 0.96 V, and the run takes 8 to 9.5 minutes. A single pump with `vctrl` held still needs gmin stepping at each point when the clamp and the dump amplifier are both present, which is not yet understood.

### Overflow in the nulling resistor

At ff_n40C_1v89 one sweep point of bench `cp` went into gmin stepping, and a Newton step overflowed the body expression of the res_xhigh_po nulling resistor of the dump amplifier (error, schematic). The point converged and every figure printed, but the run reported the error. The nulling resistor is now an nfet_01v8 in triode (W 2 um, L 1 um, gate at `vdda`, about 4 kohm).

### Offset of the first preset buffer

The first buffer was a symmetric one-stage amplifier (nfet pair W 40 um, L 0.25 um, pfet_01v8 mirror of 10 units of W 4 um, L 0.5 um, 0.8 mA tail). It held `vctrl` 12 mV below `vtop` (scratch preset deck, tt, schematic). The pfet_01v8 threshold is near 1 V, so the mirror's diode sat 1.2 V below `vdda` while its output sat 0.72 V below, and the short pair turned that difference into offset. The mirror is now pfet_01v8_lvt, sized so that its diode sits near `vtop`, and the pair has cascodes.

### `vtop` pulled by the pair

With the symmetric pair `vtop` fell by 310 mV when the tail switched on and came back through the string with about 4 ns, so `vctrl` did not reach 1 mV inside the preset (scratch preset deck, ss, schematic). The pair's gate takes its channel charge from `vtop`, and its source fell by 0.6 V from where it floated while off. The pair is now 1:8 with the small side on `vtop`, and a 1 um nfet on `pull` returns part of the charge. `vtop` still moves by a few tens of millivolts in the first 10 ns.

### Charge through the mirror at release

With the buffer's output wired straight to `vctrl`, the mirror's gate rose slowly after the tail stopped and the output kept sourcing, so `vctrl` rose 13 mV after the release (scratch preset deck, tt, schematic). The output and sense gates now open on the first edge and the tail stops one inverter later, which leaves -0.04 to -0.11 mV at release.

### Leak through the open output gate

While off, the output node floated up to `vdda`, and the open output gate's pfet leaked 4.8 nA into `vctrl` at ss, 125 C (scratch operating point), so `vctrl` crept 0.8 mV in the 250 ns after a release (scratch preset deck, ss, schematic). The output node is now held low while the buffer is off, and the leak is 84 pA.

### Threshold bins

The 1:4 variant first had its small side as one device of W 10 um against units of W 5 um, and the offset read 10 to 19 mV (scratch operating point, every corner). The kit's models set the threshold by width bins, so every ratio in the buffer is built from equal units.

### Offset at ff (missed)

The buffer settles 1.14 mV above `vtop` at ff (preset deck, ff, commit 81d03c0), so `vctrl` never comes within 1 mV. Its offset at ff is 1.2 to 1.3 mV above that at tt in every sizing tried, because the mirror diode's gate-source voltage does not follow `vdda` as `vdda` - `vtop` does (0.4 `vdda`). Three attempts, scratch preset deck and operating points, schematic:

- Mirror W 8.5 um instead of 8 um: offsets +0.17, -0.18 and +1.42 mV at tt, ss and ff, preset from `vbot` 14.9 ns at tt and 13.5 ns at ss.
- Tail of 55 units instead of 45: -0.77, -1.46 and +0.51 mV. With 50 units and the 8.5 um mirror: -0.31, -0.84 and +0.95 mV, but the preset from `vbot` took 17.9, 26.3 and 25.7 ns, because with the level so close to the limit the ringing decides.
- A wide-swing pfet_01v8_lvt cascode on the mirror, its gates on a diode of W 1 um, L 1 um: -0.17, -0.66 and +0.42 mV, but 21.1, 18.3 and 21.9 ns from `vbot`, because the cascode adds a pole and the step rings more.

Two other changes were tried for speed and dropped. A 1:4 pair doubled the gate on `vtop` and took 22.7 ns at tt. A bias string ten times lower in resistance (30 uA) made `vtop` stiff, but the buffer without the small nfet on `pull` then took 18.3 ns at tt and 22.7 ns at ss, so the string was left as it is. The committed sizing has the smallest worst offset among those that meet 20 ns at tt and ss, and the ff figure stays a miss.

### Static error at ss from the switch gates

The loop's settling run read 18.5 ps of static error at ss where the first PFD and pump bench read 0.87 ps (loop bench at commit 398d9eb, settling run in a scratch folder, schematic, 263 s). We swapped the stand-ins one at a time. In scratch copies of the loop's settling deck at ss:

| Settling run at ss, pump of 398d9eb | Static error (ps) |
|---|---|
| As in the bench | 18.5 |
| Ideal 10 uA into the pump's `ibias` instead of the bias block | 16.6 |
| No 10 fF wire load on `up`, `upb`, `dn` and `dnb` | 6.7 |
| Regulator replaced by an ideal gain of 1.25 from `vctrl` to `vreg` | 19.3, still settling (1.8 ps per 10 cycles), because the ideal gain moves the lock level |

The rest were swapped in scratch copies of the new `pfdcp` deck at ss (10 ps step, complete deck 24.3 ps). Each swap is on top of the one before it where marked.

| `pfdcp` at ss, pump of 398d9eb | Static error (ps) |
|---|---|
| Ideal 10 uA into `ibias` | 22.2 |
| and ideal `vtop` and `vbot` (1.08 and 0.84 V behind 10 kOhm) | 22.2 |
| and no regulator, `vreg` ideal at 1.144 V | 21.7 |
| and a 5 ps step instead of 10 ps | 22.3 |
| PFD driven straight from the 50 ohm sources (200 ps edges), shifters unloaded | 25.3 |
| Regulator on `vctrl` but `vreg` ideal | 24.2 |
| `vctrl` at 0.925 V instead of 0.915 V | 23.0 |

In the first bench's own deck the filter took -0.197 fC a cycle at ss, and -0.202 fC with 200 ps edges. With 10 fF on `up`, `upb`, `dn`, `dnb` and `vctrl`, as every loop deck has, it took -1.94 fC a cycle, about 21 ps. So about 12 ps of the 14 ps lay in the wire load on the PFD's outputs, and about 2 ps in the bias block's current, which runs 13 % above 10 uA at ss.

Cause: `gu` carries the up switch (W 10 um, L 0.35 um) and the dump switch's inverter from a 1.5 um NAND, while `gd` carries a switch of a sixth of that area. Once the NAND inputs slow down under their wire load, `gu`'s edges slow more than `gd`'s, and because the up switch conducts only in the lower third of `gu`'s swing, the up pulse is cut short and the loop must hold t12 late to make it up.

Attempts, in scratch copies of bench `pfdcp` at a 25 ps step (static error in ps at tt, ss and ff, schematic):

- Half-size dummies alone: not run at tt, 26.2 and 0.4. The dummies take back the switches' channel charge, but the pulse widths decide.
- Dummies and `gu` buffered by two inverters (W 2 and 1 um, then 8 and 4 um) after the NAND: not run at tt, -40.9 and -15.2. The `gd` pull-up of 1.4 um had been chosen to make up for the slow `gu`, so now the down pulse was short.
- Dummies and both NANDs at 4.5 um: -25.7, -25.4 and -31.5. The three corners moved together, so the `gd` pull-up could centre them.
- As the last, with the `gd` pull-up at 2 um: 4.6, 5.1 and 2.3 (at 3 um: not run at tt, 27.2 and 18.6). This is the committed pump (commit e1314ca), and the loop's settling runs read 4.2, 4.7 and 1.4 ps with it.
- With the widened line and the new shifters merged, the same pump read 8.4, 7.6 and 5.0 (bench `pfdcp`, commit 335a735). The pull-up at 1.8 um read 1.5, 1.6 and -5.7, at 1.6 um not run at tt, -7.9 at ss (scratch copies on the merged tree). At 1.85 um (commit 4f2c1d6) the bench reads 4.54, 3.38 and -0.27, and the loop's settling run at ss 3.3 ps (scratch run through the bench's functions, merged tree).

## Pump bench

Bench `pump` (`benches/pump.sp`) holds the bias block, the pump and the filter, and reads matching, preset and clamp at every corner in about a minute. `vtop`, `vbot` and `ibias` come from the bias block, whose other outputs feed diodes of their real loads. Every pump input (`up`, `upb`, `dn`, `dnb`, `preset`) comes from a 50 ps source through two inverters of the PFD's output size, and `en`, `refok` and the code pins sit on 1 kOhm to their levels.

- Matching: `vctrl` is held through 1 mOhm at nine levels from the corner's own `vbot` to its `vtop`, at codes 0 to 3, with up on, with down on and with both off (`.dc` sweeps). Up and down are each taken against the idle current, which carries the leaks and, at the lowest level, the clamp, which is on there and sources 1.5 Icp into the held node. With the idle current taken off, the lowest level reads the same mismatch as its neighbours. Codes 0 to 3 are the whole code table and hold the loop bench's codes (2 at tt and ss, 1 at ff).
- Preset: the hold is let go, `vctrl` starts at the corner's own `vbot` (an initial condition from the operating point), and `preset` rises at 0.1 ns for 40 ns. The time runs from the rise of `preset` to the last moment at which `vctrl` lies more than 1 mV from the level that `vtop` held before the preset. A preset that never comes within 1 mV reads the whole 40 ns.
- Clamp: from 43 ns down is held on at code 3, the largest code of the table and the largest ripple, and `vctrl` falls from `vtop` onto the clamp. The figure is the largest distance of `vctrl` from `vbot`, either side, from its first fall through `vbot` to 125 ns, so the first undershoot counts.

| Row | Figure | Limit | Reason |
|---|---|---|---|
| `pump_matching` | `pump.matching_pct` | at most 1 % | the control range is where the currents match within 1 % |
| `pump_preset` | `pump.preset_ns` | at most 20 ns | a band-search trial presets for four cycles (design review R3-2) |
| `pump_clamp` | `pump.clamp_error_mv` | at most 20 mV | see below |

The clamp tolerance follows from the line. 20 mV below `vbot` lengthens a band's longest delay by about 6 % (the line's relative sensitivity is at most 2.2 /V of `vreg` in the model notes, so 2.75 /V of `vctrl`), so the widest band ratio, 1.72 at ff, stays near 1.8 and no band reaches twice a delay that it can also reach. 20 mV above `vbot` takes less than a tenth of the control range from the bottom, against band overlaps of 30 % or more.

### Results

Bench `pump`, `signoff sim signoff/retsa.toml pump --corner C`, commit 5227f63, schematic. CPU is that of the whole `signoff sim` run, single-threaded.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `vbot`, `vtop`, V | 0.8375, 1.0767 | 0.7956, 1.0228 | 0.8793, 1.1305 |
| `matching_pct`, codes 0 to 3 (at most 1) | 0.100 | 0.061 | 0.147 |
| `matching_loop_pct`, at the loop's code | 0.089 (code 2) | 0.052 (code 2) | 0.117 (code 1) |
| Icp at mid-range, code 0, loop's code, code 3, uA | 50.5, 75.7, 88.3 | 56.6, 84.8, 98.9 | 49.9, 62.3, 87.3 |
| `preset_ns` (at most 20) | 21.15 | 16.56 | never within 1 mV (39.93) |
| `preset_tracking_ns`, against `vtop` as it moves | 14.90 | 12.71 | never within 1 mV (39.93) |
| `preset_level_mv`, `vctrl` - `vtop` at the end of the preset | -0.09 | -0.59 | +1.20 |
| `vtop_kick_mv`, largest move of `vtop` during the preset | 84.1 | 121.8 | 98.9 |
| `clamp_error_mv` (at most 20) | 13.6 | 15.3 | 13.1 |
| `clamp_low_mv`, `clamp_high_mv` | 4.7, 13.6 | 6.4, 15.3 | 3.5, 13.1 |
| `clamp_mean_mv`, `vctrl` - `vbot` over 85 to 125 ns | 6.3 | 6.6 | 6.1 |
| CPU, s | 68 | 60 | 76 |

Matching and clamp rows are met at every corner. The preset row is missed at tt and at ff. The bench's own copy at reltol 1e-5 with steps of 20 ps at most reads 21.15 ns and 13.65 mV at tt and +1.20 mV of preset level at ff (scratch runs, schematic), so the tolerances do not decide these figures. The clamp holds `vbot` by a limit cycle of about 4.3 ns and 17 to 19 mV, whose first swing is the largest, and it sits 6 mV above `vbot` on average because the comparator trips there.

`preset_tracking_ns` is the reading of the preset deck outside CI (14.7 and 10.8 ns at tt and ss in the table above, there with `vctrl` starting from an initial condition of 14/30 `vdda`). It counts `vctrl` as settled while it follows a disturbed `vtop`, and the band search would then read `early` at a delay about 13 ps a millivolt away from the one at `vtop`'s own level, so the row reads the level before the preset.

### Preset against `vtop`'s own level (missed at tt and ff)

At tt `vctrl` follows `vtop` within 1 mV from 14.9 ns, but `vtop` itself is still 1.2 mV above its level at 21 ns (bench `pump`, tt, commit 5227f63, schematic). While `vctrl` slews by 240 mV, the pairs on the bias string move with it: the buffer's small side and its cascode have their gates on `vtop`, and the clamp's comparator has its pair on `vbot`, on the same string. `vtop` first falls by up to 84 mV as the tail switches on, then rises 26 mV above its level by 6 ns, and returns through the string's resistance with a time constant of about 4 ns, which `vctrl` follows. Two scratch runs of the bench at tt (schematic, not kept) separate the parts:

- `vtop` of the pump from an ideal source at its operating level, `vbot` from the string: 17.56 ns. The buffer alone overshoots by 31 mV and rings once (-4.5 mV at 14 ns), and the string's `vtop` still moves by 12.9 mV through `vbot`.
- `vbot` of the pump from an ideal source, `vtop` from the string: 17.23 ns.

So about 3.5 ns of the 21.15 ns come from the kicks on the string and the rest from the buffer's own ringing. The cause lies in the pump's circuit and the bias string, which this bench does not change. At ff the buffer settles 1.20 mV above `vtop` (1.14 mV in the preset deck), the offset described under "Offset at ff" above, so `vctrl` never comes within 1 mV there.

### Preset started from the clamp (bench)

The first version let the operating point leave `vctrl` on the clamp, which holds it at its comparator's trip point 6 mV above `vbot`. From there the preset took 19.95 ns at tt (bench `pump`, commit 76f452e, schematic), against 21.15 ns from `vbot` itself and 21.08 ns from 5.3 mV below `vbot` (scratch run, tt). The crossing of the ringing tail through 1 mV is that sensitive to where the step starts, so the bench now starts at the corner's own `vbot` through an initial condition set from the operating point (`alterparam` and `reset`).

### Hold resistor and leaks at ss (bench)

With the hold resistor altered to 100 MOhm for the transient, the operating point at ss put `vctrl` at 0.994 V instead of near `vbot`, because about 2 nA of leakage into `vctrl` at 125 C flowed through it (first version of bench `pump`, ss, schematic, not committed). The transient now takes its start from an initial condition and the resistor is altered to 1 TOhm.

### Gmin stepping at every sweep point (bench)

With `noopiter` in the options, as the preset deck has it, every point of every sweep went straight to gmin stepping, 109 times in the run at tt (first version of bench `pump`, not committed). Without it 26 points need it (scratch run, tt), and the operating point at ss still finds the string's true solution with the nodeset on `vtop` and `vbot`.

## Preset path

The preset now reaches 1 mV of `vtop`'s own level in 11.3 to 12.2 ns from `vbot` at every corner, and it ends within 0.73 mV of `vtop` (the largest, at ff). We changed five things in the buffer and the bias string, and nothing that acts while `preset` is low except the string's decoupling.

- The sense gate is nfet W 4 um and pfet W 8 um (it was W 1 um each). The small gate fed about 80 fF (estimated) of pair and cascode gate on `wf`, a pole near the buffer's crossover, and the step from `vbot` overshot `vtop` by 31 mV and rang once.
- The tail unit and tail are L 0.35 um (they were L 0.5 um). When the tail switch closes, the tail's drain jumps and kicks `nw` through the tail's gate by about 40 mV. At L 0.5 um that kick decayed with about 5 ns and moved the tail current, and so the buffer's offset, for the rest of the preset.
- One of the eight cascode units on the large side of the pair takes its gate from the mirror's diode (`wd`) instead of the sensed `vctrl`. The ff offset came from the mirror: its diode sits at a nearly fixed Vsg (0.698 to 0.720 V over the corners) while the output device sees `vdda` - `vtop` (0.687 to 0.757 V), about 33 uV of offset per mV of difference. With the eighth cascode unit on `wd`, the large side's drain follows the same difference by about an eighth, and the short pair's drain sensitivity cancels three quarters of the mirror's.
- The bias string carries MIM capacitors across its three sections in inverse ratio to their resistance (7, 21 and 6 units of 7 um by 7 um from the string's top to `vtop`, `vtop` to `vbot` and `vbot` to `vssa`), 1.2 pF on `vtop` in all. The levels keep the string's division at every frequency and start with the string, while a gate charge of 1 fC moves `vtop` by about 1 mV instead of tens of millivolts.
- The small nfet on `pull` that returned charge to `vtop` is gone. On the decoupled string it left `vtop` 0.4 mV high at the end of the preset.

### Results

Bench `pump`, `signoff sim signoff/retsa.toml pump --corner C`, commit 1bb856a, schematic. CPU is that of the whole `signoff sim` run.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `preset_ns` (at most 20) | 11.75 | 11.31 | 12.22 |
| `preset_tracking_ns` | 11.60 | 11.01 | 10.22 |
| `preset_level_mv` | +0.10 | -0.36 | +0.73 |
| `vtop_kick_mv` | 3.4 | 2.8 | 4.1 |
| `matching_pct` (at most 1) | 0.100 | 0.061 | 0.155 |
| `clamp_error_mv` (at most 20) | 17.2 | 18.9 | 16.1 |
| `clamp_mean_mv` | 6.6 | 6.6 | 6.5 |
| CPU, s | 61 | 47 | 68 |

Every row of the bench is met at every corner. The clamp reads 3 to 3.6 mV more than before (13.6, 15.3 and 13.1 mV at commit 5227f63) although the clamp is unchanged. On the bare string the comparator's own gate charge lifted `vbot` as `vctrl` rose past it (the preset alone moved `vbot` by 20 mV at tt, scratch copy of the bench's preset), and the figure is read against that `vbot`. The decoupled `vbot` holds still, so the figure now shows the whole swing. It leaves 1.1 mV of margin at ss.

Other benches after the change, commit 1bb856a, schematic:

| Row, figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `pump_offset`, `pfdcp.offset_ps` (at most 10) | 1.65 | 0.87 | 2.80 |
| `startup_vreg`, `vreg_error_mv` (at most 2) | 0.38 | 0.24 | 0.80 |
| `startup_band_rail`, `band_rail_error_pct` (at most 2) | 0.036 | 0.35 | 0.029 |
| `vctrl_error_mv` at the end of the wait (bench `startup`) | 0.16 | 0.43 | 0.065 |
| `bias_startup`, `bias.startup_ns` (at most 200) | 13.4 | 20.8 | 7.7 |
| CPU, s: `pfdcp`, `startup`, `bias` | 34, 167, 3 | 34, 181, 3 | 46, 184, 3 |

The PFD and pump offset is the same as before to 0.01 ps, since the buffer is off in that bench. The release leaves +0.02, +0.14 and -0.09 mV on `vctrl` 2.8 ns after `pull` falls at tt, ss and ff (scratch copy of the bench's preset on the circuits of commit 1bb856a), against -0.04 mV at tt before; the wider sense gate's charges cancel less well at ss. `vctrl` now trails `vtop` by 0.07 to 0.43 mV when the power-up wait ends (0.007 to 0.034 mV before), because the string's capacitors and the wire and gate loads on `vtop` divide slightly differently from the resistors, and the difference decays with about 140 ns. For the same reason the `bias` bench, whose supply ramps with `en` high and whose level loads are 50 fF, reads `vtop` at 590 ns 5.0 mV below the bare string's reading (1.0720 V against 1.0771 V at tt, the bench's deck run from a scratch folder with each bias cell); no row reads it.

The deck `benches/preset.sp`, which reads `vctrl` against `vtop` as it moves, gives on the circuits of commit 1bb856a (run from a scratch folder with the corner's model header, schematic):

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Preset from `vbot`, ns | 11.5 | 11.3 | 10.2 |
| Preset from 0 V after `en`, ns | 61.8 | 76.9 | 47.5 |
| `vctrl` - `vtop` at the end of the preset, mV | +0.03 | -0.11 | +0.31 |
| Step on `vctrl` at release, mV | +0.02 | +0.15 | -0.09 |
| CPU, s | 134 | 108 | 190 |

### Attempts

Scratch runs use a copy of the bench's preset transient (code 3, `vctrl` from the corner's `vbot`, same drivers), schematic, on the pump and bias of commit 1d5ac5b with the change named. "Ideal `vtop`" means the buffer's `vtop` gates on an ideal source at the operating level.

| Change | Corner | Preset, ns | Level, mV | Note |
|---|---|---|---|---|
| none (bench `pump`, commit 1d5ac5b) | tt, ss, ff | 21.15, 16.56, never | -0.09, -0.59, +1.20 | `vtop` moved by 84 mV and recovered with about 4 ns |
| ideal `vtop` | tt | 17.65 | -0.09 | buffer alone, 31 mV overshoot |
| small side's cascode gate on `wf` | tt | 22.17 | -0.10 | `vtop` still rose 27 mV through `vbot` |
| tail L 0.35 um, ideal `vtop` | tt | 17.46 | +0.09 | a 5 mV step settled in 4.6 ns instead of 13.4 ns |
| and sense gate W 2, 3, 4 um, ideal `vtop` | tt | 10.76, 11.01, 11.16 | +0.09 | overshoot 11.3, 5.8, 3.8 mV |
| output gate halved or doubled instead, ideal `vtop` | tt | 21.21, 15.42 | +0.03, +0.09 | |
| tail 35 or 55 units instead, ideal `vtop` | tt | never, 18.02 | +1.09, -0.83 | |
| tail L 0.35 um, sense gate 4/8 um, string bare | tt | 24.32 | +0.08 | `vtop` +24 mV at 6 ns |
| and string decoupled (2.4 pF on `vtop`) | tt | 12.97 | +0.53 | |
| and clamp reference behind 200 kOhm and 0.85 pF | tt, ss, ff | 11.97, 12.18, never | +0.33, -0.38, +1.84 | |

The ff offset, fourth idea and its variants, on the last row's circuit with the `pull` device at W 0.5 um:

| Change | Level at tt, ss, ff, mV | Preset at tt, ss, ff, ns |
|---|---|---|
| none | +0.12, -0.55, +1.59 | 11.20, 12.52, never |
| mirror L 1 um | -2.33, -4.63, -1.69 | never at every corner (up to 32 mV overshoot) |
| pair units W 10 um | +0.01, -1.04, +1.28 | 10.01, never, never |
| all eight large-side cascodes on `wd` | -0.28, +2.89, -5.49 | 17.32, never, never (94 mV overshoot) |
| one of eight large-side cascodes on `wd` | +0.08, -0.26, +0.59 | 11.60, 11.16, 10.95 |

The last row was kept. All eight units on `wd` overcorrect about six times and put the mirror's node inside the loop's fast path, and one unit of eight holds the threshold bins of the pair's cascodes.

The decoupling was then halved and the clamp's RC and the `pull` device removed (failures below), which gives the bench figures above. With the half decoupling and the `pull` device kept, the level at ff read +1.19 mV (scratch, 39.9 ns), because the device and the clamp's pair each left `vtop` about 0.5 mV high on the smaller capacitance.

### Preset level with mismatch

Eight seeds of the kit's mismatch gave a preset level of -3.5, -10.9, +1.1, -6.7, +7.7, -6.5, -0.8 and +9.1 mV against `vtop` (scratch copy of the bench's preset, tt, circuits of commit 1bb856a, schematic), 6.7 mV rms, so the cancellation of the systematic offset leaves the spread where it was (6.5 mV rms before). Only the seed at -0.8 mV met 1 mV, in 10.95 ns. The pair's threshold mismatch still decides it, and a trimmed or auto-zeroed buffer remains open.

### Failures met

**Overflow in the clamp's resistor.** The clamp's reference first reached `vbot` through a res_xhigh_po of about 200 kOhm. At ff_n40C_1v89 two sweep points of the matching went into gmin stepping and a Newton step overflowed the body expression of the string's res_xhigh_po (bench `pump`, ff, working tree before commit c1e1f69, error, schematic). Every figure printed, but the run reported the error and the rows read as not measured. A 200 kOhm nfet in triode in its place ran clean (bench `pump`, ff, commit c1e1f69: 10.96 ns, +0.58 mV).

**Clamp reference charged from the string at power-up.** The clamp's RC (0.85 pF) drew 0.7 pC from `vbot` while the string started, and `vctrl` was 18.6 mV short of its level when the power-up wait ended (bench `startup`, tt, commit c1e1f69, `vreg_error_mv` 21.9, schematic). Without the RC, with the full decoupling, it was 1.1, 1.8 and 0.5 mV short at tt, ss and ff (scratch deck of bias, pump and filter from `en`, 960 ns after `en`), since the wire and gate loads upset the capacitive division by about 1 % and the full decoupling decays with about 340 ns. The RC is removed and the decoupling halved: 0.14, 0.45 and 0.02 mV in that deck.

**Faster clamp comparator.** To win back the clamp's margin, its tail went from 16 to 24 units (30 uA). The comparator then tripped higher, and the clamp read 20.27 mV with a mean of 9.3 mV above `vbot` (bench `pump`, ss, commit 9e4ea07 with that change, schematic). The tail stays at 16 units.
