* Nepramp channel

.subckt nepramp_chan vdd vss clk vref rst_n code0 code1 code2 code3 code4 code5 code6 out bias_ok

* current source and its loop
xota vdd vss x vref vgp vbn nepramp_ota
xisrc vdd vss vref x ph1 ph1b ph2 ph2b vgp vgc vbn bias_ok nepramp_isrc
xramp vdd vss vgp vgc x ramp rst_g nepramp_ramp

* threshold and comparator
xdac vdd vss vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 selb0 selb1 selb2 selb3 selb4 selb5 selb6 vth nepramp_dac
xcomp vdd vss ramp vth vgp vgc fire nepramp_comp

* edge paths and control
xclkgen vdd vss clk ph1 ph1b ph2 ph2b arm force fire rst_g run busy out nepramp_clkgen
xctrl vdd vss clk rst_n run busy bias_ok code0 code1 code2 code3 code4 code5 code6
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 selb0 selb1 selb2 selb3 selb4 selb5 selb6 arm force nepramp_ctrl

* wire estimates between blocks
Cwvgp vgp vss 30f
Cwvgc vgc vss 30f
Cwx x vss 15f
Cwvth vth vss 20f
Cwramp ramp vss 10f
Cwfire fire vss 10f
Cwrst_g rst_g vss 10f
Cwclk clk vss 20f
Cwph1 ph1 vss 10f
Cwph2 ph2 vss 10f
Cwsel0 sel0 vss 10f
Cwsel1 sel1 vss 10f
Cwsel2 sel2 vss 10f
Cwsel3 sel3 vss 10f
Cwsel4 sel4 vss 10f
Cwsel5 sel5 vss 10f
Cwsel6 sel6 vss 10f
Cwselb0 selb0 vss 10f
Cwselb1 selb1 vss 10f
Cwselb2 selb2 vss 10f
Cwselb3 selb3 vss 10f
Cwselb4 selb4 vss 10f
Cwselb5 selb5 vss 10f
Cwselb6 selb6 vss 10f
.ends nepramp_chan
