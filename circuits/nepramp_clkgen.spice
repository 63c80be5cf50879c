* Nepramp clock generator

.subckt nepramp_clkgen vdd vss clk ph1 ph1b ph2 ph2b arm force fire rst_g run out

* clock input buffer
xckb clk vss vss vdd vdd ckb sky130_fd_sc_hd__clkinv_4 $ sharpens the 200 ps pin edge, three gate loads
xck ckb vss vss vdd vdd ck sky130_fd_sc_hd__clkinv_2 $ drives the rst_g gate, a phase gate and the pulse RC

* non-overlapping phases
* Each phase gate waits for the other phase, delayed by an RC, so the gap follows R and C more than gate delay.
xa1 ckb d2 vss vss vdd vdd a1 sky130_fd_sc_hd__nor2_2 $ ph1 raw, three gate loads
xa2 ck d1 vss vss vdd vdd a2 sky130_fd_sc_hd__nor2_2 $ ph2 raw, three gate loads
xb1 a1 vss vss vdd vdd a1b sky130_fd_sc_hd__inv_2 $ keeps the RC current off the NOR pull-up
xb2 a2 vss vss vdd vdd a2b sky130_fd_sc_hd__inv_2 $ keeps the RC current off the NOR pull-up
xr1 a1b r1 vss sky130_fd_pr__res_high_po w=0.35 l=14 $ gap 1.3 ns at tt 1.8 V with c1, schematic
xr2 a2b r2 vss sky130_fd_pr__res_high_po w=0.35 l=14 $ gap 1.3 ns at tt 1.8 V with c2, schematic
xc1 r1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF, ten times the receiver gate
xc2 r2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF, ten times the receiver gate
xd1n d1 r1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ vth_v 0.70 at L 0.5, ss_cold table, switches at 0.4 vdd
xd1p d1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ vth_v 1.12 at L 0.5, ss_cold table, switches at 0.4 vdd
xd2n d2 r2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ vth_v 0.70 at L 0.5, ss_cold table, switches at 0.4 vdd
xd2p d2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ vth_v 1.12 at L 0.5, ss_cold table, switches at 0.4 vdd

* phase drivers
xph1 a1 vss vss vdd vdd ph1 sky130_fd_sc_hd__buf_2 $ 20 fF switch gate plus wire
xph1b a1 vss vss vdd vdd ph1b sky130_fd_sc_hd__clkinv_2 $ 20 fF switch gate plus wire
xph2 a2 vss vss vdd vdd ph2 sky130_fd_sc_hd__buf_2 $ 20 fF switch gate plus wire
xph2b a2 vss vss vdd vdd ph2b sky130_fd_sc_hd__clkinv_2 $ 20 fF switch gate plus wire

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
xq held force rst_g vss vss vdd vdd q sky130_fd_sc_hd__nor3_1 $ three gate loads and the run RC
xqn ck w q vss vss vdd vdd rst_g sky130_fd_sc_hd__a21oi_4 $ 30 fF reset gate plus wire

* out latch
* Running and not forced is prepared before fire, so fire reaches out through two gates.
xqf q forceb vss vss vdd vdd qf sky130_fd_sc_hd__and2_1 $ one gate load
xso fire qf vss vss vdd vdd sob sky130_fd_sc_hd__nand2_2 $ drives the nand2_4 input
xoq sob oqn vss vss vdd vdd out sky130_fd_sc_hd__nand2_4 $ inv_4 plus 20 fF and wire
xoqn out pb vss vss vdd vdd oqn sky130_fd_sc_hd__nand2_1 $ one gate load

* run, the ramp latch state behind an RC delay
xrr q qr vss sky130_fd_pr__res_high_po w=0.35 l=26 $ run delay over 1 ns at ff_cold with cr, schematic
xcr qr vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF, ten times the receiver gate
xren qe qr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ vth_v 0.70 at L 0.5, ss_cold table, switches at 0.4 vdd
xrep qe qr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ vth_v 1.12 at L 0.5, ss_cold table, switches at 0.4 vdd
xrd qe vss vss vdd vdd run sky130_fd_sc_hd__inv_2 $ flip-flop input of the logic plus wire

* wire estimates
cwph1 ph1 vss 10f $ wire estimate
cwph1b ph1b vss 10f $ wire estimate
cwph2 ph2 vss 10f $ wire estimate
cwph2b ph2b vss 10f $ wire estimate
cwrst_g rst_g vss 10f $ wire estimate
cwout out vss 10f $ wire estimate
cwrun run vss 10f $ wire estimate
cwfire fire vss 5f $ wire estimate

.ends nepramp_clkgen
