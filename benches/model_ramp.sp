Nepramp model fit: settled loop, ramp, comparator and edge paths

* The model bench puts the settled loop's initial conditions and its clock lead (clock_lead) ahead
* of this deck, from the same table that the whole-channel benches start from, and sets the
* reference and the threshold of each period from its DAC run at the same corner.
.option klu trtol=3
.csparam max_step = 0.5n

.param tclk=100n edge=200p
.param clock_lead=13.7n
.param vref_pin=0.537
.param vth_p0=0.411 vth_p1=0.0084 vth_p2=0.142 vth_p3=0.277 vth_p4=0.277 vth_p5=0.411 vth_p6=0.474
.param rtest=10k
.param first = {tclk/2 - clock_lead}
.csparam tclk_cs = {tclk}
.csparam first_cs = {first}
.csparam rtest_cs = {rtest}

* supply and the reference at its level in the channel
vsupply vdd 0 {vdd}
vrefsrc vref 0 {vref_pin}

* clock through 1 kOhm, its first rising edge as in the channel
vclk clk_src 0 pulse(0 {vdd} {first} {edge} {edge} {tclk/2-edge} {tclk})
rclk clk_src clk 1k

* threshold, changed 2 ns before each period
* Periods 1 to 3, 5 and 6 take their tap from a stiff source, for the comparator's delay from the
* crossing. Period 4 repeats period 3 through rtest, for the comparator's vth-side input.
vthsrc vth_src 0 pwl(0 {vth_p0} {first+tclk-2n} {vth_p0} {first+tclk-1.9n} {vth_p1}
+ {first+2*tclk-2n} {vth_p1} {first+2*tclk-1.9n} {vth_p2} {first+3*tclk-2n} {vth_p2} {first+3*tclk-1.9n} {vth_p3}
+ {first+4*tclk-2n} {vth_p3} {first+4*tclk-1.9n} {vth_p4} {first+5*tclk-2n} {vth_p4} {first+5*tclk-1.9n} {vth_p5}
+ {first+6*tclk-2n} {vth_p5} {first+6*tclk-1.9n} {vth_p6})
vstiff stiff 0 pwl(0 1 {first+4*tclk-2n} 1 {first+4*tclk-1.9n} 0 {first+5*tclk-2n} 0 {first+5*tclk-1.9n} 1)
vslow slow 0 pwl(0 0 {first+4*tclk-2n} 0 {first+4*tclk-1.9n} 1 {first+5*tclk-2n} 1 {first+5*tclk-1.9n} 0)
sstiff vth_src vth stiff 0 swtap
sslow vth_src vth_r slow 0 swtap
rslow vth_r vth {rtest}
.model swtap sw vt=0.5 vh=0.1 ron=1 roff=1e12

* clock generator armed in every period
xclkgen vdd 0 clk ph1 ph1b ph2 ph2b vdd 0 fire rst_g run busy out nepramp_clkgen
xoutload out 0 0 vdd vdd out_b sky130_fd_sc_hd__inv_4
cout out 0 20f
crun run 0 5f
cbusy busy 0 5f

* current source, ramp and comparator, with the reference branch's current probed at x
xota vdd 0 x vref vgp vbn nepramp_ota
xisrc vdd 0 vref x ph1 ph1b ph2 ph2b vgp vgc vbn bias_ok nepramp_isrc
vix x x_ramp 0
xramp vdd 0 vgp vgc x_ramp ramp rst_g nepramp_ramp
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

* kit capacitors of the current source and the ramp, as drawn
.param csc = {sw_cap_mim_ca*pow(21.5 + sw_cap_mim_dw*1e6, 2)}
.param cf = {sw_cap_mim_ca*pow(47.4 + sw_cap_mim_dw*1e6, 2)}
.param cr = {sw_cap_mim_ca*pow(29.38 + sw_cap_mim_dw*1e6, 2)}
.csparam csc_cs = {csc}
.csparam cf_cs = {cf}
.csparam cr_cs = {cr}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_g) v(ramp) v(vth) v(vth_src) v(fire) v(out) v(x) v(vgp) v(vgc) i(vix)
let stop = first_cs + 7*tclk_cs - 1n
tran 0.1n $&stop 0 $&max_step
wrdata model_ramp.txt v(clk) v(rst_g) v(ramp) v(vth) v(vth_src) v(fire) v(out) v(x) v(vgp) v(vgc) i(vix)
let csc_pf = csc_cs*1e12
let cf_pf = cf_cs*1e12
let cr_pf = cr_cs*1e12
let rtest_kohm = rtest_cs/1e3
let first_edge_ns = first_cs*1e9
print csc_pf cf_pf cr_pf rtest_kohm first_edge_ns
rusage totaltime
.endc
.end
