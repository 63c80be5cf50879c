* Nepramp ramp

.subckt nepramp_ramp vdd vss vgp vgc x ramp rst_g

* mirror reference branch into x, four units with their cascodes
xmr0 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1 $ mirror unit, 3 uA at 0.3 uA/um, gm/ID near 7 scaled from L 4 of the tt table, 0.26% ratio sigma (80 seeds)
xmr1 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1 $ mirror unit
xmr2 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1 $ mirror unit
xmr3 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1 $ mirror unit
xcr0 x vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1 $ cascode, gm/ID near 17 at L 0.5, tt table, 0.13 V above Vdsat with x at 0.645 V at ss_cold
xcr1 x vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1 $ cascode
xcr2 x vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1 $ cascode
xcr3 x vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1 $ cascode

* output branch into the ramp, four units with their cascodes
xmo0 no vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1 $ mirror unit, matched to xmr0
xmo1 no vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1 $ mirror unit
xmo2 no vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1 $ mirror unit
xmo3 no vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1 $ mirror unit
xco0 ramp vgc no vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1 $ cascode, saturated with the ramp at 0.6 V
xco1 ramp vgc no vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1 $ cascode
xco2 ramp vgc no vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1 $ cascode
xco3 ramp vgc no vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1 $ cascode

* ramp capacitor
* Sized by the settle bench at tt, with the comparator on the ramp: 2 Csc/(1 - a/2) is 2.00 pF,
* and the ramp node holds 0.29 pF besides Cr. Then raised 0.9% so that the whole channel's gain
* error at tt (-1.6%) and at ss_hot (+1.7%) sit either side of zero (gain and func benches).
xcr ramp vss sky130_fd_pr__cap_mim_m3_1 w=29.38 l=29.38

* empty the ramp
xrst ramp rst_g vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1 $ Ron*Cr 0.23 ns at ss_hot, off leak 0.011% of I at ff_hot (isrc_reset bench)

* take back the reset switch's charge
* Its channel charge and gate feedthrough grow with vdd and set where the ramp starts. A half-size
* dummy on the ramp, driven by the complement of rst_g, returns most of both in proportion to vdd.
xrstd ramp rst_gb ramp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 5 um (half of xrst) started the ramp at +2.7 mV, close to tap 2 less the offset; 4 um gives about +1.6 mV (supply bench, tt)
xrstn rst_gb rst_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives the dummy's 10 fF within tens of ps
xrstp rst_gb rst_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice the NMOS for a balanced edge

.ends nepramp_ramp
