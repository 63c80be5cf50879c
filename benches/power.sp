Nepramp channel power at code 64

.include circuits/nepramp_chan.spice
.include benches/chan_fixture.spice
.include build/ic/nepramp_ic.spice

* code 64
vcode0 code0_src 0 0
vcode1 code1_src 0 0
vcode2 code2_src 0 0
vcode3 code3_src 0 0
vcode4 code4_src 0 0
vcode5 code5_src 0 0
vcode6 code6_src 0 {vdd}
.csparam vsupply_level = {vdd}
.csparam vref_level_cs = {vref_level}

.control
set num_threads=1
alterparam tnow = $temp
reset
save v(out) i(vsupply) i(vrefsrc)
tran 0.1n 4.05u 0 1n

* average over ten periods
meas tran supply_a avg i(vsupply) from=3.05u to=4.05u
meas tran reference_a avg i(vrefsrc) from=3.05u to=4.05u
let vdd_mw = -supply_a * vsupply_level * 1e3
let vref_mw = -reference_a * vref_level_cs * 1e3
let total_mw = vdd_mw + vref_mw
print vdd_mw vref_mw total_mw
rusage totaltime
.endc
.end
