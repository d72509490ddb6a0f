.subckt pfd t0 t12 start up upb dn dnb early lockok vdda vssa

* INPUT CLOCKS
xclockupp clockup t0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockupn clockup t0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclockdnp clockdn t12 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockdnn clockdn t12 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The sequencer clock comes two slow inverters after t0, so that the early flip-flop samples dn
* about when the down flip-flop's set has reached it. Sampled at t0 itself, a line delay of 0.95 T
* read as late at ss and -40 C. Much later and it would sample after the reset.
xseqclockp seqdelay1 t0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; t0 load as t12's spare
xseqclockn seqdelay1 t0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xseqdelay2p seqdelay2 seqdelay1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for delay
xseqdelay2n seqdelay2 seqdelay1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xseqdelay3p seqclock seqdelay2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseqdelay3n seqclock seqdelay2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspareclockp spareclock t12 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; t12 load as t0
xspareclockn spareclock t12 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xseqclockbp seqclockb seqclock vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseqclockbn seqclockb seqclock vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstartbp startb start vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartbn startb start vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* UP FLIP-FLOP
* Precharged while the clock is low, set by its rising edge, reset while both copies are high.
* The precharge is cut while set or unarmed, so that it never fights the reset stack.
* Both nodes are dynamic for half a cycle: with the reference stopped an output may drift high, which refok covers by presetting the filter.
xupfeedp upfeed armedb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupholdp uphold upcopy upfeed vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupprimep upprime clockup uphold vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupresetn upprime upcopy upreset vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; reset stack, critical
xupresetdnn upreset dncopy vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xupstartn upprime armedb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; held until armed
xupnotp upnot upprime vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ends reset
xupnotn upnot clockup upfoot vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xupfootn upfoot upprime vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DOWN FLIP-FLOP
xdnfeedp dnfeed armedb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnholdp dnhold dncopy dnfeed vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnprimep dnprime clockdn dnhold vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnresetn dnprime dncopy dnreset vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdnresetupn dnreset upcopy vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdnstartn dnprime armedb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnnotp dnnot dnprime vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnnotn dnnot clockdn dnfoot vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdnfootn dnfoot dnprime vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* UP OUTPUTS
xuppassn upnot vdda uppass vssa sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; matches one inverter
xuppassp upnot vssa uppass vdda sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xupp up uppass vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupn up uppass vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupcopyp upcopy upnot vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives both reset stacks
xupcopyn upcopy upnot vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xupbp upb upcopy vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupbn upb upcopy vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupsparen upcopy vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as early mux on dncopy
xupsparep upcopy vdda vssa vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DOWN OUTPUTS
xdnpassn dnnot vdda dnpass vssa sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xdnpassp dnnot vssa dnpass vdda sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xdnp dn dnpass vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnn dn dnpass vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdncopyp dncopy dnnot vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdncopyn dncopy dnnot vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdnbp dnb dncopy vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnbn dnb dncopy vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NET PULSE
* The first output to set starts the window; the lock flip-flop samples its end when both are set.
xneitherupp neitherpull upcopy vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xneitherdnp neither dncopy neitherpull vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xneitherupn neither upcopy vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xneitherdnn neither dncopy vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WINDOW DELAY
* The window is this delay less the lock clock path; it tracks the corner as the reset does.
xwindow1p window1 neither vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow1n window1 neither vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow2p window2 window1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow2n window2 window1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow3p window3 window2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow3n window3 window2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnarrowp narrow window3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnarrown narrow window3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOCK CLOCK
* Set when both outputs are set, cleared when t0 rises, so the lock flip-flop has half a cycle to settle.
xresetbupp resetb upcopy vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetbdnp resetb dncopy vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetbupn resetb upcopy resetfoot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetbdnn resetfoot dncopy vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlocksetp1 lockset resetb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlocksetp2 lockset lockhold vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xlocksetn1 lockset resetb locksetfoot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlocksetn2 locksetfoot lockhold vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlockholdp1 lockhold seqclock vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xlockholdp2 lockhold lockset vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xlockholdn1 lockhold seqclock lockholdfoot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlockholdn2 lockholdfoot lockset vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlockclockbp lockclockb lockset vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlockclockbn lockclockb lockset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ARMED FLIP-FLOP
xarmedinn vdda seqclockb armedmaster vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmedinp vdda seqclock armedmaster vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmedmasterbn1 armedmasterb armedmaster armedmasterfoot vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmedmasterbn2 armedmasterfoot start vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmedmasterbp1 armedmasterb armedmaster vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmedmasterbp2 armedmasterb start vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmedkeepp armedmasterkeep armedmasterb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmedkeepn armedmasterkeep armedmasterb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmedloopn armedmasterkeep seqclock armedmaster vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmedloopp armedmasterkeep seqclockb armedmaster vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmedpassn armedmasterb seqclock armedslave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmedpassp armedmasterb seqclockb armedslave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmedn1 armed armedslave vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xarmedn2 armed startb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xarmedp1 armedpull armedslave vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xarmedp2 armed startb armedpull vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xarmedslavekeepp armedslavekeep armed vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmedslavekeepn armedslavekeep armed vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmedslaveloopn armedslavekeep seqclockb armedslave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmedslaveloopp armedslavekeep seqclock armedslave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmedbp armedb armed vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmedbn armedb armed vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DECIDED FLIP-FLOP
xdecidedinn armed seqclockb decidedmaster vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedinp armed seqclock decidedmaster vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedmasterbn1 decidedmasterb decidedmaster decidedmasterfoot vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedmasterbn2 decidedmasterfoot start vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedmasterbp1 decidedmasterb decidedmaster vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecidedmasterbp2 decidedmasterb start vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecidedkeepp decidedmasterkeep decidedmasterb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedkeepn decidedmasterkeep decidedmasterb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedloopn decidedmasterkeep seqclock decidedmaster vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedloopp decidedmasterkeep seqclockb decidedmaster vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedpassn decidedmasterb seqclock decidedslave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedpassp decidedmasterb seqclockb decidedslave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedn1 decided decidedslave vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedn2 decided startb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedp1 decidedpull decidedslave vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecidedp2 decided startb decidedpull vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecidedslavekeepp decidedslavekeep decided vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedslavekeepn decidedslavekeep decided vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedslaveloopn decidedslavekeep seqclockb decidedslave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedslaveloopp decidedslavekeep seqclock decidedslave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecidedbp decidedb decided vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdecidedbn decidedb decided vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* EARLY FLIP-FLOP
* Takes dn at the first compared t0 edge, then recirculates its own output.
xearlytaken dncopy decidedb earlydata vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearlytakep dncopy decided earlydata vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearlyholdn early decided earlydata vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearlyholdp early decidedb earlydata vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearlyinn earlydata seqclockb earlymaster vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearlyinp earlydata seqclock earlymaster vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearlymasterbn1 earlymasterb earlymaster earlymasterfoot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearlymasterbn2 earlymasterfoot start vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearlymasterbp1 earlymasterb earlymaster vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xearlymasterbp2 earlymasterb start vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xearlykeepp earlymasterkeep earlymasterb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearlykeepn earlymasterkeep earlymasterb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearlyloopn earlymasterkeep seqclock earlymaster vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearlyloopp earlymasterkeep seqclockb earlymaster vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearlypassn earlymasterb seqclock earlyslave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearlypassp earlymasterb seqclockb earlyslave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearlyn1 early earlyslave vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xearlyn2 early startb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xearlyp1 earlypull earlyslave vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xearlyp2 early startb earlypull vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xearlyslavekeepp earlyslavekeep early vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearlyslavekeepn earlyslavekeep early vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearlyslaveloopn earlyslavekeep seqclockb earlyslave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearlyslaveloopp earlyslavekeep seqclock earlyslave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOCK FLIP-FLOP
* Samples the window when both outputs are set.
xlockinn narrow lockclockb lockmaster vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlockinp narrow lockset lockmaster vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlockmasterbn1 lockmasterb lockmaster lockmasterfoot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlockmasterbn2 lockmasterfoot start vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlockmasterbp1 lockmasterb lockmaster vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xlockmasterbp2 lockmasterb start vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xlockkeepp lockmasterkeep lockmasterb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlockkeepn lockmasterkeep lockmasterb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlockloopn lockmasterkeep lockset lockmaster vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlockloopp lockmasterkeep lockclockb lockmaster vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlockpassn lockmasterb lockset lockslave vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlockpassp lockmasterb lockclockb lockslave vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlockn1 lockok lockslave vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlockn2 lockok startb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlockp1 lockpull lockslave vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlockp2 lockok startb lockpull vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlockslavekeepp lockslavekeep lockok vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlockslavekeepn lockslavekeep lockok vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlockslaveloopn lockslavekeep lockclockb lockslave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlockslaveloopp lockslavekeep lockset lockslave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
cw_clockup clockup vssa 1f
cw_clockdn clockdn vssa 1f
cw_seqclock seqclock vssa 1f
cw_seqdelay1 seqdelay1 vssa 1f
cw_seqdelay2 seqdelay2 vssa 1f
cw_seqclockb seqclockb vssa 1f
cw_spareclock spareclock vssa 1f
cw_startb startb vssa 1f
cw_upfeed upfeed vssa 1f
cw_uphold uphold vssa 1f
cw_upreset upreset vssa 1f
cw_upprime upprime vssa 1f
cw_upnot upnot vssa 1f
cw_upfoot upfoot vssa 1f
cw_dnfeed dnfeed vssa 1f
cw_dnhold dnhold vssa 1f
cw_dnreset dnreset vssa 1f
cw_dnprime dnprime vssa 1f
cw_dnnot dnnot vssa 1f
cw_dnfoot dnfoot vssa 1f
cw_resetfoot resetfoot vssa 1f
cw_uppass uppass vssa 1f
cw_upcopy upcopy vssa 1f
cw_dnpass dnpass vssa 1f
cw_dncopy dncopy vssa 1f
cw_neither neither vssa 1f
cw_neitherpull neitherpull vssa 1f
cw_resetb resetb vssa 1f
cw_window1 window1 vssa 1f
cw_window2 window2 vssa 1f
cw_window3 window3 vssa 1f
cw_narrow narrow vssa 1f
cw_lockset lockset vssa 1f
cw_locksetfoot locksetfoot vssa 1f
cw_lockhold lockhold vssa 1f
cw_lockholdfoot lockholdfoot vssa 1f
cw_lockclockb lockclockb vssa 1f
cw_armed armed vssa 1f
cw_armedb armedb vssa 1f
cw_armedmaster armedmaster vssa 1f
cw_armedmasterb armedmasterb vssa 1f
cw_armedmasterfoot armedmasterfoot vssa 1f
cw_armedmasterkeep armedmasterkeep vssa 1f
cw_armedslave armedslave vssa 1f
cw_armedpull armedpull vssa 1f
cw_armedslavekeep armedslavekeep vssa 1f
cw_decided decided vssa 1f
cw_decidedb decidedb vssa 1f
cw_decidedmaster decidedmaster vssa 1f
cw_decidedmasterb decidedmasterb vssa 1f
cw_decidedmasterfoot decidedmasterfoot vssa 1f
cw_decidedmasterkeep decidedmasterkeep vssa 1f
cw_decidedslave decidedslave vssa 1f
cw_decidedpull decidedpull vssa 1f
cw_decidedslavekeep decidedslavekeep vssa 1f
cw_earlydata earlydata vssa 1f
cw_earlymaster earlymaster vssa 1f
cw_earlymasterb earlymasterb vssa 1f
cw_earlymasterfoot earlymasterfoot vssa 1f
cw_earlymasterkeep earlymasterkeep vssa 1f
cw_earlyslave earlyslave vssa 1f
cw_earlypull earlypull vssa 1f
cw_earlyslavekeep earlyslavekeep vssa 1f
cw_lockmaster lockmaster vssa 1f
cw_lockmasterb lockmasterb vssa 1f
cw_lockmasterfoot lockmasterfoot vssa 1f
cw_lockmasterkeep lockmasterkeep vssa 1f
cw_lockslave lockslave vssa 1f
cw_lockpull lockpull vssa 1f
cw_lockslavekeep lockslavekeep vssa 1f
.ends pfd
