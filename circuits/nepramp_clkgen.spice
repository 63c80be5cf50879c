* Nepramp clock generator

.subckt nepramp_clkgen vdd vss clk ph1 ph1b ph2 ph2b arm force fire rst_g run busy out

* clock input buffer
xckb clk vss vss vdd vdd ckb sky130_fd_sc_hd__clkinv_4 $ sharpens the 200 ps pin edge, three gate loads
xck ckb vss vss vdd vdd ck sky130_fd_sc_hd__clkinv_4 $ shift 0.085 ns against 0.114 with clkinv_2, ss_cold, clkgen bench

* non-overlapping phases
* Each phase gate waits for the other phase's ph1b or ph2b through an RC whose capacitor is an NMOS gate.
* The gate charge grows sooner where Vt is low (ff, hot, high vdd) and offsets part of the R and gate-delay spread.
* With a MIM capacitor the gap spanned 0.94 to 1.96 ns over corners and missed the 1 ns floor at ff_cold.
xa1 ckb d2 vss vss vdd vdd a1 sky130_fd_sc_hd__nor2_2 $ ph1 raw, three gate loads
xa2 ck d1 vss vss vdd vdd a2 sky130_fd_sc_hd__nor2_2 $ ph2 raw, three gate loads
xr1 ph1b r1 vss sky130_fd_pr__res_high_po w=0.35 l=14 $ gap 1.08 ns at ff_cold 1.98 V to 1.81 ns at ss_hot 1.62 V with cg1, clkgen bench
xr2 ph2b r2 vss sky130_fd_pr__res_high_po w=0.35 l=14 $ gap 1.08 ns at ff_cold 1.98 V to 1.81 ns at ss_hot 1.62 V with cg2, clkgen bench
xcg1 vss r1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 130 fF in inversion, gap ratio 1.67 over corners against 2.08 with MIM, clkgen bench
xcg2 vss r2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 130 fF in inversion, gap ratio 1.67 over corners against 2.08 with MIM, clkgen bench
xd1n d1 r1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ switches near 0.4 vdd, narrowest gap spread of the sizes tried, clkgen bench
xd1p d1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ switches near 0.4 vdd, narrowest gap spread of the sizes tried, clkgen bench
xd2n d2 r2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ switches near 0.4 vdd, narrowest gap spread of the sizes tried, clkgen bench
xd2p d2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ switches near 0.4 vdd, narrowest gap spread of the sizes tried, clkgen bench

* phase drivers
xph1 a1 vss vss vdd vdd ph1 sky130_fd_sc_hd__buf_2 $ 20 fF switch gate plus wire
xph1b a1 vss vss vdd vdd ph1b sky130_fd_sc_hd__clkinv_2 $ 20 fF switch gate plus wire and the gap RC
xph2 a2 vss vss vdd vdd ph2 sky130_fd_sc_hd__buf_2 $ 20 fF switch gate plus wire
xph2b a2 vss vss vdd vdd ph2b sky130_fd_sc_hd__clkinv_2 $ 20 fF switch gate plus wire and the gap RC

* edge pulse, from the rising clk edge until ckd follows
xrp ck pr vss sky130_fd_pr__res_high_po w=0.35 l=18 $ pulse 1.3 ns at tt 1.8 V with cp, schematic
xcp pr vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF, ten times the receiver gate
xpen pe pr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ vth_v 0.70 at L 0.5, ss_cold table, switches at 0.4 vdd
xpep pe pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ vth_v 1.12 at L 0.5, ss_cold table, switches at 0.4 vdd
xckd pe vss vss vdd vdd ckd sky130_fd_sc_hd__inv_1 $ two gate loads
xp ckb ckd vss vss vdd vdd p sky130_fd_sc_hd__nor2_1 $ one gate load
xpb p vss vss vdd vdd pb sky130_fd_sc_hd__inv_1 $ one gate load

* arm and force, levels prepared off the edge paths
xforceb force vss vss vdd vdd forceb sky130_fd_sc_hd__inv_1 $ two gate loads
xarmb arm forceb vss vss vdd vdd armb sky130_fd_sc_hd__nand2_1 $ one gate load

* ramp latch
* The set term is ck inside the window w, so the clk edge reaches rst_g through two inverters and one pull-down.
* The ramp is emptied only once the out latch holds (oqn low). Resetting it from out itself let a slow
* fire half-raise out, empty the ramp and withdraw the set term before the out latch had closed.
xw ckd armb vss vss vdd vdd w sky130_fd_sc_hd__nor2_1 $ one gate load
xheld oqn vss vss vdd vdd held sky130_fd_sc_hd__inv_1 $ one gate load
xq held force rst_g vss vss vdd vdd q sky130_fd_sc_hd__nor3_1 $ three gate loads, no RC
xqn ck w q vss vss vdd vdd rst_g sky130_fd_sc_hd__a21oi_4 $ 30 fF reset gate plus wire

* out latch
* Running and not forced is prepared before fire, so fire reaches out through two gates.
xqf q forceb vss vss vdd vdd qf sky130_fd_sc_hd__and2_1 $ one gate load
xso fire qf vss vss vdd vdd sob sky130_fd_sc_hd__nand2_2 $ drives the nand2_8, kept small to spare the comparator's output
xoq sob oqn vss vss vdd vdd out sky130_fd_sc_hd__nand2_8 $ inv_4, 20 fF and wire, shift 0.108 ns against 0.118 with nand2_4, ss_cold, clkgen bench
xoqn out pb vss vss vdd vdd oqn sky130_fd_sc_hd__nand2_1 $ one gate load

* run, the ramp latch state behind an RC delay
* The RC hangs on an inverted copy of q so that q switches in a gate delay. A q that slewed for 15 ns into the RC
* let the latch flip inside one simulator step in the channel. The RC falls, its slower edge, when the ramp starts.
xqc q vss vss vdd vdd qc sky130_fd_sc_hd__inv_1 $ one gate load and the run RC
xrr qc qr vss sky130_fd_pr__res_high_po w=0.35 l=26 $ run delay 1.36 ns at ff_cold with cr, clkgen bench
xcr qr vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF, ten times the receiver gate
xren qe qr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ vth_v 0.70 at L 0.5, ss_cold table, switches at 0.4 vdd
xrep qe qr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ vth_v 1.12 at L 0.5, ss_cold table, switches at 0.4 vdd
xrd qe vss vss vdd vdd run sky130_fd_sc_hd__buf_2 $ flip-flop input of the logic plus wire

* busy, the ramp latch state with run's delayed rise and a prompt fall
* Register B loads as busy falls. Loaded on run's delayed fall, it changed too close to the next edge
* after code 111 at ss_hot, and the stale test then raised force and lost that period.
xbusy q qe vss vss vdd vdd busy sky130_fd_sc_hd__and2_1 $ load-clock gate of the logic plus wire

* wire estimates
cwph1 ph1 vss 10f $ wire estimate
cwph1b ph1b vss 10f $ wire estimate
cwph2 ph2 vss 10f $ wire estimate
cwph2b ph2b vss 10f $ wire estimate
cwrst_g rst_g vss 10f $ wire estimate
cwout out vss 10f $ wire estimate
cwrun run vss 10f $ wire estimate
cwbusy busy vss 10f $ wire estimate
cwfire fire vss 5f $ wire estimate

.ends nepramp_clkgen
