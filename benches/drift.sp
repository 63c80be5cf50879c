Nepramp channel delay drift at code 64 from -40 to 125 C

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

* run cold
alterparam tnow = -40
reset
option temp = -40
save v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 0.1n 0.47u 0 $&max_step
wrdata edges_low.txt v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)

* run hot
alterparam tnow = 125
reset
option temp = 125
save v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 0.1n 0.47u 0 $&max_step
wrdata edges_high.txt v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
rusage totaltime
.endc
.end
