Nepramp model fit: threshold at every code

* supply, and the reference through 1 kOhm as the channel gets it
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 0.6
rref vref_src vref 1k

* select lines from a swept code
* A dc sweep of the code starts each point from the last one, which is much faster than an
* operating point per code.
vcode code 0 0
bs0 sel0 0 v = {vdd}*(floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))
bs1 sel1 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bs2 sel2 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bs3 sel3 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bs4 sel4 0 v = {vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bs5 sel5 0 v = {vdd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
bs6 sel6 0 v = {vdd}*(floor((v(code) + 0.5)/64) - 2*floor((v(code) + 0.5)/128))
bb0 selb0 0 v = {vdd} - v(sel0)
bb1 selb1 0 v = {vdd} - v(sel1)
bb2 selb2 0 v = {vdd} - v(sel2)
bb3 selb3 0 v = {vdd} - v(sel3)
bb4 selb4 0 v = {vdd} - v(sel4)
bb5 selb5 0 v = {vdd} - v(sel5)
bb6 selb6 0 v = {vdd} - v(sel6)
xdac vdd 0 vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 selb0 selb1 selb2 selb3 selb4 selb5 selb6 vth nepramp_dac

* test current out of vth for its source resistance
itest vth 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* threshold at the vth pin for codes 0 to 111
dc vcode 0 111 1
wrdata model_dac.txt v(vth) v(vref)

* string current and the source resistance at code 64, with and without 2 uA out of vth
alter vcode dc = 64
op
let vth_quiet = v(vth)
let vref_pin = v(vref)
let string_ua = 1e6*(0.6 - v(vref))/1e3
print vth_quiet vref_pin string_ua
alter itest dc = 2u
op
let vth_loaded = v(vth)
print vth_loaded
rusage totaltime
.endc
.end
