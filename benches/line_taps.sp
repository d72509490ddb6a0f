* Tap level shifters with their buffer loads and wires, as the IP's line sees them

* LEVEL SHIFTERS
xls0 tap0 ls0 vreg vdda 0 levelshift
xls1 tap1 ls1 vreg vdda 0 levelshift
xls2 tap2 ls2 vreg vdda 0 levelshift
xls3 tap3 ls3 vreg vdda 0 levelshift
xls4 tap4 ls4 vreg vdda 0 levelshift
xls5 tap5 ls5 vreg vdda 0 levelshift
xls6 tap6 ls6 vreg vdda 0 levelshift
xls7 tap7 ls7 vreg vdda 0 levelshift
xls8 tap8 ls8 vreg vdda 0 levelshift
xls9 tap9 ls9 vreg vdda 0 levelshift
xls10 tap10 ls10 vreg vdda 0 levelshift
xls11 tap11 ls11 vreg vdda 0 levelshift
xls12 tap12 ls12 vreg vdda 0 levelshift

* BUFFER LOADS
cload0 ls0 0 10f
cload1 ls1 0 10f
cload2 ls2 0 10f
cload3 ls3 0 10f
cload4 ls4 0 10f
cload5 ls5 0 10f
cload6 ls6 0 10f
cload7 ls7 0 10f
cload8 ls8 0 10f
cload9 ls9 0 10f
cload10 ls10 0 10f
cload11 ls11 0 10f
cload12 ls12 0 10f

* WIRES
cw_tap0 tap0 0 10f
cw_tap1 tap1 0 10f
cw_tap2 tap2 0 10f
cw_tap3 tap3 0 10f
cw_tap4 tap4 0 10f
cw_tap5 tap5 0 10f
cw_tap6 tap6 0 10f
cw_tap7 tap7 0 10f
cw_tap8 tap8 0 10f
cw_tap9 tap9 0 10f
cw_tap10 tap10 0 10f
cw_tap11 tap11 0 10f
cw_tap12 tap12 0 10f
cw_ls0 ls0 0 10f
cw_ls1 ls1 0 10f
cw_ls2 ls2 0 10f
cw_ls3 ls3 0 10f
cw_ls4 ls4 0 10f
cw_ls5 ls5 0 10f
cw_ls6 ls6 0 10f
cw_ls7 ls7 0 10f
cw_ls8 ls8 0 10f
cw_ls9 ls9 0 10f
cw_ls10 ls10 0 10f
cw_ls11 ls11 0 10f
cw_ls12 ls12 0 10f
