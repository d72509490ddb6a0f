.subckt loopfilter vctrl vssa
xc vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8 ; 10 pF, so that the pump code table holds 3 to 8 MHz at every corner
.ends
