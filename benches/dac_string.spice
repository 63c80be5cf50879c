* Threshold string model at taps 2, 66 and 113

* Keep every size here equal to circuits/nepramp_dac.spice, because the block benches stand in for
* the DAC with it. benches/dac_thevenin.sp compares the two at each corner.
* The DAC's idle leaves and columns and the selected row's other seven buses are left out, so the
* impedance at vth reads up to a third high at 100 MHz, though within 0.7% up to 10 MHz.

* one unit of the DAC's string
.subckt dac_string_unit a b vss
xr0 a b vss sky130_fd_pr__res_high_po w=2.85 l=0.5 $ three short strips a unit, so the string's RC tail after a down step stays short
xr1 a b vss sky130_fd_pr__res_high_po w=2.85 l=0.5
xr2 a b vss sky130_fd_pr__res_high_po w=2.85 l=0.5
.ends dac_string_unit

.subckt dac_string vdd vss vref sel2 sel66 sel113 vth

* vss to tap 2, 2 units
xu0 vss t1 vss dac_string_unit
xu1 t1 t2 vss dac_string_unit

* tap 2 to tap 66, 64 units
xu2 t2 t3 vss dac_string_unit
xu3 t3 t4 vss dac_string_unit
xu4 t4 t5 vss dac_string_unit
xu5 t5 t6 vss dac_string_unit
xu6 t6 t7 vss dac_string_unit
xu7 t7 t8 vss dac_string_unit
xu8 t8 t9 vss dac_string_unit
xu9 t9 t10 vss dac_string_unit
xu10 t10 t11 vss dac_string_unit
xu11 t11 t12 vss dac_string_unit
xu12 t12 t13 vss dac_string_unit
xu13 t13 t14 vss dac_string_unit
xu14 t14 t15 vss dac_string_unit
xu15 t15 t16 vss dac_string_unit
xu16 t16 t17 vss dac_string_unit
xu17 t17 t18 vss dac_string_unit
xu18 t18 t19 vss dac_string_unit
xu19 t19 t20 vss dac_string_unit
xu20 t20 t21 vss dac_string_unit
xu21 t21 t22 vss dac_string_unit
xu22 t22 t23 vss dac_string_unit
xu23 t23 t24 vss dac_string_unit
xu24 t24 t25 vss dac_string_unit
xu25 t25 t26 vss dac_string_unit
xu26 t26 t27 vss dac_string_unit
xu27 t27 t28 vss dac_string_unit
xu28 t28 t29 vss dac_string_unit
xu29 t29 t30 vss dac_string_unit
xu30 t30 t31 vss dac_string_unit
xu31 t31 t32 vss dac_string_unit
xu32 t32 t33 vss dac_string_unit
xu33 t33 t34 vss dac_string_unit
xu34 t34 t35 vss dac_string_unit
xu35 t35 t36 vss dac_string_unit
xu36 t36 t37 vss dac_string_unit
xu37 t37 t38 vss dac_string_unit
xu38 t38 t39 vss dac_string_unit
xu39 t39 t40 vss dac_string_unit
xu40 t40 t41 vss dac_string_unit
xu41 t41 t42 vss dac_string_unit
xu42 t42 t43 vss dac_string_unit
xu43 t43 t44 vss dac_string_unit
xu44 t44 t45 vss dac_string_unit
xu45 t45 t46 vss dac_string_unit
xu46 t46 t47 vss dac_string_unit
xu47 t47 t48 vss dac_string_unit
xu48 t48 t49 vss dac_string_unit
xu49 t49 t50 vss dac_string_unit
xu50 t50 t51 vss dac_string_unit
xu51 t51 t52 vss dac_string_unit
xu52 t52 t53 vss dac_string_unit
xu53 t53 t54 vss dac_string_unit
xu54 t54 t55 vss dac_string_unit
xu55 t55 t56 vss dac_string_unit
xu56 t56 t57 vss dac_string_unit
xu57 t57 t58 vss dac_string_unit
xu58 t58 t59 vss dac_string_unit
xu59 t59 t60 vss dac_string_unit
xu60 t60 t61 vss dac_string_unit
xu61 t61 t62 vss dac_string_unit
xu62 t62 t63 vss dac_string_unit
xu63 t63 t64 vss dac_string_unit
xu64 t64 t65 vss dac_string_unit
xu65 t65 t66 vss dac_string_unit

* tap 66 to tap 113, 47 units
xu66 t66 t67 vss dac_string_unit
xu67 t67 t68 vss dac_string_unit
xu68 t68 t69 vss dac_string_unit
xu69 t69 t70 vss dac_string_unit
xu70 t70 t71 vss dac_string_unit
xu71 t71 t72 vss dac_string_unit
xu72 t72 t73 vss dac_string_unit
xu73 t73 t74 vss dac_string_unit
xu74 t74 t75 vss dac_string_unit
xu75 t75 t76 vss dac_string_unit
xu76 t76 t77 vss dac_string_unit
xu77 t77 t78 vss dac_string_unit
xu78 t78 t79 vss dac_string_unit
xu79 t79 t80 vss dac_string_unit
xu80 t80 t81 vss dac_string_unit
xu81 t81 t82 vss dac_string_unit
xu82 t82 t83 vss dac_string_unit
xu83 t83 t84 vss dac_string_unit
xu84 t84 t85 vss dac_string_unit
xu85 t85 t86 vss dac_string_unit
xu86 t86 t87 vss dac_string_unit
xu87 t87 t88 vss dac_string_unit
xu88 t88 t89 vss dac_string_unit
xu89 t89 t90 vss dac_string_unit
xu90 t90 t91 vss dac_string_unit
xu91 t91 t92 vss dac_string_unit
xu92 t92 t93 vss dac_string_unit
xu93 t93 t94 vss dac_string_unit
xu94 t94 t95 vss dac_string_unit
xu95 t95 t96 vss dac_string_unit
xu96 t96 t97 vss dac_string_unit
xu97 t97 t98 vss dac_string_unit
xu98 t98 t99 vss dac_string_unit
xu99 t99 t100 vss dac_string_unit
xu100 t100 t101 vss dac_string_unit
xu101 t101 t102 vss dac_string_unit
xu102 t102 t103 vss dac_string_unit
xu103 t103 t104 vss dac_string_unit
xu104 t104 t105 vss dac_string_unit
xu105 t105 t106 vss dac_string_unit
xu106 t106 t107 vss dac_string_unit
xu107 t107 t108 vss dac_string_unit
xu108 t108 t109 vss dac_string_unit
xu109 t109 t110 vss dac_string_unit
xu110 t110 t111 vss dac_string_unit
xu111 t111 t112 vss dac_string_unit
xu112 t112 t113 vss dac_string_unit

* tap 113 to vref, 15 units
xu113 t113 t114 vss dac_string_unit
xu114 t114 t115 vss dac_string_unit
xu115 t115 t116 vss dac_string_unit
xu116 t116 t117 vss dac_string_unit
xu117 t117 t118 vss dac_string_unit
xu118 t118 t119 vss dac_string_unit
xu119 t119 t120 vss dac_string_unit
xu120 t120 t121 vss dac_string_unit
xu121 t121 t122 vss dac_string_unit
xu122 t122 t123 vss dac_string_unit
xu123 t123 t124 vss dac_string_unit
xu124 t124 t125 vss dac_string_unit
xu125 t125 t126 vss dac_string_unit
xu126 t126 t127 vss dac_string_unit
xu127 t127 vref vss dac_string_unit

* leaf switches, the select inputs, onto one column bus
xleaf2 bus sel2 t2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ W 1.5 um, since wider leaves put more bus charge on the string and settle slower
xleaf66 bus sel66 t66 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xleaf113 bus sel113 t113 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1

* column switch, held on as by its decoder
xcolumn vth vdd bus vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ W 6 um, about 0.23 kOhm at ss_hot, and 8 um settled slower

* wire estimates of the DAC
cwvth vth vss 30f
cwvref vref vss 20f
cwbus bus vss 22.5f
cwsel2 sel2 vss 4f
cwsel66 sel66 vss 4f
cwsel113 sel113 vss 4f

.ends dac_string
