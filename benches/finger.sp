* ADC finger: clock wire, NMOS sampling switch, MIM sampling capacitor, ADC input at 0.9 V through 50 ohm
.subckt finger clk vssa
rwire clk gate 10
cwire gate vssa 20f
xsw vin_adc top gate vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs top vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
rsrc vin_adc vcm 50
* ADC input leakage; also gives the sampling plate a DC path while the switch is off
rleak top vcm 1g
vcm vcm vssa 0.9
.ends
