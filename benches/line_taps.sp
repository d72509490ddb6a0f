* Tap level shifters with their buffer and PFD loads and wires, as the IP's line sees them

* LEVEL SHIFTERS
xshift tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 ls12 vreg vdda 0 tapshifters

* PFD INPUTS
xpfd0 ls0 vdda 0 tapshifters_pfdload
xpfd12 ls12 vdda 0 tapshifters_pfdload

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
