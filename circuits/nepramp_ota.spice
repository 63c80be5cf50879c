* Nepramp loop amplifier

.subckt nepramp_ota vdd vss x vref vgp vbn

* bias the tail from the loop current
xmt tail vgp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ an eighth of a mirror unit, 0.39 uA tail (startup bench, tt)

* input pair in its own well
xm1 o1 x tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.6 ps=80.6 nf=1 $ gm/ID 17 in weak inversion (gm 3.4 uS, startup bench, tt), 400 um2 for 0.89 mV offset sigma
xm2 d2 vref tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.6 ps=80.6 nf=1 $ matched to xm1

* cascoded load mirror
xm3c d2 vbn n3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ cascode at vbn, gm/ID above 16 at L 1, tt table
xm3 n3 d2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=19 ad=1.74 as=1.74 pd=12.6 ps=12.6 nf=1 $ long for gain and matching at 0.2 uA, gm/ID above 16 at L 4, tt table
xm4c o1 vbn n4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matched to xm3c
xm4 n4 d2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=19 ad=1.74 as=1.74 pd=12.6 ps=12.6 nf=1 $ matched to xm3

* drive the diode at vgp
* xm6 is wide so that o1 sits near d2 at every corner, which keeps the pair's drains
* matched and the systematic offset under 0.05 mV.
xm6 vgp o1 vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.9 as=13.9 pd=96.6 ps=96.6 nf=1 $ 12.6 uA, gm/ID above 16 at L 1, tt table, keeps o1 near the mirror level
xm7 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1 $ gm/ID about 7 at 0.63 uA/um, near L 4 of the tt table, second pole well above the crossover

* Miller capacitor with nulling resistor
xrz o1 nc vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 19 kOhm, nulling zero for 75 deg of margin (loop bench, tt)
xcc nc vgp sky130_fd_pr__cap_mim_m3_1 w=76 l=76 $ about 11.5 pF, crossover 131 kHz, under f/50 (loop bench, tt)

* lift o1 while the vref side of the pair is starved
* That is the zero-current state and any time x is far below vref, so the same path starts the
* loop and speeds up its slewing. With x above vref it stays off, so after a clock stop, or
* without vref, the current falls as fast as the small tail can slew o1 down.
xmd ks d2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1 $ starved-side sense, fast against the weak pull-up
xmpu ks vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ weak pull-up, well under 1 uA at every corner, L 4 tables scaled
xmf vdd ks o1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ lifts o1 only while the vref side is starved, leak under 1e-9 % of I (startup bench)

* wire estimates
cwo1 o1 vss 5f
cwtail tail vss 5f
cwd2 d2 vss 3f
cwks ks vss 2f

.ends nepramp_ota
