.subckt retsa ref_in ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 en wake preset gate start band0 band1 band2 icp0 icp1 icp2
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5
+ msel0 msel1 msel2 msel3 rsel0 rsel1 rsel2 rsel3 zero run rst cmpclk os0 os1 os2 os3 os4 os5
+ clk_logic refok early lockok cmpp cmpn vdda vssa

* REFERENCE AND LOGIC CLOCK
xrx ref_in gate ck ckg refok vreg vdda vssa refrx
xdiv ck clk_logic vdda vssa tspcdiv2

* BIAS
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda vssa bias

* LOOP
xpfd t0 t12 start up upb dn dnb early lockok vdda vssa pfd
xcp up upb dn dnb en preset refok icp0 icp1 icp2 ib_cp vtop vbot vctrl vdda vssa chargepump
xfilt vctrl vssa loopfilter
xreg vctrl vreg en wake band0 band1 band2 ib_reg vdda vssa regulator

* LINE AND LEVEL SHIFTERS
xline ckg band0 band1 band2 wake tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vreg vdda vssa delayline
xshift tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 t0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 t12 vreg vdda vssa tapshifters

* OUTPUT BUFFERS
* The dummy buffer gives t0 the same load as the other shifter outputs.
xbuf0 t0 vssa vssa vssa vssa vssa vdda ib_trim dummy_out vdda vssa outbuf
xbuf1 ls1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 ib_trim ph1 vdda vssa outbuf
xbuf2 ls2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 ib_trim ph2 vdda vssa outbuf
xbuf3 ls3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 ib_trim ph3 vdda vssa outbuf
xbuf4 ls4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 ib_trim ph4 vdda vssa outbuf
xbuf5 ls5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 ib_trim ph5 vdda vssa outbuf
xbuf6 ls6 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 ib_trim ph6 vdda vssa outbuf
xbuf7 ls7 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 ib_trim ph7 vdda vssa outbuf
xbuf8 ls8 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 ib_trim ph8 vdda vssa outbuf
xbuf9 ls9 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 ib_trim ph9 vdda vssa outbuf
xbuf10 ls10 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 ib_trim ph10 vdda vssa outbuf
xbuf11 ls11 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 ib_trim ph11 vdda vssa outbuf
xbuf12 t12 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 ib_trim ph12 vdda vssa outbuf
cw_dummy_out dummy_out vssa 30f

* SKEW DETECTOR
xdet ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 msel0 msel1 msel2 msel3 rsel0 rsel1 rsel2 rsel3 zero run rst ib_det intp intn
+ vdda vssa skewdet
xcmp cmpclk intp intn os0 os1 os2 os3 os4 os5 cmpp cmpn vdda vssa strongarm

* WIRE LOADS BETWEEN BLOCKS
cw_ck ck vssa 10f
cw_ckg ckg vssa 10f
cw_ib_cp ib_cp vssa 10f
cw_ib_reg ib_reg vssa 10f
cw_ib_det ib_det vssa 10f
cw_ib_trim ib_trim vssa 10f
cw_vtop vtop vssa 10f
cw_vbot vbot vssa 10f
cw_up up vssa 10f
cw_upb upb vssa 10f
cw_dn dn vssa 10f
cw_dnb dnb vssa 10f
cw_vctrl vctrl vssa 10f
cw_vreg vreg vssa 10f
cw_t0 t0 vssa 10f
cw_t12 t12 vssa 10f
cw_intp intp vssa 10f
cw_intn intn vssa 10f
cw_tap0 tap0 vssa 10f
cw_tap1 tap1 vssa 10f
cw_tap2 tap2 vssa 10f
cw_tap3 tap3 vssa 10f
cw_tap4 tap4 vssa 10f
cw_tap5 tap5 vssa 10f
cw_tap6 tap6 vssa 10f
cw_tap7 tap7 vssa 10f
cw_tap8 tap8 vssa 10f
cw_tap9 tap9 vssa 10f
cw_tap10 tap10 vssa 10f
cw_tap11 tap11 vssa 10f
cw_tap12 tap12 vssa 10f
cw_ls1 ls1 vssa 10f
cw_ls2 ls2 vssa 10f
cw_ls3 ls3 vssa 10f
cw_ls4 ls4 vssa 10f
cw_ls5 ls5 vssa 10f
cw_ls6 ls6 vssa 10f
cw_ls7 ls7 vssa 10f
cw_ls8 ls8 vssa 10f
cw_ls9 ls9 vssa 10f
cw_ls10 ls10 vssa 10f
cw_ls11 ls11 vssa 10f
.ends
