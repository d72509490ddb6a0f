Model bench: noise currents of the phase-12 path's switching nodes at mid-transition, and the regulator's output noise

* The driver puts the corner's header, the cells and these parameters ahead of this text:
* control, lock_vreg, current and conductance at the lock point, vreg (the line's mean supply in the
* quiet transient), bit0 to bit2 (the lock band), and for each copy the held voltages, named
* copy_node, read from the quiet transient at the instant the copy's own node crosses mid-swing.
* It also writes the copies, one a node: every other switching node of the copy's block is held by an
* ideal source at that instant's value, and the copy's node at its mid-swing level through a source
* whose current h_COPY reads, swept from 10 kHz to 1 GHz into node_noise_COPY.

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

* The default solver, because KLU breaks .noise
.options noopiter

.control
set wr_singlescale
op
let vreg_op = v(vreg_out)
echo "REGULATOR_OP $&vreg_op"
destroy all

* Regulator output noise
* The sweep leaves its integrated noise as the current plot, and its spectrum in noise1.
noise v(vreg_out) vctrl dec 10 1e3 1e10
setplot noise1
wrdata regulator_noise.dat onoise_spectrum
destroy all
rusage all
.endc
.end
