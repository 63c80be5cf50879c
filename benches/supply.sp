Nepramp channel delay shift at code 64 from 1.62 to 1.98 V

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run at the low supply
alterparam tnow = $temp
alterparam vdd = 1.62
reset
save v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xchan.ramp) v(xchan.vth) v(xchan.rst_g) v(xchan.fire)
tran 0.1n 0.47u 0 $&max_step
wrdata edges_low.txt v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xchan.ramp) v(xchan.vth) v(xchan.rst_g) v(xchan.fire)

* run at the high supply
alterparam vdd = 1.98
reset
save v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xchan.ramp) v(xchan.vth) v(xchan.rst_g) v(xchan.fire)
tran 0.1n 0.47u 0 $&max_step
wrdata edges_high.txt v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xchan.ramp) v(xchan.vth) v(xchan.rst_g) v(xchan.fire)
rusage totaltime
.endc
.end
