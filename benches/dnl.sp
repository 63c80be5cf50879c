Nepramp channel DNL with the code stepped once per period

.include circuits/nepramp_chan.spice
.include benches/chan_fixture.spice
.include build/ic/nepramp_ic.spice

* count codes 0 to 111 on the pins, one step a period
* (each bit toggles 25 ns before an edge, so the edge at 0.25 us + n*100 ns starts the ramp for code n)
vcode0 code0_src 0 pulse(0 {vdd} 0.225u 200p 200p 99.8n 200n)
vcode1 code1_src 0 pulse(0 {vdd} 0.325u 200p 200p 199.8n 400n)
vcode2 code2_src 0 pulse(0 {vdd} 0.525u 200p 200p 399.8n 800n)
vcode3 code3_src 0 pulse(0 {vdd} 0.925u 200p 200p 799.8n 1.6u)
vcode4 code4_src 0 pulse(0 {vdd} 1.725u 200p 200p 1.5998u 3.2u)
vcode5 code5_src 0 pulse(0 {vdd} 3.325u 200p 200p 3.1998u 6.4u)
vcode6 code6_src 0 pulse(0 {vdd} 6.525u 200p 200p 6.3998u 12.8u)

.control
set num_threads=1
alterparam tnow = $temp
reset
save v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 0.1n 11.47u 0 $&max_step
rusage totaltime
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
