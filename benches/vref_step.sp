Nepramp channel at code 111 through a step on Vref

.include circuits/nepramp_chan.spice
.include benches/chan_fixture.spice
.include build/ic/nepramp_ic.spice

* code 111
vcode0 code0_src 0 {vdd}
vcode1 code1_src 0 {vdd}
vcode2 code2_src 0 {vdd}
vcode3 code3_src 0 {vdd}
vcode4 code4_src 0 0
vcode5 code5_src 0 {vdd}
vcode6 code6_src 0 {vdd}

* step on the reference source, and the length of the run
* The step comes halfway through the fifth period, after the first code 111 period and two settled ones.
* The run goes on for 8 us after it, because the loop slews for the first microsecond and then settles
* with a time constant of up to 1.5 us (ss_hot), and 3 us left x 0.9% short of its new level.
.param vref_step = 24m
.param step_time = 0.5u
.param step_rise = 1n
.param vref_stop = 8.57u
.csparam stop_time = {vref_stop}
.csparam step_start = {step_time}
.csparam step_end = {step_time+step_rise}
.csparam level_before = {vref_level}
.csparam level_after = {vref_level+vref_step}

.control
set num_threads=1
alterparam tnow = $temp
reset

* reference source from DC to a step
* The fixture's vrefsrc stays a DC source for every other bench. Here its PWL is set after the
* reset, which would otherwise restore the DC source.
let shape = vector(6)
let shape[1] = level_before
let shape[2] = step_start
let shape[3] = level_before
let shape[4] = step_end
let shape[5] = level_after
alter @vrefsrc[pwl] = shape

save v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(vref_src) v(vref) v(xchan.vth) v(xchan.ramp) v(xchan.fire) v(xchan.rst_g) v(xchan.force)
tran 0.1n $&stop_time 0 $&max_step
rusage totaltime
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(vref_src) v(vref) v(xchan.vth) v(xchan.ramp) v(xchan.fire) v(xchan.rst_g) v(xchan.force)
.endc
.end
