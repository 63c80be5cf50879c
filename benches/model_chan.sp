Nepramp model check: whole channel at code 96

.include circuits/nepramp_chan.spice
.include benches/chan_fixture.spice
.include build/ic/nepramp_ic.spice

* code 96
vcode0 code0_src 0 0
vcode1 code1_src 0 0
vcode2 code2_src 0 0
vcode3 code3_src 0 0
vcode4 code4_src 0 0
vcode5 code5_src 0 {vdd}
vcode6 code6_src 0 {vdd}

.control
set num_threads=1
alterparam tnow = $temp
reset
save v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 0.1n 0.47u 0 $&max_step
rusage totaltime
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
