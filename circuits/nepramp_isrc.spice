* Nepramp switched-capacitor current source

.subckt nepramp_isrc vdd vss vref x ph1 ph1b ph2 ph2b vgp vgc vbn bias_ok

* put each capacitor on x in its own phase and empty it in the other
* x rises at about 1.8 mV/ns while a capacitor sits on it, so c1 trails x by Csc*dx/dt*Ron when it
* leaves. With W = 1 um that lag fell with supply and raised the loop current 0.8% (tt) to 1.5%
* (ss_cold) from 1.62 to 1.98 V.
xs1x x ph1 c1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ Ron sets how far c1 lags the rising x at the end of the phase; W 5 balances that lag against xs1e's channel charge, loop current within 0.11% from 1.62 to 1.98 V (settle probe, tt ss_cold ff_hot)
xs1e c1 ph2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ empties Csc in a few ns, small for little channel charge, vth_v 0.73 at L 0.15, tt table
xs2x x ph2 c2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ as xs1x
xs2e c2 ph1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as xs1e
xcsc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5 $ 0.924 pF, I = 12.05 uA at tt with vref 0.6 V (settle bench)
xcsc2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5 $ matched to xcsc1

* take back the x switches' channel charge with half-size dummies
xd1 x ph1b x vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ half of xs1x, takes back its channel charge
xd2 x ph2b x vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ half of xs2x

* hold x and decouple vref
xcf x vss sky130_fd_pr__cap_mim_m3_1 w=47.4 l=47.4 $ 4.49 pF, a = 0.14, node-x pole 2.3 times the crossover or more (loop bench, every corner)
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, holds vref against the switched load

* derive vbn and vgc from the loop current
* vgc sits within 0.2 V of vss: at ss, -40 C the mirror units need 1.45 V of Vsg, which leaves
* only that much below their cascodes.
xmpb vbn vgp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ about a third of a mirror unit into the vbn diode
xmnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ vbn 0.84 V at tt (settle bench), gm/ID near 10 at L 4, tt table
xmgs vgc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ same current as xmnb, for the vgc leg
xmgb vgc vgc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ long and weak so vgc sits 0.04 to 0.18 V over the corners (settle bench)

* compare a copy of the loop current with a resistor and an NMOS threshold
xmsb sb vgp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ one mirror unit of current, sb near 1 V at full current
xrb sb vss vss sky130_fd_pr__res_high_po w=0.35 l=312 $ about 285 kOhm, trips near half the final current (38 to 63% over the corners)
xmdb kb sb nv vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ vth_v 0.73 at L 1, tt table, the trip threshold

* require vref as well, since the start-up path alone can hold a current without it
xmvb nv vref vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 ad=58 as=58 pd=400.6 ps=400.6 nf=1 $ 2.7 uA at 0.54 V and ss_cold, L 1 table, beats the 0.4 uA pull-up once the DAC has pulled vref down

* pull kb up, and tie it to vdd so that bias_ok stays low while the supply ramps
xmpub kb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ weak pull-up, about 0.4 uA, L 4 tables scaled
xckb kb vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ holds kb at vdd while the supply ramps

* time the loop's settling before bias_ok
* The detector trips near half the final current, several microseconds before the loop settles,
* so a tenth of a mirror unit charges Ct from the moment kb falls, and kb empties Ct at once.
xmtc1 tmra vgp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two in series as one L of 30, the longest bin is 20
xmtc2 tmr vgp tmra vdd sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ about 0.1 uA, bias_ok some 7 us after start-up at tt (startup bench)
xmtr tmr kb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ empties Ct in nanoseconds
xct tmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF
xmrn tmrb tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ long to limit crowbar current on the slow input
xmrp tmrb tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ long to limit crowbar current on the slow input

* drive bias_ok
xmin bias_ok tmrb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives the logic synchroniser
xmip bias_ok tmrb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice xmin for a balanced edge

* wire estimates
cwc1 c1 vss 5f
cwc2 c2 vss 5f
cwvbn vbn vss 5f
cwsb sb vss 2f
cwkb kb vss 2f

.ends nepramp_isrc
