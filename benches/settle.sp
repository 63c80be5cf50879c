Nepramp current source and ramp, settled at 10 MHz

.include circuits/nepramp_ota.spice
.include circuits/nepramp_isrc.spice
.include circuits/nepramp_ramp.spice
.include circuits/nepramp_comp.spice

.param tclk=100n gap=1.5n edge=200p
.param reset_width=5n
.csparam snap = {7u + tclk/2 + gap + 12n}
.csparam lead = {12n + gap}
.csparam half_period = {tclk/2}

* supply, and the reference through 1 kOhm into the threshold string
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 0.6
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

* ramp released at each clock edge and emptied in the last 5 ns of the period
vrstsrc rst_src 0 pulse({vdd} 0 0 {edge} {edge} {tclk-reset_width-edge} {tclk})
rrst rst_src rst_in 1k
xinvr rst_in 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_2
xinvr2 rst_b 0 0 vdd vdd rst_g sky130_fd_sc_hd__inv_4

* current source and ramp
xota vdd 0 x vref vgp vbn nepramp_ota
xisrc vdd 0 vref x ph1 ph1b ph2 ph2b vgp vgc vbn bias_ok nepramp_isrc
xramp vdd 0 vgp vgc x ramp rst_g nepramp_ramp

* threshold string as two kit resistors, 113 and 15 units of two 5.73/2 um strips in parallel,
* which load vref as the string does and hold vth near tap 113
xrstring_low vth 0 0 sky130_fd_pr__res_high_po w=11.46 l=369.6
xrstring_high vref vth 0 sky130_fd_pr__res_high_po w=11.46 l=47.9

* comparator on the ramp, with a gate on its output
xcomp vdd 0 ramp vth vgp vgc fire nepramp_comp
xfireload fire 0 0 vdd vdd fire_b sky130_fd_sc_hd__inv_1

* wire estimates between the blocks, as in the channel
cwvgp vgp 0 30f
cwvgc vgc 0 30f
cwx x 0 15f
cwvth vth 0 20f
cwramp ramp 0 10f
cwfire fire 0 10f
cwrst_g rst_g 0 10f
cwph1 ph1 0 10f
cwph2 ph2 0 10f

* The run starts from the operating point of the averaged loop, with (1 - a/2)/(2 Csc f) at x,
* and turns that resistor off after 1 ns, so that the switched loop starts near its settled state.
.param csc = {sw_cap_mim_ca*pow(21.5 + sw_cap_mim_dw*1e6, 2)}
.param cf = {sw_cap_mim_ca*pow(47.4 + sw_cap_mim_dw*1e6, 2)}
.param share = {csc/(csc + cf)}
.param gavg = {2*csc/(tclk*(1 - share/2))}
vavg avg_on 0 pwl(0 1 1n 1 1.2n 0)
bavg x 0 i = {gavg}*v(x)*v(avg_on)

.control
set num_threads=1
save v(x) v(vgp) v(vgc) v(vbn) v(vref) v(ramp) v(bias_ok) v(xota.o1) v(xota.d2) v(xota.tail) v(xota.n3) v(xota.n4) v(xota.nc) v(xota.ks)
tran 0.2n 8u 0 1n

* settled loop nodes at the start of a ph2 phase
* A channel whose clock starts low starts in that state, with ph2 high and the other capacitor
* empty, so whole-channel runs take these values as their initial conditions. The sharing of
* charge takes about 10 ns, so x is read 12 ns into the phase and taken back along its slope
* to the edge of the phase, 1.5 ns before the end of the non-overlap gap.
meas tran x_snap find v(x) at=snap
meas tran x_top max v(x) from=7u to=8u
meas tran x_bottom min v(x) from=7u to=8u
let ic_x = x_snap - (x_top - x_bottom)*lead/half_period
print ic_x
meas tran ic_vgp find v(vgp) at=snap
meas tran ic_vgc find v(vgc) at=snap
meas tran ic_vbn find v(vbn) at=snap
meas tran ic_o1 find v(xota.o1) at=snap
meas tran ic_d2 find v(xota.d2) at=snap
meas tran ic_tail find v(xota.tail) at=snap
meas tran ic_n3 find v(xota.n3) at=snap
meas tran ic_n4 find v(xota.n4) at=snap
meas tran ic_nc find v(xota.nc) at=snap
meas tran ic_ks find v(xota.ks) at=snap

* settled averages over the last ten periods
meas tran x_avg avg v(x) from=7u to=8u
meas tran vgp_avg avg v(vgp) from=7u to=8u
meas tran vgc_avg avg v(vgc) from=7u to=8u
meas tran vbn_avg avg v(vbn) from=7u to=8u
meas tran o1_avg avg v(xota.o1) from=7u to=8u
meas tran d2_avg avg v(xota.d2) from=7u to=8u
meas tran tail_avg avg v(xota.tail) from=7u to=8u

* drift of the loop between the last two microseconds, as a share of x
meas tran x_early avg v(x) from=6u to=7u
let drift_pct = 100*(x_avg - x_early)/x_avg
echo "x_drift_pct = $&drift_pct"

* sawtooth at x: its drop against its peak gives a = Csc/(Csc + Cf)
let share_a = (x_top - x_bottom)/x_top
echo "share_a = $&share_a"
meas tran vref_inner avg v(vref) from=7u to=8u

* ramp slope over one period against the reference: 1 when Cr is right
meas tran ramp_a find v(ramp) at=7.02u
meas tran ramp_b find v(ramp) at=7.08u
let ramp_period_ratio = (ramp_b - ramp_a)/60n*100n/vref_inner
echo "ramp_period_ratio = $&ramp_period_ratio"
.endc
.end
