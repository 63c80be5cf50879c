* Comparator bias as in the channel

* loop current at the corner's MIM capacitance, with vref at its value in the channel
.param csc = {sw_cap_mim_ca*pow(21.5 + sw_cap_mim_dw*1e6, 2)}
.param iloop = {2*csc*10e6*0.553/(1 - 0.14/2)}

* mirror reference branch as in the ramp, four units with their cascodes
ibias vgp 0 {iloop}
xr0 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xr1 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xr2 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xr3 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xc0 vgp vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1
xc1 vgp vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1
xc2 vgp vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1
xc3 vgp vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1
cwvgp vgp 0 30f

* cascode gate legs of the current source
xmpb vbn vgp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xmnb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmgs vgc vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmgb vgc vgc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
cwvgc vgc 0 30f
