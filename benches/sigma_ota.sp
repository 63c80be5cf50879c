Loop amplifier offset under mismatch

* supply and reference at its level in the channel
vsup vdd 0 {vdd}
vvref vref 0 0.553

* loop current at the corner's MIM capacitance
.param csc = {sw_cap_mim_ca*pow(21.5 + sw_cap_mim_dw*1e6, 2)}
.param iloop = {2*csc*10e6*0.553/(1 - 0.14/2)}

* amplifier under test, closing the loop through the ramp's reference branch
* The switched capacitors draw the loop current from x on average. A DC sink of the same
* current stands in for them, so x settles at vref plus the amplifier's offset.
ix x 0 {iloop}
xota vdd 0 x vref vgp vbn nepramp_ota

* current source legs for vgc and vbn, switches held open
vph ph 0 0
vphb phb 0 {vdd}
xisrc vdd 0 vref x ph phb ph phb vgp vgc vbn bias_ok nepramp_isrc

* mirror, ramp held at 0.3 V with the reset switch off
vrst rst_g 0 0
vramp ramp 0 0.3
xramp vdd 0 vgp vgc x ramp rst_g nepramp_ramp

.control
set num_threads=1
set numdgt=10
op
let ramp_current_ua = i(vramp)*1e6
let vgp_v = v(vgp)
let offset_mv = (v(x) - v(vref))*1e3
print ramp_current_ua
print vgp_v
print offset_mv
.endc

.end
