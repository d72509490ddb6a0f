.subckt outbuf in trim0 trim1 trim2 trim3 trim4 trim5 ibias out vdda vssa

* BIAS
xmdiode ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; takes 10 uA
xrfilter ibias pbias vssa sky130_fd_pr__res_xhigh_po w=0.35 l=8 ; 46 kohm, isolates shared ibias
xcpbias vdda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1 pF gate hold
xmpcopy nbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA copy
xmndiode nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnbias vssa nbias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1 pF gate hold

* CURRENT-LIMITED TRIM STAGE
* Keep the switches near 3 um: wider ones dump the source node's charge onto ramp at the start of the edge, which shrinks the low-code steps, and narrower ones start to limit the current themselves and follow the corner.
xmpsource sourcep pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=38 ; 380 uA pull-up
xmpswitch ramp in sourcep vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnswitch ramp in sourcen vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnsource sourcen nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38 ; pull-down limit

* TRIM CAPACITORS
* A unit is a pfet whose channel forms below about vdda - 0.6 V only while its source and drain are high, so it loads the whole 0 to vdda/2 rise of ramp when on and only its depletion charge when off.
xctrim0 ctrl0 ramp ctrl0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 unit
xctrim1 ctrl1 ramp ctrl1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xctrim2 ctrl2 ramp ctrl2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xctrim3 ctrl3 ramp ctrl3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xctrim4 ctrl4 ramp ctrl4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xctrim5 ctrl5 ramp ctrl5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32

* TRIM BIT BUFFERS
* Each unit gets its own driver: the channel charge leaves through it on every edge, and a shared driver made the small groups worth more than their weight.
xmbn0 trimb0 trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp0 trimb0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcn0 ctrl0 trimb0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcp0 ctrl0 trimb0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbn1 trimb1 trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp1 trimb1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcn1 ctrl1 trimb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xmcp1 ctrl1 trimb1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xmbn2 trimb2 trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp2 trimb2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcn2 ctrl2 trimb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xmcp2 ctrl2 trimb2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xmbn3 trimb3 trim3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp3 trimb3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcn3 ctrl3 trimb3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xmcp3 ctrl3 trimb3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xmbn4 trimb4 trim4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp4 trimb4 trim4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcn4 ctrl4 trimb4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xmcp4 ctrl4 trimb4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xmbn5 trimb5 trim5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp5 trimb5 trim5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcn5 ctrl5 trimb5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xmcp5 ctrl5 trimb5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32

* DRIVER CHAIN
xmn1 drive1 ramp vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small load on ramp
xmp1 drive1 ramp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmn2 drive2 drive1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp2 drive2 drive1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast rise, out falls
xmn3 out drive2 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; sharp finger fall
xmp3 out drive2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS
cw_pbias pbias vssa 1f
cw_nbias nbias vssa 1f
cw_sourcep sourcep vssa 1f
cw_sourcen sourcen vssa 1f
cw_ramp ramp vssa 1f
cw_drive1 drive1 vssa 1f
cw_drive2 drive2 vssa 1f
cw_trimb0 trimb0 vssa 1f
cw_trimb1 trimb1 vssa 1f
cw_trimb2 trimb2 vssa 1f
cw_trimb3 trimb3 vssa 1f
cw_trimb4 trimb4 vssa 1f
cw_trimb5 trimb5 vssa 1f
cw_ctrl0 ctrl0 vssa 1f
cw_ctrl1 ctrl1 vssa 1f
cw_ctrl2 ctrl2 vssa 1f
cw_ctrl3 ctrl3 vssa 1f
cw_ctrl4 ctrl4 vssa 1f
cw_ctrl5 ctrl5 vssa 1f
.ends
