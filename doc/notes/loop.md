# Closed loop: design failures met

The loop was first closed on behavioural blocks (`benches/loop_behavioural.sp`: RC inverters whose conductance follows vreg, XSPICE flip-flops for the PFD, a current source for the pump). It locked from a cold line within about 100 ns at a 2 ps step, which settled the start-up order (start, then gate) and the sign of the pump before any block was swapped for transistors.

**The transistor loop timed out.** The first deck ran `.tran 5p`, which caps ngspice's step at 5 ps, so every 6 ns cycle took at least 1,200 time points across about 2,500 devices. Ten cycles had not finished in 20 minutes, and the whole run hit the bench's 30-minute limit (`loop`, tt, schematic). The step cap is now 50 ps and the deck factors with KLU, so the step follows the edges through the truncation-error control. A 36 ns test of the same netlist took 96 s of transient time at a 50 ps cap against 127 s at 20 ps and 143 s with gear integration, and netlist expansion adds about 3 minutes to every run.

**The operating point needed gmin stepping.** With the finger clocks low at DC every sampling switch is off, so the top plate of each 200 fF sampling capacitor had no DC path and the matrix was singular. The finger now carries 1 GΩ of ADC input leakage from that plate to the 0.9 V input, and the operating point converges directly.

**Static phase error near 20 ps, with cycles past 25 ps.** The first locked run settled at +20 ps with a wander of 14 to 30 ps (`loop`, tt, schematic), so `locked` read 0. The PFD and pump together gave a net charge of -28 ps of pump current a cycle at zero phase error (`pfdcp`, tt). The PFD's complement outputs lag its true outputs by about 40 ps at the rising edge, and the pump steered its up pair from `up` and `upb` but its down pair from `dnb` and `dn`, so the up pair saw an overlap where the down pair saw a gap. Both pairs now take their dump-switch gate from an inverter after their vctrl-switch gate, both driven from the true PFD output, and the pull-up of the dn switch's gate, which sets how late that switch turns on, is 1.4 um. The offset is now 3.3 ps at tt, -6.6 ps at ss and 8.7 ps at ff (`pfdcp`). The row `pump_offset` holds it within 10 ps, because it is the largest share of the fallback budget's static error.

**Drift over the last 32 cycles.** The first whole CI run started every corner from vctrl 0.95 V, 215 ps from lock at tt and 370 ps at ss, and every corner then read `locked` = 0 because the error still drifted by 1.8 to 4.6 ps per 10 cycles over the last 32 (CI run of 8ac85e2, schematic). The deck now starts about 100 ps from lock at tt and ss. ss then locks (drift 0.85), but tt still reads 1.35 ps per 10 cycles over 50 cycles and 1.71 over 64, because the error wanders by about 7 ps from cycle to cycle and a least-squares slope over 32 such cycles has a spread near 0.8 ps per 10 cycles. With the first skew detector the same deck read 0.45. The wander is not explained yet. The next steps are a run at a 25 ps step cap, to see whether it is numerical, and a look at the regulator's slow recovery after the line starts (about 150 ns), which the loop follows. At ff the receiver's `refok` is low at the operating point, so the pump presets vctrl to `vtop` and the run starts 1.6 ns from lock whatever the deck's start voltage.

Note that since this change the pump reads only `up` and `dn`, so its `upb` and `dnb` ports are kept for the plan's port list but load nothing inside the pump. The PFD still drives them. Removing them, or giving the PFD's true and complement outputs equal loads again, is left for the pump's next revision.
