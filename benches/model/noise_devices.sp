Model bench: noise currents of the phase-12 path's switching nodes at mid-transition, and the regulator's output noise

* The driver puts the corner's header, the cells and these parameters ahead of this text:
* control, lock_vreg, current and conductance at the lock point, vreg (the line's mean supply in the
* quiet transient), bit0 to bit2 (the lock band), frequency (where the node currents are read, Hz), and for each copy below the held voltages,
* named copy_node, read from the quiet transient at the instant the copy's own node crosses mid-swing.
* Every other node of the copy's block is held by an ideal source at that instant's value, and the
* copy's node at its mid-swing level through h_COPY, whose output voltage is the node's noise current.

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ven en 0 {vdd}
vwake wake 0 0
vline_supply vline 0 {vreg}
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias
xdcp dcp dcp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xddet ddet ddet vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xdtrim dtrim dtrim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=18 ; nine buffers
vacp dcp ib_cp 0
vadet ddet ib_det 0
vatrim dtrim ib_trim 0
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}
vbb0 bandb0 0 {(1 - bit0)*vdd}
vbb1 bandb1 0 {(1 - bit1)*vdd}
vbb2 bandb2 0 {(1 - bit2)*vdd}

* REGULATOR WITH THE LINE AS ITS AVERAGE LOAD
* A controlled source stands for the load's slope, so that it adds no resistor noise.
vctrl vctrl 0 dc {control} ac 1
xreg vctrl vreg_out en wake band0 band1 band2 ib_reg vdda 0 regulator
gline vreg_out 0 vreg_out 0 {conductance}
iline vreg_out 0 {current - conductance*lock_vreg}
cw_vreg vreg_out 0 10f

* LINE STAGE, MID AND OUT NODES
xline_mid line_mid_in line_mid_out band0 band1 band2 bandb0 bandb1 bandb2 vline vdda 0 delaystage
vline_mid_in line_mid_in 0 {line_mid_in}
vline_mid_out line_mid_out 0 {line_mid_out}
vline_mid xline_mid.mid 0 {line_mid_mid}
hline_mid h_line_mid 0 vline_mid 1

xline_tap line_tap_in line_tap_out band0 band1 band2 bandb0 bandb1 bandb2 vline vdda 0 delaystage
vline_tap_in line_tap_in 0 {line_tap_in}
vline_tap_mid xline_tap.mid 0 {line_tap_mid}
vline_tap line_tap_out 0 {line_tap_out}
hline_tap h_line_tap 0 vline_tap 1

* RECEIVER
xrx_refb rx_refb_in vdda rx_refb_ck rx_refb_ckg rx_refb_ok vline vdda 0 refrx
vrx_refb_in rx_refb_in 0 {rx_refb_in}
vrx_refb_reft xrx_refb.reft 0 {rx_refb_reft}
vrx_refb_ckgb xrx_refb.ckgb 0 {rx_refb_ckgb}
vrx_refb_ckg rx_refb_ckg 0 {rx_refb_ckg}
vrx_refb_sync xrx_refb.gate_sync 0 {rx_refb_sync}
vrx_refb xrx_refb.refb 0 {rx_refb_refb}
hrx_refb h_rx_refb 0 vrx_refb 1

xrx_reft rx_reft_in vdda rx_reft_ck rx_reft_ckg rx_reft_ok vline vdda 0 refrx
vrx_reft_in rx_reft_in 0 {rx_reft_in}
vrx_reft_refb xrx_reft.refb 0 {rx_reft_refb}
vrx_reft_ckgb xrx_reft.ckgb 0 {rx_reft_ckgb}
vrx_reft_ckg rx_reft_ckg 0 {rx_reft_ckg}
vrx_reft_sync xrx_reft.gate_sync 0 {rx_reft_sync}
vrx_reft xrx_reft.reft 0 {rx_reft_reft}
hrx_reft h_rx_reft 0 vrx_reft 1

xrx_ckgb rx_ckgb_in vdda rx_ckgb_ck rx_ckgb_ckg rx_ckgb_ok vline vdda 0 refrx
vrx_ckgb_in rx_ckgb_in 0 {rx_ckgb_in}
vrx_ckgb_refb xrx_ckgb.refb 0 {rx_ckgb_refb}
vrx_ckgb_reft xrx_ckgb.reft 0 {rx_ckgb_reft}
vrx_ckgb_ckg rx_ckgb_ckg 0 {rx_ckgb_ckg}
vrx_ckgb_sync xrx_ckgb.gate_sync 0 {rx_ckgb_sync}
vrx_ckgb xrx_ckgb.ckgb 0 {rx_ckgb_ckgb}
hrx_ckgb h_rx_ckgb 0 vrx_ckgb 1

xrx_ckg rx_ckg_in vdda rx_ckg_ck rx_ckg_ckg rx_ckg_ok vline vdda 0 refrx
vrx_ckg_in rx_ckg_in 0 {rx_ckg_in}
vrx_ckg_refb xrx_ckg.refb 0 {rx_ckg_refb}
vrx_ckg_reft xrx_ckg.reft 0 {rx_ckg_reft}
vrx_ckg_ckgb xrx_ckg.ckgb 0 {rx_ckg_ckgb}
vrx_ckg_sync xrx_ckg.gate_sync 0 {rx_ckg_sync}
vrx_ckg rx_ckg_ckg 0 {rx_ckg_ckg}
hrx_ckg h_rx_ckg 0 vrx_ckg 1

* TAP12 LEVEL SHIFTER
xls_inb ls_inb_in ls_inb_out vline vdda 0 levelshift
vls_inb_in ls_inb_in 0 {ls_inb_in}
vls_inb_inbuf xls_inb.inbuf 0 {ls_inb_inbuf}
vls_inb_left xls_inb.left 0 {ls_inb_left}
vls_inb_right xls_inb.right 0 {ls_inb_right}
vls_inb_out ls_inb_out 0 {ls_inb_out}
vls_inb xls_inb.inb 0 {ls_inb_inb}
hls_inb h_ls_inb 0 vls_inb 1

xls_inbuf ls_inbuf_in ls_inbuf_out vline vdda 0 levelshift
vls_inbuf_in ls_inbuf_in 0 {ls_inbuf_in}
vls_inbuf_inb xls_inbuf.inb 0 {ls_inbuf_inb}
vls_inbuf_left xls_inbuf.left 0 {ls_inbuf_left}
vls_inbuf_right xls_inbuf.right 0 {ls_inbuf_right}
vls_inbuf_out ls_inbuf_out 0 {ls_inbuf_out}
vls_inbuf xls_inbuf.inbuf 0 {ls_inbuf_inbuf}
hls_inbuf h_ls_inbuf 0 vls_inbuf 1

xls_left ls_left_in ls_left_out vline vdda 0 levelshift
vls_left_in ls_left_in 0 {ls_left_in}
vls_left_inb xls_left.inb 0 {ls_left_inb}
vls_left_inbuf xls_left.inbuf 0 {ls_left_inbuf}
vls_left_right xls_left.right 0 {ls_left_right}
vls_left_out ls_left_out 0 {ls_left_out}
vls_left xls_left.left 0 {ls_left_left}
hls_left h_ls_left 0 vls_left 1

xls_right ls_right_in ls_right_out vline vdda 0 levelshift
vls_right_in ls_right_in 0 {ls_right_in}
vls_right_inb xls_right.inb 0 {ls_right_inb}
vls_right_inbuf xls_right.inbuf 0 {ls_right_inbuf}
vls_right_left xls_right.left 0 {ls_right_left}
vls_right_out ls_right_out 0 {ls_right_out}
vls_right xls_right.right 0 {ls_right_right}
hls_right h_ls_right 0 vls_right 1

xls_out ls_out_in ls_out_out vline vdda 0 levelshift
vls_out_in ls_out_in 0 {ls_out_in}
vls_out_inb xls_out.inb 0 {ls_out_inb}
vls_out_inbuf xls_out.inbuf 0 {ls_out_inbuf}
vls_out_left xls_out.left 0 {ls_out_left}
vls_out_right xls_out.right 0 {ls_out_right}
vls_out ls_out_out 0 {ls_out_out}
hls_out h_ls_out 0 vls_out 1

* PHASE-12 BUFFER AT MIDCODE
xbuf_ramp buf_ramp_in 0 0 0 0 0 vdda ib_trim buf_ramp_out vdda 0 outbuf
vbuf_ramp_in buf_ramp_in 0 {buf_ramp_in}
vbuf_ramp_drive1 xbuf_ramp.drive1 0 {buf_ramp_drive1}
vbuf_ramp_drive2 xbuf_ramp.drive2 0 {buf_ramp_drive2}
vbuf_ramp_out buf_ramp_out 0 {buf_ramp_out}
vbuf_ramp xbuf_ramp.ramp 0 {buf_ramp_ramp}
hbuf_ramp h_buf_ramp 0 vbuf_ramp 1

xbuf_drive1 buf_drive1_in 0 0 0 0 0 vdda ib_trim buf_drive1_out vdda 0 outbuf
vbuf_drive1_in buf_drive1_in 0 {buf_drive1_in}
vbuf_drive1_ramp xbuf_drive1.ramp 0 {buf_drive1_ramp}
vbuf_drive1_drive2 xbuf_drive1.drive2 0 {buf_drive1_drive2}
vbuf_drive1_out buf_drive1_out 0 {buf_drive1_out}
vbuf_drive1 xbuf_drive1.drive1 0 {buf_drive1_drive1}
hbuf_drive1 h_buf_drive1 0 vbuf_drive1 1

xbuf_drive2 buf_drive2_in 0 0 0 0 0 vdda ib_trim buf_drive2_out vdda 0 outbuf
vbuf_drive2_in buf_drive2_in 0 {buf_drive2_in}
vbuf_drive2_ramp xbuf_drive2.ramp 0 {buf_drive2_ramp}
vbuf_drive2_drive1 xbuf_drive2.drive1 0 {buf_drive2_drive1}
vbuf_drive2_out buf_drive2_out 0 {buf_drive2_out}
vbuf_drive2 xbuf_drive2.drive2 0 {buf_drive2_drive2}
hbuf_drive2 h_buf_drive2 0 vbuf_drive2 1

xbuf_out buf_out_in 0 0 0 0 0 vdda ib_trim buf_out_out vdda 0 outbuf
vbuf_out_in buf_out_in 0 {buf_out_in}
vbuf_out_ramp xbuf_out.ramp 0 {buf_out_ramp}
vbuf_out_drive1 xbuf_out.drive1 0 {buf_out_drive1}
vbuf_out_drive2 xbuf_out.drive2 0 {buf_out_drive2}
vbuf_out buf_out_out 0 {buf_out_out}
hbuf_out h_buf_out 0 vbuf_out 1

.options noopiter

.control
set wr_singlescale
op
let vreg_op = v(vreg_out)
echo "REGULATOR_OP $&vreg_op"
destroy all

* Node currents, one analysis a node. Each takes vctrl as its nominal input, which the copies do not
* see, because only the output noise is read.
foreach copy line_mid line_tap rx_refb rx_reft rx_ckgb rx_ckg ls_inb ls_inbuf ls_left ls_right ls_out buf_ramp buf_drive1 buf_drive2 buf_out
  noise v(h_$copy) vctrl lin 1 $&frequency $&frequency
  let density = onoise_spectrum
  echo "NODE_NOISE $copy $&density"
  destroy all
end

* Regulator output noise
* The sweep leaves its integrated noise as the current plot, and its spectrum in noise1.
noise v(vreg_out) vctrl dec 10 1e3 1e10
setplot noise1
wrdata regulator_noise.dat onoise_spectrum
destroy all
rusage all
.endc
.end
