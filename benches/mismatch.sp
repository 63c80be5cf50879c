Nepramp channel delay at code 96 for mismatch samples

.include circuits/nepramp_chan.spice
.include benches/chan_fixture.spice
.include build/ic/nepramp_ic.spice
.include benches/loop_average.spice

* code 96
vcode0 code0_src 0 0
vcode1 code1_src 0 0
vcode2 code2_src 0 0
vcode3 code3_src 0 0
vcode4 code4_src 0 0
vcode5 code5_src 0 {vdd}
vcode6 code6_src 0 {vdd}

* length of the run (make mismatch-long sets a longer one)
.param mismatch_stop = 0.47u
.csparam stop_time = {mismatch_stop}

* The sample's own loop: the averaged loop's conductance at x, on for the operating point only
* Each sample's offsets and capacitor ratios move its settled loop, which then takes microseconds to
* settle from the nominal start. So the run starts from this sample's own averaged operating point,
* moved node by node by the nominal gap between that point and the settled switched loop.
.param avg_on = 1
bavg xchan.x 0 i = {gavg*avg_on}*v(xchan.x)

* shunt every node with 1 TOhm so the operating point converges
* The channel's operating point failed gmin and source stepping in sample 21, and ngspice's
* transient fallback left its loop 0.3% off its own. The shunt moves x by under 1 uV.
.option rshunt=1e12

.control
set num_threads=1
alterparam tnow = $temp
reset
op
let own_x = v(xchan.x) + gap_x
let own_c2 = v(xchan.xisrc.c2) + gap_c2
let own_vgp = v(xchan.vgp) + gap_vgp
let own_vgc = v(xchan.vgc) + gap_vgc
let own_vbn = v(xchan.vbn) + gap_vbn
let own_o1 = v(xchan.xota.o1) + gap_o1
let own_d2 = v(xchan.xota.d2) + gap_d2
let own_tail = v(xchan.xota.tail) + gap_tail
let own_n3 = v(xchan.xota.n3) + gap_n3
let own_n4 = v(xchan.xota.n4) + gap_n4
let own_nc = v(xchan.xota.nc) + gap_nc
let own_ks = v(xchan.xota.ks) + gap_ks
print own_x own_vgp
alterparam ic_x = $&own_x
alterparam ic_c2 = $&own_c2
alterparam ic_vgp = $&own_vgp
alterparam ic_vgc = $&own_vgc
alterparam ic_vbn = $&own_vbn
alterparam ic_o1 = $&own_o1
alterparam ic_d2 = $&own_d2
alterparam ic_tail = $&own_tail
alterparam ic_n3 = $&own_n3
alterparam ic_n4 = $&own_n4
alterparam ic_nc = $&own_nc
alterparam ic_ks = $&own_ks
alterparam avg_on = 0
reset
save v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 0.1n $&stop_time 0 $&max_step
rusage totaltime
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
