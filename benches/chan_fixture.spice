* Channel fixture

* KLU halves the whole channel's run time.
* Keep device bypass off, the maximum step at 0.5 ns and trtol at 3. With bypass, or a 1 ns step at the
* default trtol, a latch of the clock generator was seen to resolve inside one accepted step and lose
* an output edge. These settings were chosen against a reference at a four times finer step (design
* notes, solver settings), and benches/settle.sp uses them too.
.option klu trtol=3
.csparam max_step = 0.5n

.param tclk=100n
.param tnow=27
.param vref_level=0.6
.param supply_start={vdd}
.param supply_ramp=1n
.param clock_stop=1
.param clock_restart=2
* rst_n stays high unless a deck lowers reset_level, because whole-channel runs start the logic
* armed from its initial conditions
.param reset_level={vdd}
.param reset_release=20n
* a settled start brings the first rising clock edge forward to match its loop state
.param clock_lead=0

* supply and reference
vsupply vdd 0 pwl(0 {supply_start} {supply_ramp} {vdd})
vrefsrc vref_src 0 {vref_level}
rvref vref_src vref 1k

* clock through 1 kOhm, stopped low between clock_stop and clock_restart
vclkpulse clk_pulse 0 pulse(0 {vdd} {tclk/2-clock_lead} 200p 200p {tclk/2-200p} {tclk})
vclkgate clk_gate 0 pwl(0 1 {clock_stop} 1 {clock_stop+200p} 0 {clock_restart} 0 {clock_restart+200p} 1)
bclksrc clk_src 0 v={v(clk_pulse)*v(clk_gate)}
rclk clk_src clk 1k
vrstsrc rst_src 0 pwl(0 {reset_level} {reset_release} {reset_level} {reset_release+200p} {vdd})
rrst rst_src rst_n 1k

* code pins through 1 kOhm
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k
rcode4 code4_src code4 1k
rcode5 code5_src code5 1k
rcode6 code6_src code6 1k

* channel with its output load
xchan vdd 0 clk vref rst_n code0 code1 code2 code3 code4 code5 code6 out bias_ok nepramp_chan
xload out 0 0 vdd vdd out_load sky130_fd_sc_hd__inv_4
cload out 0 20f
