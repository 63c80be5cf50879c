* Nepramp comparator

.subckt nepramp_comp vdd vss ramp vth vgp vgc fire

* copy one ramp mirror unit into a local diode
xmu nu vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ one ramp mirror unit
xmuc nb vgc nu vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ one ramp cascode unit
xmnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ gm/ID 12 at L 2, tt table
xmn1 vbpc nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ three units into the tail bias
xmn2 vbo nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one unit into the pull-up bias

* make the tail bias
* The cascode gate sits one resistor drop below the diode, so the cascoded sources
* run at about 0.15 V and the stage 1 tail stays saturated at ss_cold.
xmb1 nk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ 0.5 uA/um like the tails, gm/ID 15 at L 0.5, tt table
xmb2 vbp vbpc nk vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ same density as the tail cascodes
xrc vbp vbpc vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm, 0.16 V at three units
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds vbp against tail kicks
xcbpc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds vbpc against tail kicks

* make the output pull-up bias
xmod vbo vbo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ one unit, short like the pull-up

* stage 1
* The pair's wells go to vdd, not to the tail. The tail follows the ramp, and a well
* on it would draw gate-to-body current from the vth side.
xmt1 s1c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 ad=32.48 as=32.48 pd=224.58 ps=224.58 nf=1 $ 56 uA at 0.5 uA/um
xmt1c s1 vbpc s1c vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 ad=32.48 as=32.48 pd=224.58 ps=224.58 nf=1 $ tail cascode, same density
xm1a d1a ramp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1.2 ad=29 as=29 pd=200.58 ps=200.58 nf=1 $ WL 120, offset sigma within 1.5 mV with stage 2 (comp_offset, tt)
xm1b d1b vth s1 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1.2 ad=29 as=29 pd=200.58 ps=200.58 nf=1 $ matched to xm1a
xr1a d1a vss vss sky130_fd_pr__res_high_po w=1.41 l=29.7 $ 7 kOhm, 0.2 V at balance so the ramp side stays saturated at ss_hot
xr1b d1b vss vss sky130_fd_pr__res_high_po w=1.41 l=29.7 $ matched to xr1a

* cancel the vth-side gate current
* Near the crossing d1b rises and d1a falls. A capacitor from vth to d1a returns part of the
* charge that the vth device's Cgd and Cgs draw, so the string's Thevenin resistance sees less current.
xcna vth d1a sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 25 fF, 0.40 LSB of bow left at tt (comp bench)
xcnb d1b vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ matches the load of xcna on d1a

* stage 2
xmt2 s2c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1 $ 24 uA at 0.5 uA/um
xmt2c s2 vbpc s2c vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1 $ tail cascode, offset sigma 1.47 mV with it and 1.83 mV without (comp_offset, tt)
xm2a d2a d1a s2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ WL 16, offset over the stage 1 gain
xm2b d2b d1b s2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ matched to xm2a
xr2a d2a vss vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 37.5 kOhm, 0.45 V at balance
xr2b d2b vss vss sky130_fd_pr__res_high_po w=0.35 l=39 $ matched to xr2a

* stage 3
* The stage 3 tail has no cascode. With one it lost its headroom at 1.62 V and ss_cold,
* and the stage 3 levels followed vdd.
xmt3 s3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1 $ 24 uA at 0.5 uA/um, saturated at ss_cold and 1.62 V (op runs)
xm3a d3a d2a s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ small for speed
xm3b d3b d2b s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matched to xm3a
xr3a d3a vss vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 42 kOhm, 0.5 V at balance
xr3b d3b vss vss sky130_fd_pr__res_high_po w=0.35 l=43 $ matched to xr3a

* output inverter
* The pull-up is a copy of the bias current, so the trip point is the NMOS Vgs at that
* current and does not follow vdd. xcb couples d3a's fall onto the pull-up gate, so u
* rises fast instead of slewing on the bias current. With no bias only the leak holds u low.
xmip u g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ about 6 uA at rest, so the trip stays behind the 9.4 mV pedestal at ff_hot (comp bench, tap 2)
xrb vbo g vss sky130_fd_pr__res_high_po w=0.35 l=207 $ 200 kOhm; 60 kOhm took g's memory of a code-111 period away but slowed the drawn cell by 0.4 to 0.6 ns at the hot corners and put temp_drift over 15 ps/C (drift bench, tt and ss_cold)
xcb g d3a sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, well above the gate it drives
xmin u d3a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ trips 0.2 to 0.3 V above the stage 3 balance at tt
xmlk u k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ holds u low with no bias

* square up the edge
* u rises slowly at the hot corners. The first inverter trips near the NMOS threshold,
* which does not follow vdd, and the second drives fire rail to rail in a gate delay.
xsp ub u vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ weak, so u trips near the NMOS threshold
xsn ub u vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ strong pull-down
xop fire ub vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives the nand2 input and wire
xon fire ub vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half the pull-up width

* switch the leak off while biased
* While the bias is present xmkn holds k low, so the leak does not fight the pull-up.
xmkn k nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ two units, holds k low while biased
xmkp1 k vss kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ two in series, well under one unit
xmkp2 kp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ second half of the pull-up

.ends nepramp_comp
