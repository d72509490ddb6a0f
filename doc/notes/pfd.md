# PFD design notes

The PFD is two precharged flip-flops, one per input edge, each set by the rising edge of its input inverted (the falling edge of t0 or t12). A flip-flop is reset by a two-transistor stack driven by both output copies, so no separate reset gate sits in the path. Static master-slave flip-flops hold `armed`, `decided`, `early` and `lockok`.

## Design failures met

**Flip-flops set when start rose (schematic, tt_27C_1v80, scratch deck of one PFD).** The first static flip-flops forced only their output gates while start was low. The slave node held the value that means "set", so `armed`, `early` and `lockok` rose as soon as start rose, and the first t0 edge was compared instead of ignored. Fix: the master gate is a NAND with start and the slave gate a NOR with its complement, so both latches hold the reset state.

**Reset path of 198 ps (schematic, tt_27C_1v80, scratch deck).** The first cut reset both flip-flops through one OAI gate with two series PMOS devices, loaded by four reset devices and the lock clock. The OAI alone took 75 ps. Fix: each flip-flop has its own NMOS stack driven by the two output copies, and its precharge is cut while it is set or unarmed so that it never fights the stack. Reset width in bench `pfd` (schematic): 166 ps at tt_27C_1v80, 215 ps at ss_125C_1v71, 127 ps at ff_n40C_1v89.

**Net pulse wider than the phase error (schematic, tt_27C_1v80, scratch deck).** An XOR built from the dynamic nodes and their copies rose one gate later than it fell, and a later NOR form with the reset clock left a 75 ps pulse at zero error. Fix: no XOR. The first output to set starts a delay (`neither` then four inverters), and the lock flip-flop samples the end of that delay when both outputs are set. Both signs of error then give the same window.

**Lock flip-flop missed its sample at the slow corner (schematic, ss_125C_1v71, bench `pfd`).** The flip-flop was clocked by the reset pulse itself, about 90 ps high at tt, and its slave could not settle in that time: `lockok` read 0 at zero error and 1 at +30 ps, and `lockok_in` failed. Fix: a NAND latch is set when both outputs are set and cleared when t0 rises, so the slave has half a cycle to settle. The window was then tuned: `lockok` reads 1 up to 60 ps and 0 from 90 ps of error at tt, 90 and 120 ps at ss, and at ff 30 and 60 ps for a positive error, 60 and 90 ps for a negative one (schematic, a sweep of the same bench in steps of 30 ps).

**Start-up decision lost at the slow corner (schematic, ss_125C_1v71, bench `pfd`).** With D = 0.95T, `early` read 0 and `early_fast` failed. The early flip-flop takes `dn` through a mux and its input gate, both of minimum size, and its master NAND had a minimum stack: its output had not switched when t0 fell, 300 ps after t12. Fix: mux, input gate and master stack at 1 um, with the same dummy load on the up copy. The decision still carries the set delay of the down flip-flop less that of the sequencer clock: `early` reads 1 only for a line delay below 0.96T to 0.97T at tt and 0.95T to 0.96T at ss (schematic, a sweep of the same bench), that is 180 to 300 ps short of T. A band whose shortest delay lies in that margin reads as not below T, so the search returns the next faster band.

**Start-up decision lost at slow and cold (schematic, crossing ss_n40C_1v71, bench `pfd`).** A line delay of 0.95T read as late (`early_fast` 0), because the early flip-flop sampled `dn` at t0 itself while the down flip-flop's set took longer than the 300 ps that 0.95T leaves. In a scratch sweep of the start-up part of the same bench, in steps of 0.02T, the delay at which `early` turns over (the last ratio that reads early, then the first that reads late) was 0.93 and 0.95 at ss_n40C_1v71 and 0.95 and 0.97 at tt_27C_1v80. Fix: the sequencer clock comes two inverters of L 0.25 um after t0, so the armed, decided and early flip-flops all sample later by the same amount and keep their order. The turnover then lies between 0.97 and 0.99 at tt_27C_1v80, ss_125C_1v71 and ss_n40C_1v71, and between 0.99 and 1.01 at ff_n40C_1v89 and ff_125C_1v71 (same sweep). L 0.5 um was too much: at ss_n40C_1v71 the flip-flop then sampled after the reset had cleared `dn`, and every ratio read late.
