Nepramp current source and ramp, settled at 10 MHz

.include circuits/nepramp_ota.spice
.include circuits/nepramp_isrc.spice
.include circuits/nepramp_ramp.spice
.include circuits/nepramp_comp.spice
.include circuits/nepramp_clkgen.spice

* solver settings of the whole-channel benches
.option klu trtol=3

.param tclk=100n edge=200p
.param vref_pin=0.537 vth_pin=0.075
.csparam vhalf = {vdd/2}
.csparam tclk_cs = {tclk}

* Cr as drawn in the ramp cell
.param cr = {sw_cap_mim_ca*pow(29.38 + sw_cap_mim_dw*1e6, 2)}
.csparam cr_cs = {cr}

* supply, and the reference and threshold at the levels that the DAC sets at code 16
* make_ic solves the DAC's operating point first (benches/dac_load.sp) and gives its levels
* here, because the DAC's decoders would make this run several times slower. Code 16 fires about
* 20 ns into the period, so the ramp and the comparator are idle by the falling clock edge, as
* they are at a channel's time zero.
vsupply vdd 0 {vdd}
vrefsrc vref 0 {vref_pin}
vthsrc vth_src 0 {vth_pin}
rth vth_src vth 1k

* clock through 1 kOhm, low for the first half period as in the channel
vclk clk_src 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
rclk clk_src clk 1k

* clock generator armed in every period, so the ramp runs as in the channel
xclkgen vdd 0 clk ph1 ph1b ph2 ph2b vdd 0 fire rst_g run busy out nepramp_clkgen
xoutload out 0 0 vdd vdd out_b sky130_fd_sc_hd__inv_4
cout out 0 20f
crun run 0 5f
cbusy busy 0 5f

* current source and ramp
xota vdd 0 x vref vgp vbn nepramp_ota
xisrc vdd 0 vref x ph1 ph1b ph2 ph2b vgp vgc vbn bias_ok nepramp_isrc
xramp vdd 0 vgp vgc x ramp rst_g nepramp_ramp

* comparator on the ramp
xcomp vdd 0 ramp vth vgp vgc fire nepramp_comp

* wire estimates between the blocks, as in the channel
cwclk clk 0 20f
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
.include benches/loop_average.spice
vavg avg_on 0 pwl(0 1 1n 1 1.2n 0)
bavg x 0 i = {gavg}*v(x)*v(avg_on)

.control
set num_threads=1
save @m.xramp.xco0.msky130_fd_pr__pfet_01v8[id] @m.xramp.xco1.msky130_fd_pr__pfet_01v8[id]
+ @m.xramp.xco2.msky130_fd_pr__pfet_01v8[id] @m.xramp.xco3.msky130_fd_pr__pfet_01v8[id]
+ v(ph2) v(x) v(xisrc.c2) v(vgp) v(vgc) v(vbn) v(vref) v(ramp) v(bias_ok) v(xota.o1) v(xota.d2) v(xota.tail) v(xota.n3) v(xota.n4) v(xota.nc) v(xota.ks)
tran 0.2n 8u 0 0.5n

* settled loop nodes at the channel's time zero
* A channel starts with the clock low, ph2 high and c2 on x, so every node is read here at one
* moment in that state, 12 ns after ph2 rises, once c2 has shared its charge with x. The channel's
* first rising edge then comes clock_lead earlier than half a period, as it does here. Read at the
* falling edge instead, the OTA missed the kick that the sharing gives o1, and the channel's loop
* started 0.5 to 0.7% off.
meas tran ph2_rise when v(ph2)=vhalf rise=1 from=7u
let snap = ph2_rise + 12n
let ic_lead = snap - 7u
print ic_lead
meas tran ic_x find v(x) at=$&snap
meas tran ic_c2 find v(xisrc.c2) at=$&snap
meas tran ic_vgp find v(vgp) at=$&snap
meas tran ic_vgc find v(vgc) at=$&snap
meas tran ic_vbn find v(vbn) at=$&snap
meas tran ic_o1 find v(xota.o1) at=$&snap
meas tran ic_d2 find v(xota.d2) at=$&snap
meas tran ic_tail find v(xota.tail) at=$&snap
meas tran ic_n3 find v(xota.n3) at=$&snap
meas tran ic_n4 find v(xota.n4) at=$&snap
meas tran ic_nc find v(xota.nc) at=$&snap
meas tran ic_ks find v(xota.ks) at=$&snap

* the same nodes at the averaged loop's operating point, where the run starts: the mismatch bench
* adds each node's settled value less this one to its own sample's operating point
let op_x = v(x)[0]
let op_c2 = v(xisrc.c2)[0]
let op_vgp = v(vgp)[0]
let op_vgc = v(vgc)[0]
let op_vbn = v(vbn)[0]
let op_o1 = v(xota.o1)[0]
let op_d2 = v(xota.d2)[0]
let op_tail = v(xota.tail)[0]
let op_n3 = v(xota.n3)[0]
let op_n4 = v(xota.n4)[0]
let op_nc = v(xota.nc)[0]
let op_ks = v(xota.ks)[0]
print op_x op_c2 op_vgp op_vgc op_vbn op_o1 op_d2 op_tail op_n3 op_n4 op_nc op_ks
meas tran x_top max v(x) from=7u to=8u
meas tran x_bottom min v(x) from=7u to=8u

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

* ramp slope against the reference below the code 16 threshold: 1 when Cr is right
meas tran ramp_low when v(ramp)=0.015 rise=1 from=7u
meas tran ramp_high when v(ramp)=0.065 rise=1 from=7u
let ramp_slope = 0.05/(ramp_high - ramp_low)
let ramp_period_ratio = ramp_slope*tclk_cs/vref_inner
echo "ramp_period_ratio = $&ramp_period_ratio"

* ramp node's capacitance beyond Cr, from the output cascodes' current over the same window
let ramp_current = @m.xramp.xco0.msky130_fd_pr__pfet_01v8[id] + @m.xramp.xco1.msky130_fd_pr__pfet_01v8[id]
+ + @m.xramp.xco2.msky130_fd_pr__pfet_01v8[id] + @m.xramp.xco3.msky130_fd_pr__pfet_01v8[id]
meas tran ramp_current_avg avg ramp_current from=$&ramp_low to=$&ramp_high
let ramp_extra_ff = (ramp_current_avg/ramp_slope - cr_cs)*1e15
echo "ramp_extra_ff = $&ramp_extra_ff"
.endc
.end
