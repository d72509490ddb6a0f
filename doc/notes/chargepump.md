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
- The output reaches `vctrl` through a transmission gate (nfet W 8 um, pfet W 16 um), and the feedback is taken from `vctrl` through a second, small gate, so the first gate's drop lies inside the loop.
- When `pull` falls both gates open at once, the tail stops one inverter later and `wo` is then held low. The buffer's own turn-off therefore never reaches `vctrl`, and the complementary output gate leaves less than 0.11 mV there.
- A small nfet from `vtop` to `pull` (W 1 um) returns part of the charge that the pair draws from `vtop` at turn-on.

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
