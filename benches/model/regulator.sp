Model bench: regulator transfer at each lock point, loaded by the line's average current

* The driver puts the corner's header, the cells and these vectors ahead of this text: for each
* lock point point_band, point_vctrl, point_vreg, point_current and point_conductance.

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ven en 0 {vdd}
vwake wake 0 0
* set to each point's band below, because the band sets the regulator's source
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias
xdcp dcp dcp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xddet ddet ddet vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xdtrim dtrim dtrim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
vacp dcp ib_cp 0
vadet ddet ib_det 0
vatrim dtrim ib_trim 0
cw_ib_reg ib_reg 0 10f
cw_vtop vtop 0 10f
cw_vbot vbot 0 10f

* REGULATOR
vctrl vctrl 0 dc 1 ac 1
xreg vctrl vreg en wake band0 band1 band2 ib_reg vdda 0 regulator
cw_vctrl vctrl 0 10f
cw_vreg vreg 0 10f

* LINE AS ITS AVERAGE LOAD
* The line draws charge in pulses. At a lock point its average current and that current's slope
* against vreg, from the line transients, become a current source and a conductance.
rline vreg 0 1g
iline vreg 0 dc 0

* As in the line deck, operating points start with gmin stepping.
.options noopiter

.control
set wr_singlescale
set appendwrite
let supply = @vdda[dc]
let point = 0
while point lt length(point_vctrl)
  let band = point_band[point]
  let band0_v = (band - 2*floor(band/2))*supply
  let band1_v = (floor(band/2) - 2*floor(band/4))*supply
  let band2_v = floor(band/4)*supply
  alter vband0 dc = $&band0_v
  alter vband1 dc = $&band1_v
  alter vband2 dc = $&band2_v
  let control = point_vctrl[point]
  let resistance = 1/point_conductance[point]
  let offset = point_current[point] - point_conductance[point]*point_vreg[point]
  alter vctrl dc = $&control
  alter rline = $&resistance
  alter iline dc = $&offset
  op
  let vreg_op = v(vreg)
  let load = i(vctrl)
  echo "OPERATING $&point $&band $&control $&vreg_op"
  destroy all
  ac dec 20 1e5 1e9
  wrdata regulator.dat v(vreg)
  destroy all
  let point = point + 1
end
rusage all
.endc
.end
