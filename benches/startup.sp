Nepramp current source start-up from zero bias

.include circuits/nepramp_ota.spice
.include circuits/nepramp_isrc.spice
.include circuits/nepramp_ramp.spice

.param tclk=100n gap=1.5n edge=200p
.csparam half_supply = {vdd/2}

* supply ramp of 1 us, reference through 1 kOhm
vsupply vdd 0 pwl(0 0 1u {vdd})
vrefsrc vref_src 0 0.6
rref vref_src vref 1k

* non-overlapping phases through 1 kOhm and kit inverters
vph1src ph1_src 0 pulse(0 {vdd} {gap} {edge} {edge} {tclk/2-2*gap-edge} {tclk})
vph2src ph2_src 0 pulse(0 {vdd} {tclk/2+gap} {edge} {edge} {tclk/2-2*gap-edge} {tclk})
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
save v(x) i(vmeas) v(bias_ok) v(xota.ks) v(xota.o1) @m.xota.xmf.msky130_fd_pr__nfet_01v8[id] @m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]

* every node starts at zero
tran 0.2n 45u 0 2n uic
let iref = -i(vmeas)
meas tran final avg iref from=43u to=45u

* settled: the first period from which every period average stays within 1%
let settle = 0
let k = 0
while k < 430
  let ta = k*100n
  let tb = ta + 100n
  meas tran period_avg avg iref from=$&ta to=$&tb
  if abs(period_avg - final) > 0.01*final
    let settle = tb
  end
  let k = k + 1
end
let settle_us = settle*1e6
echo "settle_us = $&settle_us"

* The start-up path lifts the amplifier's first-stage output, not x. Its leftover current there
* moves x by i/gm1, which is the share of I that it is worth as a current into x.
meas tran follower_a avg @m.xota.xmf.msky130_fd_pr__nfet_01v8[id] from=43u to=45u
meas tran gm1_s avg @m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] from=43u to=45u
meas tran x_avg avg v(x) from=43u to=45u
let startup_leak_pct = 100*abs(follower_a)/(gm1_s*x_avg)
let final_ua = final*1e6
echo "final_current_ua = $&final_ua"
echo "startup_leak_pct = $&startup_leak_pct"
meas tran bias_ok_rise when v(bias_ok)=half_supply rise=1
let bias_ok_us = bias_ok_rise*1e6
echo "bias_ok_rise_us = $&bias_ok_us"
.endc
.end
