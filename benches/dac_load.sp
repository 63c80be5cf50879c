Threshold DAC on the reference pin at code 16

.include circuits/nepramp_dac.spice

* supply, and the reference through 1 kOhm
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 0.6
rref vref_src vref 1k

* code 16, tap 18
xdac vdd 0 vref 0 0 0 0 vdd 0 0 vdd vdd vdd vdd 0 vdd vdd vth nepramp_dac

.control
set num_threads=1
op
let vref_pin = v(vref)
let vth_pin = v(vth)
print vref_pin vth_pin
.endc
.end
