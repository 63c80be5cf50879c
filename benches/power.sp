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
save v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) i(vsupply) i(vrefsrc)
tran 0.1n 1.27u 0 $&max_step

* average over ten periods
meas tran supply_a avg i(vsupply) from=0.25u to=1.25u
meas tran reference_a avg i(vrefsrc) from=0.25u to=1.25u
let vdd_mw = -supply_a * vsupply_level * 1e3
let vref_mw = -reference_a * vref_level_cs * 1e3
let total_mw = vdd_mw + vref_mw
print vdd_mw vref_mw total_mw
rusage totaltime
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
