Nepramp current-source loop gain and reference step

.include circuits/nepramp_ota.spice
.include circuits/nepramp_isrc.spice
.include circuits/nepramp_ramp.spice

.param tclk=100n gap=1.5n edge=200p
.param tstep=6u vstep=10m

* supply and reference through 1 kOhm, with a step for the transient
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 pwl(0 0.6 {tstep} 0.6 {tstep+edge} {0.6+vstep})
rref vref_src vref 1k

* non-overlapping phases through 1 kOhm and kit inverters, ph1 high at t = 0
vph1src ph1_src 0 pulse({vdd} 0 {tclk/2-gap} {edge} {edge} {tclk/2+2*gap-edge} {tclk})
vph2src ph2_src 0 pulse(0 {vdd} {tclk/2+gap} {edge} {edge} {tclk/2-2*gap-edge} {tclk})
rph1 ph1_src ph1_in 1k
rph2 ph2_src ph2_in 1k
xinv1b ph1_in 0 0 vdd vdd ph1b sky130_fd_sc_hd__inv_2
xinv1 ph1b 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_4
xinv2b ph2_in 0 0 vdd vdd ph2b sky130_fd_sc_hd__inv_2
xinv2 ph2b 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_4

* loop under test, broken by vinj at the amplifier's x input, which is a gate
xota vdd 0 xo vref vgp vbn nepramp_ota
xisrc vdd 0 vref x ph1 ph1b ph2 ph2b vgp vgc vbn bias_ok nepramp_isrc
xramp vdd 0 vgp vgc xr ramp rst_g nepramp_ramp
vinj xo x dc 0 ac 1
vmeas x xr 0

* ramp held empty, and the comparator's bias copy as two mirror units
vrst rst_g 0 {vdd}
xcomp0 comp_d vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xcomp1 comp_d vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xcompd comp_d comp_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* wire estimates between the blocks
cwvgp vgp 0 30f
cwvgc vgc 0 30f
cwx x 0 15f
cwramp ramp 0 10f

* Averaged switched pair for the operating point and the AC analysis. ngspice has no periodic
* analysis, so the two switched capacitors are replaced by their average, (1 - a/2)/(2 Csc f)
* at x, with a = Csc/(Csc + Cf), and x gets the extra capacitance that puts its pole at the
* sawtooth's -ln(1 - a)/(pi T). The transient turns the resistor off after 1 ns and runs on the
* real switches from that start.
.param csc = {sw_cap_mim_ca*pow(21.5 + sw_cap_mim_dw*1e6, 2)}
.param cf = {sw_cap_mim_ca*pow(47.4 + sw_cap_mim_dw*1e6, 2)}
.param share = {csc/(csc + cf)}
.param gavg = {2*csc/(tclk*(1 - share/2))}
.param cavg = {gavg*tclk/(-2*ln(1 - share)) - csc - cf}
.csparam cavg_f = {cavg}
vavg avg_on 0 pwl(0 1 1n 1 1.2n 0)
bavg x 0 i = {gavg}*v(x)*v(avg_on)
cavg x 0 1e-18

.control
set num_threads=1
save v(x) v(xo) i(vmeas) v(vgp)

* loop gain of the averaged loop
alter cavg = $&cavg_f
ac dec 50 1k 100meg
let loopgain = -v(x)/v(xo)
let mag = abs(loopgain)
let phase = 180/pi*cph(loopgain)
let gain_db = db(mag)
meas ac low_gain_db find gain_db at=1k
meas ac crossover_hz when mag=1 fall=1
meas ac phase_at_crossover find phase at=crossover_hz
let loop_crossover_khz = crossover_hz/1e3
let phase_margin = 180 + phase_at_crossover
echo "loop_crossover_khz = $&loop_crossover_khz"
echo "phase_margin_deg = $&phase_margin"

* reference step on the switched loop, judged by the average current of each period
alter cavg = 1e-18
tran 0.2n 16u 0 2n
let iref = -i(vmeas)
meas tran before avg iref from=5u to=6u
meas tran after avg iref from=15u to=16u
let peak = before
let k = 0
while k < 60
  let ta = 6u + k*100n
  let tb = ta + 100n
  meas tran period_avg avg iref from=$&ta to=$&tb
  if period_avg > peak
    let peak = period_avg
  end
  let k = k + 1
end
let overshoot = 100*(peak - after)/(after - before)
let i_ua = after*1e6
echo "loop_current_ua = $&i_ua"
echo "vref_step_overshoot_pct = $&overshoot"
.endc
.end
