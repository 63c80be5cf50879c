Nepramp channel function over a code sequence

.include circuits/nepramp_chan.spice
.include benches/chan_fixture.spice
.include build/ic/nepramp_ic.spice

* codes 0, 16, 48, 80, 111 and 0, two periods each from 0.25 us, then 127 and 16 for a period each
vcode0 code0_src 0 pwl(0 0 0.925u 0 0.9252u {vdd} 1.125u {vdd} 1.1252u 0 1.325u 0 1.3252u {vdd} 1.425u {vdd} 1.4252u 0)
vcode1 code1_src 0 pwl(0 0 0.925u 0 0.9252u {vdd} 1.125u {vdd} 1.1252u 0 1.325u 0 1.3252u {vdd} 1.425u {vdd} 1.4252u 0)
vcode2 code2_src 0 pwl(0 0 0.925u 0 0.9252u {vdd} 1.125u {vdd} 1.1252u 0 1.325u 0 1.3252u {vdd} 1.425u {vdd} 1.4252u 0)
vcode3 code3_src 0 pwl(0 0 0.925u 0 0.9252u {vdd} 1.125u {vdd} 1.1252u 0 1.325u 0 1.3252u {vdd} 1.425u {vdd} 1.4252u 0)
vcode4 code4_src 0 pwl(0 0 0.325u 0 0.3252u {vdd} 0.925u {vdd} 0.9252u 0 1.325u 0 1.3252u {vdd})
vcode5 code5_src 0 pwl(0 0 0.525u 0 0.5252u {vdd} 0.725u {vdd} 0.7252u 0 0.925u 0 0.9252u {vdd} 1.125u {vdd} 1.1252u 0 1.325u 0 1.3252u {vdd} 1.425u {vdd} 1.4252u 0)
vcode6 code6_src 0 pwl(0 0 0.725u 0 0.7252u {vdd} 1.125u {vdd} 1.1252u 0 1.325u 0 1.3252u {vdd} 1.425u {vdd} 1.4252u 0)

.control
set num_threads=1
alterparam tnow = $temp
reset
save v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xchan.run) v(xchan.busy) v(xchan.sel0) v(xchan.sel1) v(xchan.sel2) v(xchan.sel3) v(xchan.sel4) v(xchan.sel5) v(xchan.sel6)
tran 0.1n 1.67u 0 $&max_step
rusage totaltime
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(clk) v(out) v(xchan.x) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xchan.run) v(xchan.busy) v(xchan.sel0) v(xchan.sel1) v(xchan.sel2) v(xchan.sel3) v(xchan.sel4) v(xchan.sel5) v(xchan.sel6)
.endc
.end
