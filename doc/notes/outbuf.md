# Output buffer: design failures met

**Small groups worth more than their weight.** With one bit driver shared by four units in the large groups and one driver each for the 1, 2 and 4-unit groups, every step that turned bit 2 on came out short: 1.37 ps against about 1.75 ps for its neighbours, dnl 0.51 ps (trim bench, tt, schematic). The channel charge of a unit capacitor leaves through the driver of its source and drain on every edge, and a driver shared by more units lets that node follow the ramp, so those units load it less. Each unit now has its own minimum driver (driver m equal to the group weight), and dnl fell to 0.24 ps with the same cell otherwise (trim bench, tt, schematic).

**Low codes shrunk by the source node's charge.** With a 4 um pull-up switch and 270 fF on the mirror gate, the step at ff grew from 1.40 ps at code 0 to 1.90 ps at code 63, the lower half of the range set range_ps to 51.4 ps (trim bench, ff, schematic), and the mirror gate moved by 40 mV each edge at tt. The source node sits at vdda between edges and dumps its charge onto the ramp node through a wide switch as the edge starts, and the gate kick through the current source's overlap adds more current early in the edge; both weigh most when the ramp is short. The switch is now 3 um and both mirror gates hold 1 pF, which leaves 14 mV of kick and steps of 1.55 to 1.83 ps across the codes at ff (range 52.9 ps, trim bench, ff, schematic) and 1.86 to 2.12 ps at tt. A 2 um switch made the steps flatter still but begins to limit the current itself, and the ss/ff step ratio rose to 1.42 at a larger step.

**Current source on the output side.** Putting the current sources next to the ramp node and the switches at the rails removes the charge dump, but the source node of each current source then swings by about 0.4 V, and its gate-source capacitance (about 170 fF for 60 um of L = 0.5 um device) pulled the mirror gate by 190 mV at tt. The current collapsed and the delay at code 32 reached 1.6 ns with a 9.9 ps step (trim bench, tt, schematic). The switches stay next to the ramp node.
