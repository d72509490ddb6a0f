Model bench: pump currents and control-node admittance

* The driver puts the corner's header, the cells and this scalar ahead of this text: level, the
* vctrl of the measurements, in the middle of the lock points.

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ven en 0 {vdd}
vwake wake 0 0
* band 4, the first that the search tries; the band sets the regulator's source, which vctrl does not see
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 {vdd}
xbias en ib_cp ib_reg ib_det ib_trim vtop vbot vdda 0 bias
xddet ddet ddet vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xdtrim dtrim dtrim vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
vadet ddet ib_det 0
vatrim dtrim ib_trim 0
cw_ib_cp ib_cp 0 10f
cw_ib_reg ib_reg 0 10f
cw_vtop vtop 0 10f
cw_vbot vbot 0 10f

* PFD OUTPUTS AND LOGIC LEVELS
vup upsrc 0 0
vupb upbsrc 0 {vdd}
vdn dnsrc 0 0
vdnb dnbsrc 0 {vdd}
rup upsrc up 50
rupb upbsrc upb 50
rdn dnsrc dn 50
rdnb dnbsrc dnb 50
vpreset preset 0 0
vrefok refok 0 {vdd}
vcode0 icp0 0 0
vcode1 icp1 0 0
vcode2 icp2 0 {vdd}

* CONTROL NODE
* One source holds vctrl and carries the AC drive, so its current is the pump's and its admittance
* is that of the whole node: filter, pump output, regulator input and wire.
vctrl vctrl 0 dc 1 ac 1
xcp up upb dn dnb en preset refok icp0 icp1 icp2 ib_cp vtop vbot vctrl vdda 0 chargepump
xfilt vctrl 0 loopfilter
xreg vctrl vreg en wake band0 band1 band2 ib_reg vdda 0 regulator
cw_vctrl vctrl 0 10f
cw_vreg vreg 0 10f

* FILTER ALONE
vfilter filter 0 dc 1 ac 1
xfilter filter 0 loopfilter

* As in the line deck, operating points start with gmin stepping.
.options noopiter

.control
let supply = @vdda[dc]

* PUMP CURRENTS
* Every operating point of the pump needs gmin stepping, about 500 iterations, so the currents are
* read at one level; they move by about 0.02 % over the control range. The idle current holds the
* clamp and leakage, which the driver takes from the other two.
alter vctrl dc = $&level
alter vfilter dc = $&level
foreach code 0 1 2 3 4 5 6 7
  let code0_v = ($code - 2*floor($code/2))*supply
  let code1_v = (floor($code/2) - 2*floor($code/4))*supply
  let code2_v = floor($code/4)*supply
  alter vcode0 dc = $&code0_v
  alter vcode1 dc = $&code1_v
  alter vcode2 dc = $&code2_v
  foreach state 0 1 2
    let up_v = ($state eq 1)*supply
    let dn_v = ($state eq 2)*supply
    let upb_v = supply - up_v
    let dnb_v = supply - dn_v
    alter vup dc = $&up_v
    alter vupb dc = $&upb_v
    alter vdn dc = $&dn_v
    alter vdnb dc = $&dnb_v
    if ($state ne 0) or ($code eq 4)
      op
      let current = i(vctrl)
      echo "PUMP $code $state $&level $&current"
      destroy all
    end
  end
end

* CONTROL NODE AND FILTER
* Pump idle at code 4; the filter alone is driven by its own source at the same level.
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = $&supply
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = 0
alter vdnb dc = $&supply
ac dec 10 1e5 1e8
set wr_singlescale
wrdata node.dat i(vctrl) i(vfilter)
rusage all
.endc
.end
