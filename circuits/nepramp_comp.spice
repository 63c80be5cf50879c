* Nepramp comparator

.subckt nepramp_comp vdd vss ramp vth vgp vgc fire

* copy one mirror unit into a local diode
xmu nu vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ one ramp mirror unit, 3 uA
xmuc nb vgc nu vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ one ramp cascode unit
xmnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ gm/ID 12 at L 2, tt table
xmn1 vbpc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ twice the diode, 6 uA

* make the tail bias
* The cascode gate sits one resistor drop below the diode, so every tail source
* runs at about 0.12 V and the stage 1 tail stays saturated at ss_cold.
xmb1 nk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ gm/ID 15 at L 0.5, vdsat 0.10, tt table
xmb2 vbp vbpc nk vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ same density as the tail cascodes
xrc vbp vbpc vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm, 0.12 V at 6 uA
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds vbp against tail kicks
xcbpc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds vbpc against tail kicks
Cwvbp vbp vss 10f $ wire estimate
Cwvbpc vbpc vss 10f $ wire estimate

* stage 1
* The pair's wells go to vdd, not to the tail. The tail follows the ramp near the
* crossing, and a well on it would draw gate-to-body current from the vth side.
xmt1 s1c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.5 ad=37.12 as=37.12 pd=256.58 ps=256.58 nf=1 $ 64 uA, 0.5 uA/um, gm/ID 15 at L 0.5, tt table
xmt1c s1 vbpc s1c vdd sky130_fd_pr__pfet_01v8 w=128 l=0.5 ad=37.12 as=37.12 pd=256.58 ps=256.58 nf=1 $ tail cascode, same density
xm1a d1a ramp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.8 ad=46.4 as=46.4 pd=320.58 ps=320.58 nf=1 $ WL 128 for offset, gm/ID 14 near L 1, tt table
xm1b d1b vth s1 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.8 ad=46.4 as=46.4 pd=320.58 ps=320.58 nf=1 $ WL 128 for offset, gm/ID 14 near L 1, tt table
xr1a d1a vss vss sky130_fd_pr__res_high_po w=1.41 l=34 $ 8 kOhm, output near 0.26 V for headroom at ff_hot
xr1b d1b vss vss sky130_fd_pr__res_high_po w=1.41 l=34 $ 8 kOhm, wide for matching
* cancel the vth-side gate current
* Near the crossing d1b rises with the tail and d1a falls. A capacitor from vth to
* d1a returns the charge that the vth device's Cgd and Cgs draw, so the string's
* Thevenin resistance sees little current. The ramp side gets the same for symmetry.
xcna vth d1a sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 25 fF, sized from the vth delay shift at 7.5 kOhm, schematic, tt
xcnb ramp d1b sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ mirror of xcna

* stage 2
xmt2 s2c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 $ 20 uA, 0.5 uA/um
xmt2c s2 vbpc s2c vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 $ tail cascode
xm2a d2a d1a s2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ gm/ID 11.5 at L 1, tt table, offset over stage 1 gain
xm2b d2b d1b s2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ gm/ID 11.5 at L 1, tt table
xr2a d2a vss vss sky130_fd_pr__res_high_po w=0.69 l=62 $ 30 kOhm
xr2b d2b vss vss sky130_fd_pr__res_high_po w=0.69 l=62 $ 30 kOhm

* stage 3
xmt3 s3c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 $ 16 uA, 0.5 uA/um
xmt3c s3 vbpc s3c vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 $ tail cascode
xm3a d3a d2a s3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ gm/ID 11 at L 0.5, tt table
xm3b d3b d2b s3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ gm/ID 11 at L 0.5, tt table
xr3a d3a vss vss sky130_fd_pr__res_high_po w=0.35 l=58 $ 56 kOhm, output near 0.45 V to bias stage 4
xr3b d3b vss vss sky130_fd_pr__res_high_po w=0.35 l=58 $ 56 kOhm

* stage 4, single ended
xmt4 s4c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1 $ 30 uA, 0.5 uA/um
xmt4c s4 vbpc s4c vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1 $ tail cascode
xm4a out4 d3a s4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ small for speed, gm/ID 8 at L 0.35, tt table
xm4b nm d3b s4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ small for speed
xmna nm nm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ gm/ID 7.6 at L 0.5, tt table
xmnb out4 nm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ mirror output

* hold out4 low without bias
* With no current every stage sits at vss and out4 would float. This leak of well
* under a microampere pulls it down, so fire reads below threshold.
xmpd out4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ long and narrow, a small fraction of the stage 4 tail

* output buffer
xmi1n out5 out4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 nf=1 $ strong pull-down, trip below the high level of out4
xmi1p out5 out4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ weak, out4 never reaches vdd
xmi2n fire out5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1 $ drives one gate input
xmi2p fire out5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 nf=1 $ drives one gate input

.ends nepramp_comp
