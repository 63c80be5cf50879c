String model against the threshold DAC

* supply
vsup vdd 0 {vdd}

* DAC at codes 0, 64 and 111 (taps 2, 66 and 113), code lines held at the rails, each with its own reference
vref2 vrefsrc2 0 0.6
rref2 vrefsrc2 vref2 1k
xcref2 vref2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdac2 vdd 0 vref2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vth2 nepramp_dac

vref66 vrefsrc66 0 0.6
rref66 vrefsrc66 vref66 1k
xcref66 vref66 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdac66 vdd 0 vref66 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 vth66 nepramp_dac

vref113 vrefsrc113 0 0.6
rref113 vrefsrc113 vref113 1k
xcref113 vref113 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdac113 vdd 0 vref113 vdd vdd vdd vdd 0 vdd vdd 0 0 0 0 vdd 0 0 vth113 nepramp_dac

* string model at the same taps
vmref2 vmrefsrc2 0 0.6
rmref2 vmrefsrc2 vmref2 1k
xmcref2 vmref2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmodel2 vdd 0 vmref2 vdd 0 0 mth2 dac_string

vmref66 vmrefsrc66 0 0.6
rmref66 vmrefsrc66 vmref66 1k
xmcref66 vmref66 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmodel66 vdd 0 vmref66 0 vdd 0 mth66 dac_string

vmref113 vmrefsrc113 0 0.6
rmref113 vmrefsrc113 vmref113 1k
xmcref113 vmref113 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmodel113 vdd 0 vmref113 0 0 vdd mth113 dac_string

.include benches/dac_string.spice

* test currents out of each threshold, for the source impedance
itest2 vth2 0 dc 0 ac 1
itest66 vth66 0 dc 0 ac 1
itest113 vth113 0 dc 0 ac 1
imtest2 mth2 0 dc 0 ac 1
imtest66 mth66 0 dc 0 ac 1
imtest113 mth113 0 dc 0 ac 1

.control
set num_threads=1

* tap levels at the vth pin, and each error in LSB of its own vref pin
op
let tap2_dac_mv = v(vth2)*1e3
let tap2_model_mv = v(mth2)*1e3
let tap2_error_lsb = (v(mth2) - v(vth2))/(v(vref2)/128)
let tap66_dac_mv = v(vth66)*1e3
let tap66_model_mv = v(mth66)*1e3
let tap66_error_lsb = (v(mth66) - v(vth66))/(v(vref66)/128)
let tap113_dac_mv = v(vth113)*1e3
let tap113_model_mv = v(mth113)*1e3
let tap113_error_lsb = (v(mth113) - v(vth113))/(v(vref113)/128)
let vref_dac_mv = v(vref66)*1e3
let vref_model_mv = v(vmref66)*1e3
print tap2_dac_mv
print tap2_model_mv
print tap2_error_lsb
print tap66_dac_mv
print tap66_model_mv
print tap66_error_lsb
print tap113_dac_mv
print tap113_model_mv
print tap113_error_lsb
print vref_dac_mv
print vref_model_mv

* source impedance at 1 kHz, 10 MHz and 100 MHz
ac dec 1 1e3 1e8
let rth2_dac_kohm = -real(v(vth2)[0])/1e3
let rth2_model_kohm = -real(v(mth2)[0])/1e3
let rth2_error_pct = (rth2_model_kohm/rth2_dac_kohm - 1)*100
let z2_10meg_error_pct = (mag(v(mth2)[4])/mag(v(vth2)[4]) - 1)*100
let z2_100meg_error_pct = (mag(v(mth2)[5])/mag(v(vth2)[5]) - 1)*100
let rth66_dac_kohm = -real(v(vth66)[0])/1e3
let rth66_model_kohm = -real(v(mth66)[0])/1e3
let rth66_error_pct = (rth66_model_kohm/rth66_dac_kohm - 1)*100
let z66_10meg_error_pct = (mag(v(mth66)[4])/mag(v(vth66)[4]) - 1)*100
let z66_100meg_error_pct = (mag(v(mth66)[5])/mag(v(vth66)[5]) - 1)*100
let rth113_dac_kohm = -real(v(vth113)[0])/1e3
let rth113_model_kohm = -real(v(mth113)[0])/1e3
let rth113_error_pct = (rth113_model_kohm/rth113_dac_kohm - 1)*100
let z113_10meg_error_pct = (mag(v(mth113)[4])/mag(v(vth113)[4]) - 1)*100
let z113_100meg_error_pct = (mag(v(mth113)[5])/mag(v(vth113)[5]) - 1)*100

print rth2_dac_kohm
print rth2_model_kohm
print rth2_error_pct
print z2_10meg_error_pct
print z2_100meg_error_pct
print rth66_dac_kohm
print rth66_model_kohm
print rth66_error_pct
print z66_10meg_error_pct
print z66_100meg_error_pct
print rth113_dac_kohm
print rth113_model_kohm
print rth113_error_pct
print z113_10meg_error_pct
print z113_100meg_error_pct
.endc

.end
