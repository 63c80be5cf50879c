* Nepramp ramp

.subckt nepramp_ramp vdd vss vgp vgc x ramp rst_g

* mirror reference branch into x, four units with their cascodes
xmr0 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xmr1 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xmr2 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xmr3 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xcr0 x vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1
xcr1 x vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1
xcr2 x vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1
xcr3 x vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1

* output branch into the ramp, four units with their cascodes
xmo0 no vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xmo1 no vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xmo2 no vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xmo3 no vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xco0 ramp vgc no vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1
xco1 ramp vgc no vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1
xco2 ramp vgc no vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1
xco3 ramp vgc no vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1

* ramp capacitor
* Sized by the settle bench at tt, with the comparator on the ramp: 2 Csc/(1 - a/2) is 2.00 pF,
* and the ramp node holds 0.29 pF besides Cr. Then raised 0.9% so that the whole channel's gain
* error at tt (-1.6%) and at ss_hot (+1.7%) sit either side of zero (gain and func benches).
xcr ramp vss sky130_fd_pr__cap_mim_m3_1 w=29.38 l=29.38

* empty the ramp
xrst ramp rst_g vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1

* wire estimates
cwnr nr vss 10f
cwno no vss 10f

.ends nepramp_ramp
