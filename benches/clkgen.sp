Clock generator edge paths at two supplies

.param supply = 1.62

* supply
vsup vdd 0 {supply}

* clock through the source impedance, rising at 5 ns and every 100 ns after
vclk clks 0 pulse(0 {supply} 5n 0.2n 0.2n 49.8n 100n)
rclk clks clk 1k

* logic levels, changed at falling clk edges: force in period 3, arm low in period 5
varm arms 0 pwl(0 0 355n 0 355.2n {supply})
vforce forces 0 pwl(0 {supply} 155n {supply} 155.2n 0 255n 0 255.2n {supply})
xarm arms 0 0 vdd vdd arm sky130_fd_sc_hd__inv_1
xforce forces 0 0 vdd vdd force sky130_fd_sc_hd__inv_1

* comparator output stage, fire 20 ns after each edge
vfire fires 0 pwl(0 {supply} 25n {supply} 25.2n 0 28n 0 28.2n {supply}
+ 125n {supply} 125.2n 0 128n 0 128.2n {supply} 225n {supply} 225.2n 0 228n 0 228.2n {supply}
+ 325n {supply} 325.2n 0 328n 0 328.2n {supply} 425n {supply} 425.2n 0 428n 0 428.2n {supply})
xfire fires 0 0 vdd vdd fire sky130_fd_sc_hd__inv_1

* device under test
xdut vdd 0 clk ph1 ph1b ph2 ph2b arm force fire rst_g run busy out nepramp_clkgen

* switch gates of the current source, about 20 fF each
xph1 0 ph1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 nf=1
xph1b 0 ph1b 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 nf=1
xph2 0 ph2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 nf=1
xph2b 0 ph2b 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 nf=1

* ramp reset switch gate, about 30 fF
xrst 0 rst_g 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.6 ps=14.6 nf=1

* output load and the logic inputs on run and busy
xout out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_4
cout out 0 20f
xrun run 0 0 vdd vdd runb sky130_fd_sc_hd__inv_1
xbusy busy 0 0 vdd vdd busyb sky130_fd_sc_hd__inv_1

.csparam own_vdd = {vdd}

.control
set num_threads=1
save v(clk) v(fire) v(rst_g) v(out) v(ph1) v(ph2) v(run) v(busy) v(xdut.q) v(xdut.p)

* each supply gets its own transient, so results are kept as variables
* edge paths at both ends of the supply range, the rest at the corner's own supply
let own = own_vdd
foreach run 1 2 3
  if $run = 1
    set tag = lo
    set level = 1.62
  end
  if $run = 2
    set tag = hi
    set level = 1.98
  end
  if $run = 3
    set tag = own
    set level = "$&own"
  end
  alterparam supply = $level
  reset
  tran 5p 500n 0 20p
  let half = $level/2
  let failed = 0
  echo supply $level V

  * clk to rst_g and fire to out, period 2
  let edge = -1
  let reset_fall = -1
  let fire_rise = -1
  let out_rise = -1
  meas tran edge when v(clk)=$&half rise=1 from=100n
  meas tran reset_fall when v(rst_g)=$&half fall=1 from=100n
  meas tran fire_rise when v(fire)=$&half rise=1 from=120n
  meas tran out_rise when v(out)=$&half rise=1 from=120n
  if edge < 0 | reset_fall < 0 | fire_rise < 0 | out_rise < 0
    let failed = failed + 1
  end
  let clk_to_rstg = 1e9*(reset_fall - edge)
  let fire_to_out = 1e9*(out_rise - fire_rise)
  echo clk to rst_g $&clk_to_rstg ns, fire to out $&fire_to_out ns

  * non-overlap gaps around the falling edge at 155 ns and the rising edge at 205 ns
  let ph1_fall = -1
  let ph2_rise = -1
  let ph2_fall = -1
  let ph1_rise = -1
  meas tran ph1_fall when v(ph1)=$&half fall=1 from=150n
  meas tran ph2_rise when v(ph2)=$&half rise=1 from=150n
  meas tran ph2_fall when v(ph2)=$&half fall=1 from=200n
  meas tran ph1_rise when v(ph1)=$&half rise=1 from=200n
  if ph1_fall < 0 | ph2_rise < 0 | ph2_fall < 0 | ph1_rise < 0
    let failed = failed + 1
  end
  let gap_fall = 1e9*(ph2_rise - ph1_fall)
  let gap_rise = 1e9*(ph1_rise - ph2_fall)
  echo gaps $&gap_fall ns after the falling edge, $&gap_rise ns after the rising edge

  * edge pulse width, period 2
  let pulse_rise = -1
  let pulse_fall = -1
  meas tran pulse_rise when v(xdut.p)=$&half rise=1 from=100n
  meas tran pulse_fall when v(xdut.p)=$&half fall=1 from=100n
  if pulse_rise < 0 | pulse_fall < 0
    let failed = failed + 1
  end
  let width = 1e9*(pulse_fall - pulse_rise)
  echo edge pulse $&width ns

  * run behind the ramp latch, both edges of period 2
  let q_rise = -1
  let run_rise = -1
  let q_fall = -1
  let run_fall = -1
  meas tran q_rise when v(xdut.q)=$&half rise=1 from=100n
  meas tran run_rise when v(run)=$&half rise=1 from=100n
  meas tran q_fall when v(xdut.q)=$&half fall=1 from=110n
  meas tran run_fall when v(run)=$&half fall=1 from=110n
  if q_rise < 0 | run_rise < 0 | q_fall < 0 | run_fall < 0
    let failed = failed + 1
  end
  let run_delay_rise = 1e9*(run_rise - q_rise)
  let run_delay_fall = 1e9*(run_fall - q_fall)
  echo run delay $&run_delay_rise ns after the ramp starts, $&run_delay_fall ns after it stops

  * busy's fall behind the ramp latch in period 2
  let busy_fall = -1
  meas tran busy_fall when v(busy)=$&half fall=1 from=110n
  if busy_fall < 0
    let failed = failed + 1
  end
  let busy_delay_fall = 1e9*(busy_fall - q_fall)
  echo busy falls $&busy_delay_fall ns after the ramp stops

  * ramp latch q, 10 to 90% of both edges in period 2
  let low_level = 0.1*$level
  let high_level = 0.9*$level
  let q_rise_start = -1
  let q_rise_end = -1
  let q_fall_start = -1
  let q_fall_end = -1
  meas tran q_rise_start when v(xdut.q)=$&low_level rise=1 from=100n
  meas tran q_rise_end when v(xdut.q)=$&high_level rise=1 from=100n
  meas tran q_fall_start when v(xdut.q)=$&high_level fall=1 from=110n
  meas tran q_fall_end when v(xdut.q)=$&low_level fall=1 from=110n
  if q_rise_start < 0 | q_rise_end < 0 | q_fall_start < 0 | q_fall_end < 0
    let failed = failed + 1
  end
  let q_slew = 1e9*max(q_rise_end - q_rise_start, q_fall_end - q_fall_start)
  echo ramp latch q slews in $&q_slew ns

  * the edge pulse clears out before fire in periods 2 and 4
  let uncleared = 0
  meas tran out_low_2 min v(out) from=108n to=124n
  meas tran out_low_4 min v(out) from=308n to=324n
  if out_low_2 > half
    let uncleared = uncleared + 1
  end
  if out_low_4 > half
    let uncleared = uncleared + 1
  end

  * normal periods 2 and 4 give one out edge each
  let missed = 0
  meas tran out_high_2 max v(out) from=108n to=200n
  meas tran out_high_4 max v(out) from=308n to=400n
  if out_high_2 < half
    let missed = missed + 1
  end
  if out_high_4 < half
    let missed = missed + 1
  end

  * forced period 3 and unarmed period 5, out stays low and rst_g high
  let blocked_out = 0
  let blocked_rstg = 0
  meas tran out_forced max v(out) from=208n to=305n
  meas tran rstg_forced min v(rst_g) from=205n to=305n
  meas tran out_unarmed max v(out) from=408n to=500n
  meas tran rstg_unarmed min v(rst_g) from=405n to=500n
  if out_forced > half
    let blocked_out = blocked_out + 1
  end
  if rstg_forced < half
    let blocked_rstg = blocked_rstg + 1
  end
  if out_unarmed > half
    let blocked_out = blocked_out + 10
  end
  if rstg_unarmed < half
    let blocked_rstg = blocked_rstg + 10
  end

  let gap_min = min(gap_fall, gap_rise)
  let gap_max = max(gap_fall, gap_rise)
  set failed_$tag = "$&failed"
  set clk_to_rstg_$tag = "$&clk_to_rstg"
  set fire_to_out_$tag = "$&fire_to_out"
  set gap_min_$tag = "$&gap_min"
  set gap_max_$tag = "$&gap_max"
  set width_$tag = "$&width"
  set run_delay_rise_$tag = "$&run_delay_rise"
  set run_delay_fall_$tag = "$&run_delay_fall"
  set busy_delay_fall_$tag = "$&busy_delay_fall"
  set q_slew_$tag = "$&q_slew"
  set uncleared_$tag = "$&uncleared"
  set missed_$tag = "$&missed"
  set blocked_out_$tag = "$&blocked_out"
  set blocked_rstg_$tag = "$&blocked_rstg"
end

* figures over both supplies, withheld when a measure failed
let failed = $failed_lo + $failed_hi + $failed_own
if failed > 0
  echo error: $&failed groups of measures failed
else
  let clk_to_rstg_ns_lo = $clk_to_rstg_lo
  let clk_to_rstg_ns_hi = $clk_to_rstg_hi
  let fire_to_out_ns_lo = $fire_to_out_lo
  let fire_to_out_ns_hi = $fire_to_out_hi
  let clk_to_rstg_shift_ns = clk_to_rstg_ns_lo - clk_to_rstg_ns_hi
  let fire_to_out_shift_ns = fire_to_out_ns_lo - fire_to_out_ns_hi
  let gap_ns_min_lo = $gap_min_lo
  let gap_ns_min_hi = $gap_min_hi
  let gap_ns_max_lo = $gap_max_lo
  let gap_ns_max_hi = $gap_max_hi
  let gap_ns_min = min(min(gap_ns_min_lo, gap_ns_min_hi), $gap_min_own)
  let gap_ns_max = max(max(gap_ns_max_lo, gap_ns_max_hi), $gap_max_own)
  let pulse_ns = $width_own
  let pulse_ns_min = min($width_lo, $width_hi)
  let pulse_ns_max = max($width_lo, $width_hi)
  let run_delay_ns_rise = $run_delay_rise_own
  let run_delay_ns_fall = $run_delay_fall_own
  let run_delay_ns = min(run_delay_ns_rise, run_delay_ns_fall)
  let busy_delay_ns_fall = $busy_delay_fall_own
  let q_slew_ns = max(max($q_slew_lo, $q_slew_hi), $q_slew_own)
  let uncleared_periods = $uncleared_lo + $uncleared_hi + $uncleared_own
  let missed_periods = $missed_lo + $missed_hi + $missed_own
  let blocked = $blocked_out_lo + $blocked_out_hi + $blocked_out_own
  let forced_out_edges = blocked - 10*floor(blocked/10)
  let unarmed_out_edges = floor(blocked/10)
  let blocked = $blocked_rstg_lo + $blocked_rstg_hi + $blocked_rstg_own
  let forced_rstg_falls = blocked - 10*floor(blocked/10)
  let unarmed_rstg_falls = floor(blocked/10)
  print clk_to_rstg_ns_lo clk_to_rstg_ns_hi clk_to_rstg_shift_ns
  print fire_to_out_ns_lo fire_to_out_ns_hi fire_to_out_shift_ns
  print gap_ns_min_lo gap_ns_max_lo gap_ns_min_hi gap_ns_max_hi gap_ns_min gap_ns_max
  print pulse_ns pulse_ns_min pulse_ns_max run_delay_ns_rise run_delay_ns_fall run_delay_ns busy_delay_ns_fall q_slew_ns
  print forced_out_edges forced_rstg_falls unarmed_out_edges unarmed_rstg_falls missed_periods uncleared_periods
end
.endc
.end
