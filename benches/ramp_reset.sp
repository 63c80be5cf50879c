Nepramp ramp reset switch: on resistance and leakage

.include circuits/nepramp_ramp.spice

* mirror held off, so that only the switch and the node's junctions carry current
vsupply vdd 0 {vdd}
vgpsrc vgp 0 {vdd}
vgcsrc vgc 0 0
vxsrc x 0 0.6
vrst rst_g 0 {vdd}
vramp ramp 0 0.05
xramp vdd 0 vgp vgc x ramp rst_g nepramp_ramp

.param cr = {sw_cap_mim_ca*pow(29.38 + sw_cap_mim_dw*1e6, 2)}
.csparam cr_f = {cr}

.control
set num_threads=1

* on resistance with the gate at vdd, against Cr
op
let ron = 0.05/(-i(vramp))
let ron_cr_ns = ron*cr_f*1e9
echo "ron_ohm = $&ron"
echo "ron_cr_ns = $&ron_cr_ns"

* leakage of the ramp node with the switch off and the ramp near its top, against 12 uA
alter vrst dc = 0
alter vramp dc = 0.6
op
let leak_na = i(vramp)*1e9
let leak_pct = 100*i(vramp)/12u
echo "ramp_leak_na = $&leak_na"
echo "ramp_leak_pct = $&leak_pct"
.endc
.end
