# Regulator and bias notes

The regulator is a five-transistor error amplifier driving a stacked pair of native followers (nfet_03v3_nvt, 200 µm, L = 0.5 µm each) from `vdda` to `vreg`. The lower follower takes the amplifier output on its gate, and the upper one is a cascode whose gate sits at about 0.88·`vdda` through an RC filter. The feedback divider is 1 MΩ over 4 MΩ of xhigh_po with 8 pF and 2 pF of MIM across it, so the gain is 1.25 at every frequency. `vreg` carries about 30 pF of nfet decoupling and the cascode node about 20 pF.

The bias block is a beta multiplier (K = 4, 2.65 µm xhigh_po) with a weak start-up pull-up and cascoded NMOS outputs. The `vtop` and `vbot` levels are taps 18 and 14 of a 30-unit string from `vdda`.

## Design failures met

**Single native follower rejected only about 20 dB.** The native device is binned only from L = 0.5 to 0.9 µm, and at L = 0.9 µm its gate needs about 0.48 V above `vreg`, which the amplifier cannot reach at the slow corner. At L = 0.5 µm gm/gds is 9 at tt and 6 at ss with 0.4 to 0.6 V across it (operating point at 0.6 mA, schematic). We stacked a second native as a cascode with its gate on a filtered fraction of `vdda`, which moved the pass path's own rejection from about 20 dB to 69 dB at 10 kHz (AC, tt, schematic).

**Error amplifier passed the supply to its input.** With a plain PMOS mirror the diode side follows `vdda`, so the drain of that input device moves with the supply and the amplifier refers about 1/A of the ripple to its input. Rejection was 29 dB at 5 MHz (AC, tt, schematic). The diode-side input device is now cascoded by an lvt device whose gate is on `vreg`, and the mirror is pfet_01v8_lvt at L = 2 µm to leave the cascode its headroom. The regular pfet_01v8 mirror needed 1.2 V of gate drive and left the cascode with 0.1 V.

**Decoupling was not connected.** The first netlist had the MOS capacitors' gates on `vssa`. Drain, gate, source and bulk order is now checked for every capacitor device.

**Levels from the bias current moved by 25 %.** With the string fed from the beta-multiplier current, `vtop` was 1.08 V at tt, 1.34 V at ss and 0.93 V at ff (operating point, schematic), because the mobility's temperature dependence sets the current times resistance. The string now hangs from `vdda` through an enable switch and follows the supply only: `vtop` is 1.077, 1.023 and 1.131 V at tt, ss and ff (`bias`, schematic).

**Supply rejection at 50 MHz is not met.** The `reg` bench gives 27.7 dB at tt, 20.8 dB at ss and 32.7 dB at ff at 50 MHz, against 44 dB. The 5 MHz figure is 42.6, 37.7 and 45.9 dB. At 50 MHz three paths are of similar size (AC, tt, schematic): the output PMOS drain junction and overlap couple `vdda` onto the follower gate, the cascode node still moves by about 0.15 of the ripple because the upper native has only 0.2 V across it, and the amplifier's tail and divider paths. More gate capacitance, a larger cascode-node capacitor and more decoupling each moved the 50 MHz figure by 1 to 5 dB at most. This is open.

**Noise is over the limit.** The `reg` bench's `.noise` gives 11.0 nV/√Hz at 1 MHz at tt (14.8 at ss, 8.5 at ff) and a peak of about 42 nV/√Hz near the loop's crossover, against 6 nV/√Hz. The feedback divider is already bypassed, so the input pair and its mirror dominate. This is open.
