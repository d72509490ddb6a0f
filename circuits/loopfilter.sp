.subckt loopfilter vctrl vssa
xc vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 ; 5 pF
.ends
