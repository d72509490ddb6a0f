# Charge pump and loop filter

The pump steers two cascoded sources. The up source (pfet_01v8, 80 units of W 2 um, L 1 um, under a cascode of 80 units of W 2 um, L 0.5 um) and the down source (nfet_01v8, 80 units of W 1 um, L 1 um, under a cascode of 80 units of W 1 um, L 0.5 um) each run all the time. A pair of switches sends each current either to `vctrl` or to the dump node (pfet_01v8_lvt W 10 um, L 0.35 um for up; nfet_01v8_lvt W 4 um, L 0.15 um for down). A two-stage amplifier in unity gain holds the dump node at `vctrl`, so the sources keep their drain voltage when the switches move. Its output stage sinks 1.1 Icp, so it can absorb the whole up current while down is on, and a 0.45 pF MIM capacitor on the dump node carries it through short pulses.

`ibias` (10 uA from the bias block) enters a wide-swing cascoded PMOS diode. Coded PMOS legs (4, 1, 2 and 4 units of 1.25 uA, the last three behind NMOS switches on `icp0` to `icp2`) set the reference of the NMOS mirror, and an NMOS leg of that mirror sets the reference of the PMOS mirror for the up source. Icp is therefore (4 + code) x 12.5 uA for both directions. Every mirror has the same wide-swing cascode, so each source sees the drain voltage of its reference. The cascode gates come from plain mirrors of `ibias`.

The switch gates come from one NAND and one NOR on each side, which also apply the enable. The internal enable is `en` with `preset` low and `refok` high, so the pump steers both currents to the dump whenever `vctrl` is being pulled to `vtop`. The preset switch is a transmission gate (nfet W 4 um, pfet W 8 um, L 0.15 um). The clamp compares `vctrl` with `vbot` (nfet_01v8_lvt pair, 20 uA tail) and, while `vctrl` is below, switches a 1.5 Icp PMOS source into `vctrl`.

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

## Results

Bench `cp`, schematic, code 4 unless stated. The ss column was run with the resistor nulling the dump amplifier, before the change described under the last failure. One run takes 8.0 min of CPU at tt, 9.4 min at ss and 8.5 min at ff.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Icp up at 0.96 V, uA | 99.98 | 100.01 | 99.98 |
| Icp down at 0.96 V, uA | 100.06 | 100.05 | 100.09 |
| Icp up, code 0 and code 7, uA | 50.01, 137.41 | 50.03, 137.46 | 50.01, 137.40 |
| Worst mismatch over 0.84 to 1.08 V, % | 0.11 | 0.07 | 0.16 |
| Span within 1 %, V | 0.39 to 1.47 | 0.40 to 1.31 | 0.39 to 1.60 (end of sweep) |
| Net charge of a 200 ps up and down pair, fC | -0.14 | -1.00 | 0.29 |
| `vctrl` after preset (vtop 1.08 V), V | 1.0787 | 1.0789 | 1.0793 |
| Clamp mean, lowest, ripple (vbot 0.84 V), V | 0.848, 0.824, 0.037 | 0.847, 0.823, 0.039 | 0.848, 0.826, 0.036 |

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
