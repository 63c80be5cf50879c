Ramp mirror ratio under mismatch

* supply
vsup vdd 0 {vdd}

* loop current at the corner's MIM capacitance, with vref at its value in the channel
.param csc = {sw_cap_mim_ca*pow(21.5 + sw_cap_mim_dw*1e6, 2)}
.param iloop = {2*csc*10e6*0.553/(1 - 0.14/2)}

* hold x at vref by steering vgp, as the loop does
* A high-gain source stands in for the OTA, so its offset stays out of this figure.
ix x 0 {iloop}
vxref xref 0 0.553
vgpmid gpmid 0 1.0
egp vgp gpmid x xref 1e4

* current source legs for vgc, switches held open
vph ph 0 0
vphb phb 0 {vdd}
xisrc vdd 0 xref x ph phb ph phb vgp vgc vbn bias_ok nepramp_isrc

* mirror under test, ramp held at 0.3 V with the reset switch off
vrst rst_g 0 0
vramp ramp 0 0.3
xramp vdd 0 vgp vgc x ramp rst_g nepramp_ramp

.control
set num_threads=1
set numdgt=10
op
let x_v = v(x)
let vgc_v = v(vgc)
let ratio = i(vramp)/@ix[dc]
print x_v
print vgc_v
print ratio
.endc

.end
