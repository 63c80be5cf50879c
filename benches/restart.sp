Nepramp channel from zero bias and across a 10 us clock stop

.include circuits/nepramp_chan.spice
.include benches/chan_fixture.spice

* every node at zero, supply ramped over 1 us, clock stopped from 12 to 22 us
.param supply_start=0
.param supply_ramp=1u
.param reset_level=0
.param reset_release=1.2u
.param clock_stop=12.02u
.param clock_restart=22.02u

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
save v(clk) v(out) v(bias_ok) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 0.1n 40u 0 $&max_step uic
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(clk) v(out) v(bias_ok) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
