Threshold string tap error under mismatch

* supply, and vref through its source resistance
vsup vdd 0 {vdd}
vvref vrefsrc 0 0.6
rvref vrefsrc vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ the current source's vref decoupling

* code 96, selecting tap 98
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 {vdd}
vsel6 sel6 0 {vdd}
vselb0 selb0 0 {vdd}
vselb1 selb1 0 {vdd}
vselb2 selb2 0 {vdd}
vselb3 selb3 0 {vdd}
vselb4 selb4 0 {vdd}
vselb5 selb5 0 0
vselb6 selb6 0 0

* string under test, loaded by the comparator's vth input
xdac vdd 0 vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 selb0 selb1 selb2 selb3 selb4 selb5 selb6 vth nepramp_dac
cload vth 0 0.1p

.control
set num_threads=1
set numdgt=10
op
let vref_v = v(vref)
let vth_v = v(vth)
let error_mv = (v(vth) - 98/128*v(vref))*1e3
print vref_v
print vth_v
print error_mv
.endc

.end
