.subckt chargepump up upb dn dnb en preset refok icp0 icp1 icp2 ibias vtop vbot vctrl vdda vssa

* CONTROL LOGIC
xmpresi presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnresi presetb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull = preset or not refok
xmppl1 pull presetb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmppl2 pull refok vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnpl1 pull presetb npl vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnpl2 npl refok vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmppli pullb pull vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnpli pullb pull vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pump enable, off while pulled to vtop
xmpen1 enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpen2 enb presetb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpen3 enb refok vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnen1 enb en nen1 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; stacked, wider
xmnen2 nen1 presetb nen2 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnen3 nen2 refok vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpeni ena enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives four gates
xmneni ena enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SWITCH DRIVERS
* up to vctrl: gu = nand(up, ena)
* gu carries the large up switch, and its slow edges cut the up pulse short by about 20 ps at ss
* once the up and dn wires carry their load, so this NAND is three times the first cut's.
xmpgu1 gu up vdda vdda sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; fast gu edges
xmpgu2 gu ena vdda vdda sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmngu1 gu up ngu vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmngu2 ngu ena vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* up to dump: gud = not(gu)
xmpgud gud gu vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the lvt switch
xmngud gud gu vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* down: gdn = nand(dn, ena), gd = not(gdn) to vctrl, gdd = not(gd) to dump
* Both pairs turn the vctrl switch on one gate before the dump switch turns off, so up and dn see
* the same overlap at the start of a pulse and the same gap at its end.
xmpgdn1 gdn dn vdda vdda sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; same load on dn as on up
xmpgdn2 gdn ena vdda vdda sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmngdn1 gdn dn ngdn vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmngdn2 ngdn ena vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* The pull-up of gd sets how late dn's vctrl switch turns on, and so the static error: 30 to 50 ps
* of it per um (pfdcp bench, pump notes).
xmpgd gd gdn vdda vdda sky130_fd_pr__pfet_01v8 w=1.85 l=0.15 ad=0.537 as=0.537 pd=4.28 ps=4.28 ; centres the static error
xmngd gd gdn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpgdd gdd gd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmngdd gdd gd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS
* Every mirror is a wide-swing cascode of unit devices, so each source sees the same drain voltage as its reference.
xmpb pb1 ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 ; 10 uA input
xmpbc ibias pcas pb1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 ; wide-swing cascode

* cascode gates
* Both are fed from ibias through plain mirrors; fed from the coded mirrors they had a zero-current state.
xmpx nx ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 ; 2.5 uA
xmnx nx nx vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xmncg pcas nx vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xmpcg pcas pcas vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 0.3 V across the sources
xmpng ncas ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 ; 2.5 uA
xmnng ncas ncas vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 0.2 V across the sources

* code legs, (4 + code) x 1.25 uA
xmpl4 pl4 ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xmpl4c nref pcas pl4 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xmpl0 pl0 ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xmpl0c ql0 pcas pl0 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xmsl0 nref icp0 ql0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; code switch
xmpl1 pl1 ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmpl1c ql1 pcas pl1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmsl1 nref icp1 ql1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; code switch
xmpl2 pl2 ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xmpl2c ql2 pcas pl2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xmsl2 nref icp2 ql2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; code switch

* coded reference, nmos
xmnrc nref ncas nr1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xmnr nr1 nref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 ; nmos reference

* coded reference, pmos
xmnu nu1 nref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xmnuc pref ncas nu1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xmprc pref pcas pr1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xmpr pr1 pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 ; pmos reference

* PUMP
xmpo po1 pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=80 ; up source, 100 uA
xmpoc ux pcas po1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=80 ; cascode
xmsu vctrl gu ux vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; lvt, 0.1 V drop
xmsud dump gud ux vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches xmsu
xmsux vctrl gud vctrl vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half-size dummy, takes back xmsu's channel charge

xmsd vctrl gd dx vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, 0.1 V drop
xmsdd dump gdd dx vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmsd
xmsdx vctrl gdd vctrl vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half-size dummy of xmsd
xmnoc dx ncas no1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80 ; cascode
xmno no1 nref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80 ; down source, 100 uA

* DUMP BUFFER
xmat atail nref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xma1 a1 dump atail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for 0.84 V common mode
xma2 a2 vctrl atail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for 0.84 V common mode
xma3 a1 a1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4 a2 a1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma5 dump a2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11 ; sources up to 2.1 Icp
xma6 dump nref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=88 ; sinks 1.1 Icp
xmz az vdda a2 vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nulling resistor, about 4 kohm
xcc az dump sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; Miller, 0.2 pF
xcd dump vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; holds dump during pulses

* PRESET BUFFER
* A one-stage amplifier in unity gain drives vctrl to vtop while pull is high, so the filter
* itself is the dominant pole. The pair is 1:8, so the side on vtop is small and takes little
* charge from the string when the tail switches on.
xmpw pw ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 ; 10 uA, always on
xmpwc nw pcas pw vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 ; same cascode as the ibias diode
xmwd nw nw vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail unit
* The tail's drain jumps when the switch closes and kicks nw through the tail's own gate. At L 0.5 um
* the kick (40 mV) decayed with about 5 ns and left a slow 1 mV tail on the preset.
xmwt wt nw vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=45 ; 0.40 mA, L 0.35 halves the kick's time constant
xmws wcs pulld wt vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; in the drain, so nw is not kicked
xmw1 wm1 vtop wcs vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 4 fF on vtop
xmw2 wm2 wf wcs vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 ; eight units of xmw1, equal widths for one threshold bin
* The cascodes hold both pair drains at one level, because the short pair alone turned the
* mirror's drain difference into millivolts of offset.
xmwc1 wd vtop wm1 vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; lvt leaves the pair 0.1 V
xmwc2 wo wf wm2 vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=7 ; matches xmwc1
* One unit of the large side's cascode takes its gate from the mirror's diode, so the pair's drains
* part by about an eighth of the mirror's drain difference (vdda - vtop less the diode's Vsg). The
* short pair's drain sensitivity then cancels the mirror's, which held vctrl 1.3 mV above vtop at ff.
xmwc3 wo wd wm2 vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; the eighth unit
* mirror
xmw3 wd wd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt, diode near vtop like the output
xmw4 wo wd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 ; L 0.5 keeps the mirror pole 3 times above the loop

* output and sense switches
* Both open on the first edge when pull falls, and the tail stops one gate later, so the
* buffer's own turn-off reaches wo alone.
xmwfn wf pull vctrl vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 um put a pole on wf near the crossover
xmwfp wf pullb vctrl vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the nfet, as in the output gate
xmtn vctrl pull wo vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half the pfet, so their charges cancel
xmtp vctrl pullb wo vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; about 0.5 kohm
* wo is held low while off. Left to float it rose to vdda and the output switch leaked 5 nA into vctrl at ss.
xmwz wo pulldb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sinks the off mirror's leak

* enable delays
xmpld pulld pullb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the tail switch
xmnld pulld pullb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpldb pulldb pulld vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnldb pulldb pulld vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CLAMP
xmkt ktail nref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 ; fast trip
xmk1 k1 vctrl ktail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; short for speed
xmk2 k2 vbot ktail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; short for speed
xmk3 k1 k1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk4 k2 k1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmki1p kb k2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmki1n kb k2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmki2p kg kb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmki2n kg kb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkc kc1 pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=120 ; 1.5 Icp
xmks vctrl kg kc1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; clamp switch

* WIRE LOAD
cw_presetb presetb vssa 1f
cw_pull pull vssa 1f
cw_npl npl vssa 1f
cw_pullb pullb vssa 1f
cw_enb enb vssa 1f
cw_nen1 nen1 vssa 1f
cw_nen2 nen2 vssa 1f
cw_ena ena vssa 1f
cw_gu gu vssa 1f
cw_ngu ngu vssa 1f
cw_gud gud vssa 1f
cw_gd gd vssa 1f
cw_gdd gdd vssa 1f
cw_ngdn ngdn vssa 1f
cw_gdn gdn vssa 1f
cw_pb1 pb1 vssa 1f
cw_pcas pcas vssa 1f
cw_nx nx vssa 1f
cw_ncas ncas vssa 1f
cw_pl4 pl4 vssa 1f
cw_pl0 pl0 vssa 1f
cw_ql0 ql0 vssa 1f
cw_pl1 pl1 vssa 1f
cw_ql1 ql1 vssa 1f
cw_pl2 pl2 vssa 1f
cw_ql2 ql2 vssa 1f
cw_nref nref vssa 1f
cw_nr1 nr1 vssa 1f
cw_nu1 nu1 vssa 1f
cw_pref pref vssa 1f
cw_pr1 pr1 vssa 1f
cw_po1 po1 vssa 1f
cw_ux ux vssa 1f
cw_dx dx vssa 1f
cw_no1 no1 vssa 1f
cw_dump dump vssa 1f
cw_atail atail vssa 1f
cw_a1 a1 vssa 1f
cw_a2 a2 vssa 1f
cw_az az vssa 1f
cw_ktail ktail vssa 1f
cw_k1 k1 vssa 1f
cw_k2 k2 vssa 1f
cw_kb kb vssa 1f
cw_kg kg vssa 1f
cw_kc1 kc1 vssa 1f
cw_pw pw vssa 1f
cw_nw nw vssa 1f
cw_wt wt vssa 1f
cw_wcs wcs vssa 1f
cw_wd wd vssa 1f
cw_wm1 wm1 vssa 1f
cw_wm2 wm2 vssa 1f
cw_wo wo vssa 1f
cw_wf wf vssa 1f
cw_pulld pulld vssa 1f
cw_pulldb pulldb vssa 1f
.ends
