Nepramp current source with a late reference and a clock stop

.include circuits/nepramp_ota.spice
.include circuits/nepramp_isrc.spice
.include circuits/nepramp_ramp.spice

.param tclk=100n gap=1.5n edge=200p
.param vref_on=8u stop=25u restart=35u
.csparam half_supply = {vdd/2}

* supply ramp of 1 us, reference through 1 kOhm arriving late
vsupply vdd 0 pwl(0 0 1u {vdd})
vrefsrc vref_src 0 pwl(0 0 {vref_on} 0 {vref_on+1u} 0.6)
rref vref_src vref 1k

* phases of a clock that stops low between stop and restart, so ph2 stays high
vph1pulse ph1_pulse 0 pulse(0 {vdd} {gap} {edge} {edge} {tclk/2-2*gap-edge} {tclk})
vph2pulse ph2_pulse 0 pulse(0 {vdd} {tclk/2+gap} {edge} {edge} {tclk/2-2*gap-edge} {tclk})
vrun run 0 pwl(0 1 {stop} 1 {stop+edge} 0 {restart-tclk/2} 0 {restart-tclk/2+edge} 1)
bph1 ph1_src 0 v = v(ph1_pulse)*v(run)
bph2 ph2_src 0 v = v(ph2_pulse)*v(run) + {vdd}*(1 - v(run))
rph1 ph1_src ph1_in 1k
rph2 ph2_src ph2_in 1k
xinv1b ph1_in 0 0 vdd vdd ph1b sky130_fd_sc_hd__inv_2
xinv1 ph1b 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_4
xinv2b ph2_in 0 0 vdd vdd ph2b sky130_fd_sc_hd__inv_2
xinv2 ph2b 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_4

* current source and mirror; vmeas reads the reference branch current into x
xota vdd 0 x vref vgp vbn nepramp_ota
xisrc vdd 0 vref x ph1 ph1b ph2 ph2b vgp vgc vbn bias_ok nepramp_isrc
xramp vdd 0 vgp vgc xr ramp rst_g nepramp_ramp
vmeas x xr 0

* ramp held empty, and the comparator's bias copy as two mirror units
vrst rst_g 0 pwl(0 0 1u {vdd})
xcomp0 comp_d vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xcomp1 comp_d vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xcompd comp_d comp_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* wire estimates between the blocks
cwvgp vgp 0 30f
cwvgc vgc 0 30f
cwx x 0 15f
cwramp ramp 0 10f

.control
set num_threads=1
save v(x) i(vmeas) v(bias_ok) v(vgp) v(xota.ks) v(xota.o1)
tran 0.2n 55u 0 2n uic
let iref = -i(vmeas)
meas tran final avg iref from=53u to=55u

* current and bias_ok without a reference, at the end of the stop, and settled before the stop
meas tran i_no_vref avg iref from=7u to=8u
meas tran ok_no_vref_max max v(bias_ok) from=1.5u to=8u
meas tran i_before_stop avg iref from=24u to=25u
meas tran i_end_of_stop avg iref from=34u to=35u
meas tran ok_end_of_stop avg v(bias_ok) from=34u to=35u
meas tran ok_fall when v(bias_ok)=half_supply fall=1 from=25u
meas tran ok_rise when v(bias_ok)=half_supply rise=1 from=35u
let no_vref_pct = 100*i_no_vref/final
let stopped_pct = 100*i_end_of_stop/final
let ok_fall_after_stop_us = (ok_fall - 25u)*1e6
let ok_rise_after_restart_us = (ok_rise - 35u)*1e6
echo "no_vref_current_pct = $&no_vref_pct"
echo "stopped_current_pct = $&stopped_pct"
echo "bias_ok_fall_after_stop_us = $&ok_fall_after_stop_us"
echo "bias_ok_rise_after_restart_us = $&ok_rise_after_restart_us"

* settled after the restart: the first period from which every period average stays within 1%
let settle = 35u
let k = 350
while k < 530
  let ta = k*100n
  let tb = ta + 100n
  meas tran period_avg avg iref from=$&ta to=$&tb
  if abs(period_avg - final) > 0.01*final
    let settle = tb
  end
  let k = k + 1
end
let restart_settle_us = (settle - 35u)*1e6
let vref_settle_pct = 100*(i_before_stop - final)/final
echo "restart_settle_us = $&restart_settle_us"
echo "before_stop_error_pct = $&vref_settle_pct"
.endc
.end
